* Supply current bench
.include fixture.spice
VVMON vmon_s 0 DC 1.5

* second copy with one VDD ammeter a block
* The copy draws from vdd_m, ahead of VIDD, so that VIDD measures the first copy alone.
VVMON2 vmon2_s 0 DC 1.5
RVMON2 vmon2_s vmon2 1k
RVREF2 vref_s vref2 1k
RCLK2 clk_s clk2 100
RT5 trim5_s t5 100
RT4 trim4_s t4 100
RT3 trim3_s t3 100
RT2 trim2_s t2 100
RT1 trim1_s t1 100
RT0 trim0_s t0 100
RH2 hyst_s h2 100
CT5 t5 0 4.5p
CT4 t4 0 4.5p
CT3 t3 0 4.5p
CT2 t2 0 4.5p
CT1 t1 0 4.5p
CT0 t0 0 4.5p
CH2 h2 0 4.5p
* block ammeters and leaves
VI_CLK vdd_m vdd_clk DC 0
VI_CTRL vdd_m vdd_ctrl DC 0
VI_CORE vdd_m vdd_core DC 0
VI_SR vdd_m vdd_sr DC 0
Xclk2 vdd_clk vss clk2 outp2 outn2 ph1_2 ph1e_2 ph2_2 cmpclk2 clockgen
Xctrl2 vdd_ctrl vss ph1_2 ph2_2 t5 t4 t3 t2 t1 t0 h2 flag2
+ gr5 gr4 gr3 gr2 gr1 gr0 grh grr gn5 gn4 gn3 gn2 gn1 gn0 gnh gnr ctrl
Xcore2 vdd_core vss vrefn vmon2 vref2 ph1_2 ph1e_2 ph2_2 cmpclk2 gr5 gr4 gr3 gr2 gr1 gr0 grh grr
+ gn5 gn4 gn3 gn2 gn1 gn0 gnh gnr outp2 outn2 core
Xsr2 vdd_sr vss outp2 outn2 flag2 srlatch
CFLAG2 flag2 vss 20f
* wire loads between the leaves, as in cells/monitor.spice
CW2OUTP outp2 vss 3f
CW2OUTN outn2 vss 3f
CW2G1 gr5 vss 5f
CW2G2 gr4 vss 5f
CW2G3 gr3 vss 5f
CW2G4 gr2 vss 5f
CW2G5 gr1 vss 5f
CW2G6 gr0 vss 5f
CW2G7 grh vss 5f
CW2G8 gn5 vss 5f
CW2G9 gn4 vss 5f
CW2G10 gn3 vss 5f
CW2G11 gn2 vss 5f
CW2G12 gn1 vss 5f
CW2G13 gn0 vss 5f
CW2G14 gnh vss 5f
CW2G15 grr vss 5f
CW2G16 gnr vss 5f

.save i(vidd) i(vvmon) i(vi_clk) i(vi_ctrl) i(vi_core) i(vi_sr) i(vvmon2) v(flag) v(flag2)
.tran 10n {tclk0 + 31 * tclk}
.control
run

* average over cycles 10 to 30
meas tran i_vdd avg i(vidd) from=10.25u to=30.25u
meas tran i_vmon avg i(vvmon) from=10.25u to=30.25u
meas tran i_clk avg i(vi_clk) from=10.25u to=30.25u
meas tran i_ctrl avg i(vi_ctrl) from=10.25u to=30.25u
meas tran i_core avg i(vi_core) from=10.25u to=30.25u
meas tran i_sr avg i(vi_sr) from=10.25u to=30.25u
meas tran i_vmon2 avg i(vvmon2) from=10.25u to=30.25u

* print positive currents in uA
let vdd_ua = i_vdd * 1e6
let vmon_ua = -i_vmon * 1e6
let current_ua = vdd_ua + vmon_ua
let clockgen_ua = i_clk * 1e6
let ctrl_ua = i_ctrl * 1e6
let core_vdd_ua = i_core * 1e6
let srlatch_ua = i_sr * 1e6
let copy_total_ua = clockgen_ua + ctrl_ua + core_vdd_ua + srlatch_ua - i_vmon2 * 1e6
echo "current_ua = $&current_ua"
echo "vdd_ua = $&vdd_ua"
echo "vmon_ua = $&vmon_ua"
echo "clockgen_ua = $&clockgen_ua"
echo "ctrl_ua = $&ctrl_ua"
echo "core_vdd_ua = $&core_vdd_ua"
echo "srlatch_ua = $&srlatch_ua"
echo "copy_total_ua = $&copy_total_ua"
.endc
