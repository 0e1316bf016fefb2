* clockgen + ctrl block bench: phase gaps, CLK-to-CMPCLK delay, charge per cycle of each block,
* and the least gap between GRk and GNk of one bit.
* Run: cd benches/blocks && ngspice -b clockgen_tb.sp   (prints each figure as `name = number`)
* Corner: swap the process on the .lib line and the vdd / temp lines below
* (tt: tt 1.8 V 27 C; ss_cold: ss 1.62 V -20 C; ff_hot: ff 1.98 V 85 C).
*
* Cycle (1 us): CLK (ideal pulse, 1 ns edges, through 100 Ohm) is high from k to k + 0.5 us. A
* stand-in comparator made of kit devices raises OUTP (odd cycles) or OUTN (even cycles) a few ns
* after CMPCLK rises and drops it when CMPCLK falls; a stand-in NOR SR latch turns them into FLAG,
* which so toggles at every decision: HYS toggles once a cycle (HYST_EN = 1), the worst case of the
* current budget. TRIM = 63 (all bits on). Loads (docs: brief of the block):
*   PH1:  bootstrap input inverter (n 0.42 / p 0.84), one NMOS switch gate w=1, 10 fF, and ctrl;
*   PH1E: two NMOS switch gates w=0.42, 10 fF;
*   PH2:  NMOS switch gates w=2 and w=1, 10 fF, and ctrl;
*   CMPCLK: the comparator's clock inverter (n 1 / p 2) inside the stand-in, 5 fF;
*   each GR/GN: one NMOS switch gate w=1 l=0.15 and 5 fF.
* Figures: gaps over the two whole cycles from 3 to 5 us (one FLAG rise, one FLAG fall), the
* least of the two printed; charge per cycle over the same two cycles. Run: 5.6 us, 6 cycles.
* Gaps "_50" are between 50 % crossings; gaps "_10" are clear gaps: from the falling signal's
* 10 % crossing to the rising one's 10 % crossing (or, PH1E then PH1 both falling, to PH1's
* 90 % crossing).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.include ../../cells/clockgen.spice
.include ../../cells/ctrl.spice

* ---- devices under test: separate supplies so that each block's charge is measured alone
Xcg vddcg 0 clk outp outn ph1 ph1e ph2 cmpclk clockgen
Xct vddct 0 ph1 ph2 trim5 trim4 trim3 trim2 trim1 trim0 hysten flag
+ gr5 gr4 gr3 gr2 gr1 gr0 grh gn5 gn4 gn3 gn2 gn1 gn0 gnh ctrl
Vcg vddcg 0 {vdd}
Vct vddct 0 {vdd}
Vbx vddx 0 {vdd}
Vrefb vrefb 0 0.6

* ---- inputs: CLK, TRIM, HYST_EN through 100 Ohm with 1 ns edges
Vclk clks 0 PULSE({vdd} 0 0.5u 1n 1n 499n 1u)
Rclk clks clk 100
Vtr trs 0 {vdd}
Rt5 trs trim5 100
Rt4 trs trim4 100
Rt3 trs trim3 100
Rt2 trs trim2 100
Rt1 trs trim1 100
Rt0 trs trim0 100
Rhy trs hysten 100

* ---- stand-in comparator (kit devices, bench supply): the StrongARM's clock inverter, a delay
* of two long inverters, and two NOR3s that raise OUTP (SEL = 1) or OUTN (SEL = 0) once the delayed
* clock arrives, and drop at once when CMPCLK falls. SEL changes while CLK is high.
Vsel sels 0 PULSE(0 {vdd} 1.2u 1n 1n 999n 2u)
Rsel sels sel 100
Vselb selbs 0 PULSE({vdd} 0 1.2u 1n 1n 999n 2u)
Rselb selbs selb 100
XSAN ckbs cmpclk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSAP ckbs cmpclk vddx vddx sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cwck cmpclk 0 5f
XD1N dl1 ckbs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD1P dl1 ckbs vddx vddx sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD2N dl2 dl1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD2P dl2 dl1 vddx vddx sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cdl1 dl1 0 5f
Cdl2 dl2 0 5f
* OUTP = NOR3(ckbs, dl2, selb)
XOPN1 outp ckbs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOPN2 outp dl2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOPN3 outp selb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOPP1 op1 selb vddx vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOPP2 op2 dl2 op1 vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOPP3 outp ckbs op2 vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* OUTN = NOR3(ckbs, dl2, sel)
XONN1 outn ckbs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XONN2 outn dl2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XONN3 outn sel 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XONP1 on1 sel vddx vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XONP2 on2 dl2 on1 vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XONP3 outn ckbs on2 vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cwop outp 0 3f
Cwon outn 0 3f

* ---- stand-in SR latch (kit devices): FLAG = NOR(OUTN, FLAGB), FLAGB = NOR(OUTP, FLAG); 20 fF
XS1N flag outn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS2N flag flagb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS1P s1 outn vddx vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XS2P flag flagb s1 vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XS3N flagb outp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS4N flagb flag 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XS3P s3 outp vddx vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XS4P flagb flag s3 vddx sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cflag flag 0 20f
.ic v(flag)=0 v(flagb)={vdd}

* ---- loads on the phases (kit devices as stand-ins, wires as plain capacitors)
* PH1: the bootstrap's input inverter (driving ~2 fF), one NMOS switch gate, 10 fF of wire
XL1N clksb ph1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL1P clksb ph1 vddx vddx sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Cclksb clksb 0 2f
XL1S vrefb ph1 vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cwph1 ph1 0 10f
* PH1E: two NMOS switch gates (S_X, S_Y at VREF), 10 fF of wire
XLESX vrefb ph1e vrefb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XLESY vrefb ph1e vrefb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cwph1e ph1e 0 10f
* PH2: NMOS switch gates w=2 (VBOT to VREFN) and w=1 (C_R to VREF), 10 fF of wire
XL2A 0 ph2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XL2B vrefb ph2 vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cwph2 ph2 0 10f
* GRk: switch to VREF; GNk: switch to VREFN; 5 fF of wire each
XGR5 vrefb gr5 vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGR4 vrefb gr4 vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGR3 vrefb gr3 vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGR2 vrefb gr2 vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGR1 vrefb gr1 vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGR0 vrefb gr0 vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGRH vrefb grh vrefb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGN5 0 gn5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGN4 0 gn4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGN3 0 gn3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGN2 0 gn2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGN1 0 gn1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGN0 0 gn0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XGNH 0 gnh 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cwgr5 gr5 0 5f
Cwgr4 gr4 0 5f
Cwgr3 gr3 0 5f
Cwgr2 gr2 0 5f
Cwgr1 gr1 0 5f
Cwgr0 gr0 0 5f
Cwgrh grh 0 5f
Cwgn5 gn5 0 5f
Cwgn4 gn4 0 5f
Cwgn3 gn3 0 5f
Cwgn2 gn2 0 5f
Cwgn1 gn1 0 5f
Cwgn0 gn0 0 5f
Cwgnh gnh 0 5f

.csparam vddv={vdd}

.control
set num_threads=1
set noaskquit
save clk ph1e ph1 ph2 cmpclk outp outn flag xcg.e xcg.a1 xcg.a2 xcg.a3 xcg.y xcg.fb1 xcg.fb2
+ gr5 gr4 gr3 gr2 gr1 gr0 grh gn5 gn4 gn3 gn2 gn1 gn0 gnh xct.hys i(vcg) i(vct)
tran 0.05n 5.6u
let v50 = vddv/2
let v10 = 0.1*vddv
let v90 = 0.9*vddv
let nfail = 0
let big = 1
* ---- phase gaps, cycles starting at 3 us and 4 us
let g_e1_50 = big
let g_e1_10 = big
let g_12_50 = big
let g_12_10 = big
let g_2e_50 = big
let g_2e_10 = big
let g_21_50 = big
let g_21_10 = big
let d_cmp = 0
let d_dec = 0
foreach t0 3u 4u
  meas tran tpe_f50 when v(ph1e)=v50 fall=1 td=$t0
  meas tran tpe_f10 when v(ph1e)=v10 fall=1 td=$t0
  meas tran tp1_f50 when v(ph1)=v50 fall=1 td=$t0
  meas tran tp1_f90 when v(ph1)=v90 fall=1 td=$t0
  meas tran tp1_f10 when v(ph1)=v10 fall=1 td=$t0
  meas tran tp2_r50 when v(ph2)=v50 rise=1 td=$t0
  meas tran tp2_r10 when v(ph2)=v10 rise=1 td=$t0
  meas tran tclk_f when v(clk)=v50 fall=1 td=$t0
  meas tran tcmp_r when v(cmpclk)=v50 rise=1 td=$t0
  meas tran tp2_f50 when v(ph2)=v50 fall=1 td=$t0
  meas tran tp2_f10 when v(ph2)=v10 fall=1 td=$t0
  meas tran tpe_r50 when v(ph1e)=v50 rise=1 td=$t0
  meas tran tpe_r10 when v(ph1e)=v10 rise=1 td=$t0
  meas tran tp1_r50 when v(ph1)=v50 rise=1 td=$t0
  meas tran tp1_r10 when v(ph1)=v10 rise=1 td=$t0
  * a failed meas keeps its old value: unset-before is impossible, so check the order of events
  if (tpe_f50 < $t0) | (tp1_f50 < tpe_f50) | (tp2_r50 < tp1_f50) | (tclk_f < tp2_r50)
    let nfail = nfail + 1
  end
  if (tcmp_r < tclk_f) | (tp2_f50 < tcmp_r) | (tpe_r50 < tp2_f50) | (tp1_r50 < tpe_r50)
    let nfail = nfail + 1
  end
  if (tp1_r50 > $t0 + 1u) | (tpe_f10 < tpe_f50) | (tp1_f10 < tp1_f50) | (tp2_r50 < tp2_r10)
    let nfail = nfail + 1
  end
  let g = tp1_f50 - tpe_f50
  if g < g_e1_50
    let g_e1_50 = g
  end
  let g = tp1_f90 - tpe_f10
  if g < g_e1_10
    let g_e1_10 = g
  end
  let g = tp2_r50 - tp1_f50
  if g < g_12_50
    let g_12_50 = g
  end
  let g = tp2_r10 - tp1_f10
  if g < g_12_10
    let g_12_10 = g
  end
  let g = tpe_r50 - tp2_f50
  if g < g_2e_50
    let g_2e_50 = g
  end
  let g = tpe_r10 - tp2_f10
  if g < g_2e_10
    let g_2e_10 = g
  end
  let g = tp1_r50 - tp2_f50
  if g < g_21_50
    let g_21_50 = g
  end
  let g = tp1_r10 - tp2_f10
  if g < g_21_10
    let g_21_10 = g
  end
  let g = tcmp_r - tclk_f
  if g > d_cmp
    let d_cmp = g
  end
  let g = tp2_f50 - tclk_f
  if g > d_dec
    let d_dec = g
  end
end
* ---- least clear gap between GRk and GNk of one bit (both transitions, both cycles)
let g_grgn = big
foreach b 5 4 3 2 1 0 h
  foreach t0 3u 4u
    meas tran tnf when v(gn$b)=v10 fall=1 td=$t0
    meas tran trr when v(gr$b)=v10 rise=1 td=$t0
    meas tran trf when v(gr$b)=v10 fall=1 td=$t0
    meas tran tnr when v(gn$b)=v10 rise=1 td=$t0
    if (tnf < $t0) | (trr < tnf) | (trf < trr) | (tnr < trf) | (tnr > $t0 + 1u)
      * the HYS pair switches only in cycles with HYS = 1; a bit that did not switch is skipped
      strcmp isnoth $b h
      if $isnoth ne 0
        let nfail = nfail + 1
      end
    else
      let g = trr - tnf
      if g < g_grgn
        let g_grgn = g
      end
      let g = tnr - trf
      if g < g_grgn
        let g_grgn = g
      end
    end
  end
end
* ---- charge per cycle from each block's VDD, two whole cycles from 3 us
meas tran qcg integ i(vcg) from=3u to=5u
meas tran qct integ i(vct) from=3u to=5u
let q_clockgen = -qcg/2
let q_ctrl = -qct/2
let i_clockgen = q_clockgen*1e6
let i_ctrl = q_ctrl*1e6
* ---- FLAG must toggle at each decision (the stand-in alternates OUTP and OUTN)
meas tran fl3 find v(flag) at=3.9u
meas tran fl4 find v(flag) at=4.9u
if abs(fl3 - fl4) < v50
  let nfail = nfail + 1
end
echo "RESULTS"
print nfail
print g_e1_50 g_e1_10 g_12_50 g_12_10 g_2e_50 g_2e_10 g_21_50 g_21_10
print d_cmp d_dec g_grgn
print q_clockgen q_ctrl i_clockgen i_ctrl
wrdata clockgen_tb.dat v(clk) v(ph1e) v(ph1) v(ph2) v(cmpclk) v(xcg.e) v(gr5) v(gn5) v(flag) v(xct.hys) v(grh) v(gnh) v(xcg.a2) v(xcg.fb1)
.endc
.end
