* bootstrap block bench: gate drive, turn-on and turn-off, VBOT settling, charge per cycle, SOA.
* Run: cd benches/blocks && ngspice -b bootstrap_tb.sp   (prints each figure as `name = number`)
* Corner: swap the .lib line's process and the vdd / temp lines below
* (tt 1.8 V 27 C; ss_cold: ss 1.62 V -20 C; ff_hot: ff 1.98 V 85 C; SOA also at 1.98 V -20 C, tt and ff).
*
* Cycle (1 us, as docs/design.md): hold from k us (CLKS falls) to k + 0.53 us, track (CLKS high)
* from k + 0.53 us to k + 1.0 us, k = 0..9. PH2 (the bench's VBOT-to-ground switch) is high in hold
* with 11 ns of non-overlap on each side. VMON (ideal source through 1 kOhm) steps in hold:
* tracks 0-1 at 0 V, 2-3 at 0.5 V, 4-5 at 1.0 V, 6-9 at 1.5 V. Figures are taken on the second
* track of each level; the charge over the whole cycle from 8.99 to 9.99 us (VMON 1.5 V, steady);
* the SOA over every cycle from 1.0 us to the end, edges included.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.param vmax_soa=1.98
.csparam vddv={vdd}
.csparam vsoa={vmax_soa}
.include ../../cells/bootstrap.spice

* device under test
Xb vdd 0 vmon clks vbot bootstrap

* supplies: VDD of the block alone (its charge is measured); the bench driver has its own
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* VMON: ideal staircase through 1 kOhm
Vmsrc vmsrc 0 PWL(0 0 2.2u 0 2.21u 0.5 4.2u 0.5 4.21u 1.0 6.2u 1.0 6.21u 1.5)
Rmon vmsrc vmon 1k

* CLKS (= PH1): 1 ns-edge pulse through 100 Ohm into a kit inverter (a clock generator's output
* stage), plus the PH1 line's wire in the core (8 fF, as cells/core.spice estimates)
Vin in_src 0 PULSE({vdd} 0 0.53u 1n 1n 469n 1u)
Rin in_src clkin 100
XDN clks clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDP clks clkin vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cph1 clks 0 8f

* VBOT load: ammeter, 30 fF of wire, C_S as 168 separate 1x1 um MIM units to X, X held at
* 0.6 V through 1 kOhm (the track-phase top-plate switch and VREF's source), and the array's
* PH2 switch (w=2) from VBOT to VREFN (ground here)
Vam vbot vbl 0
Cwbot vbl 0 30f
.subckt csrow b t
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC8 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC9 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC10 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC11 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC12 t b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends csrow
XR1 vbl x csrow
XR2 vbl x csrow
XR3 vbl x csrow
XR4 vbl x csrow
XR5 vbl x csrow
XR6 vbl x csrow
XR7 vbl x csrow
XR8 vbl x csrow
XR9 vbl x csrow
XR10 vbl x csrow
XR11 vbl x csrow
XR12 vbl x csrow
XR13 vbl x csrow
XR14 vbl x csrow
Vref vref 0 0.6
Rref vref x 1k
Vph2 ph2_src 0 PULSE(0 {vdd} 12n 1n 1n 505n 1u)
Rph2 ph2_src ph2 100
XSB vbl ph2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
save v(vdd) v(vmon) v(vmsrc) v(clks) v(vbot) v(ph2) v(xb.vgate) v(xb.cb_top) v(xb.cb_bot)
+ v(xb.g4) v(xb.n5) v(xb.clksb) i(vdd) i(vmsrc) i(vam) i(vddb)
.option trtol=1
tran 0.01n 10u 0 0.2n

let half = vddv/2
let drv = v(xb.vgate) - v(vmon)
let aerr = abs(v(vbot) - v(vmsrc))
let fails = 0

* ---- drive: least VGATE - VMON over the second track of each VMON level, after VGATE has risen
let drive_min_v = 1e9
let dm = 1e9
meas tran dm min drv from=1.55u to=2.0u
if dm > 1e8
  let fails = fails + 1
end
echo "drive_min_v_vmon0 = $&dm"
if dm < drive_min_v
  let drive_min_v = dm
end
let dm = 1e9
meas tran dm min drv from=3.55u to=4.0u
if dm > 1e8
  let fails = fails + 1
end
echo "drive_min_v_vmon0p5 = $&dm"
if dm < drive_min_v
  let drive_min_v = dm
end
let dm = 1e9
meas tran dm min drv from=5.55u to=6.0u
if dm > 1e8
  let fails = fails + 1
end
echo "drive_min_v_vmon1p0 = $&dm"
if dm < drive_min_v
  let drive_min_v = dm
end
let dm = 1e9
meas tran dm min drv from=7.55u to=8.0u
if dm > 1e8
  let fails = fails + 1
end
echo "drive_min_v_vmon1p5 = $&dm"
if dm < drive_min_v
  let drive_min_v = dm
end
echo "drive_min_v = $&drive_min_v"

* ---- turn-on: CLKS rising through VDD/2 to VGATE - VMON > 1.2 V (tracks 1 and 7)
let ta = -1
let tb = -1
meas tran ta when v(clks)=$&half rise=1 td=1.52u
meas tran tb when drv=1.2 rise=1 td=1.52u
let t_on_ns_vmon0 = (tb - ta)*1e9
if (ta < 0) | (tb < 0)
  let fails = fails + 1
  let t_on_ns_vmon0 = 1e9
end
echo "t_on_ns_vmon0 = $&t_on_ns_vmon0"
let ta = -1
let tb = -1
meas tran ta when v(clks)=$&half rise=1 td=7.52u
meas tran tb when drv=1.2 rise=1 td=7.52u
let t_on_ns_vmon1p5 = (tb - ta)*1e9
if (ta < 0) | (tb < 0)
  let fails = fails + 1
  let t_on_ns_vmon1p5 = 1e9
end
echo "t_on_ns_vmon1p5 = $&t_on_ns_vmon1p5"

* ---- turn-off: CLKS falling through VDD/2 to VGATE < 0.3 V (ends of tracks 1 and 7)
let ta = -1
let tb = -1
meas tran ta when v(clks)=$&half fall=1 td=1.99u
meas tran tb when v(xb.vgate)=0.3 fall=1 td=1.99u
let t_off_ns_vmon0 = (tb - ta)*1e9
if (ta < 0) | (tb < 0)
  let fails = fails + 1
  let t_off_ns_vmon0 = 1e9
end
echo "t_off_ns_vmon0 = $&t_off_ns_vmon0"
let ta = -1
let tb = -1
meas tran ta when v(clks)=$&half fall=1 td=7.99u
meas tran tb when v(xb.vgate)=0.3 fall=1 td=7.99u
let t_off_ns_vmon1p5 = (tb - ta)*1e9
if (ta < 0) | (tb < 0)
  let fails = fails + 1
  let t_off_ns_vmon1p5 = 1e9
end
echo "t_off_ns_vmon1p5 = $&t_off_ns_vmon1p5"
* PH2 must rise after VGATE is low: margin from VGATE < 0.3 V to PH2 through VDD/2
let tc = -1
meas tran tc when v(ph2)=$&half rise=1 td=7.99u
let ph2_margin_ns = (tc - tb)*1e9
if tc < 0
  let fails = fails + 1
  let ph2_margin_ns = -1e9
end
echo "ph2_margin_ns = $&ph2_margin_ns"

* ---- VBOT settling, track 7 (VMON 1.5 V from VBOT = 0): last time |VBOT - VMON source| = 0.05 mV
let ta = -1
let tb = -1
meas tran ta when v(clks)=$&half rise=1 td=7.52u
meas tran tb when aerr=5e-5 cross=last from=7.52u to=7.999u
let settle_ns_vmon1p5 = (tb - ta)*1e9
if (ta < 0) | (tb < 0)
  let fails = fails + 1
  let settle_ns_vmon1p5 = 1e9
end
echo "settle_ns_vmon1p5 = $&settle_ns_vmon1p5"
let ve = -1
meas tran ve find aerr at=7.995u
let vbot_err_uv_vmon1p5 = ve*1e6
echo "vbot_err_uv_vmon1p5 = $&vbot_err_uv_vmon1p5"

* ---- charge per cycle at VMON 1.5 V (whole cycle from 8.99 to 9.99 us)
let qa = -1e9
let qb = -1e9
let qc = -1e9
let qd = -1e9
meas tran qa integ i(vdd) from=8.99u to=9.99u
meas tran qb integ i(vmsrc) from=8.99u to=9.99u
meas tran qc integ i(vam) from=8.99u to=9.99u
meas tran qd integ i(vddb) from=8.99u to=9.99u
if (qa < -1e8) | (qb < -1e8) | (qc < -1e8) | (qd < -1e8)
  let fails = fails + 1
end
let q_vdd_fc = -qa*1e15
let q_vmon_fc = -qb*1e15
let q_vbot_fc = qc*1e15
let q_vmon_boot_fc = q_vmon_fc - q_vbot_fc
let q_clks_driver_fc = -qd*1e15
let i_boot_ua_1mhz = (q_vdd_fc + q_vmon_boot_fc)*1e-15*1e6*1e6
echo "q_vdd_fc = $&q_vdd_fc"
echo "q_vmon_fc = $&q_vmon_fc"
echo "q_vbot_fc = $&q_vbot_fc"
echo "q_vmon_boot_fc = $&q_vmon_boot_fc"
echo "q_clks_driver_fc = $&q_clks_driver_fc"
echo "i_boot_ua_1mhz = $&i_boot_ua_1mhz"

* ---- SOA, every bootstrap device, from 1.0 us to the end (all four VMON levels, edges included):
* |Vgs|, |Vgd|, |Vds| <= vmax_soa; |Vgb| counts only while the channel is off (gate less than
* 0.5 V beyond both source and drain); junctions: largest forward bias and largest reverse bias
define mx(a,b) ((a+b+abs(a-b))/2)
define st(d,g,s,b,on) mx(mx(abs(g-s),abs(g-d)),mx(abs(d-s),abs(g-b)*(1-on)))
define onn(d,g,s) (mx(g-s,g-d) gt 0.5)
define onp(d,g,s) (mx(s-g,d-g) gt 0.5)
let w = time ge 1.0u
let gnd = 0*time
let nvdd = v(vdd)
let nvmon = v(vmon)
let nclks = v(clks)
let nvbot = v(vbot)
let nvg = v(xb.vgate)
let nct = v(xb.cb_top)
let ncb = v(xb.cb_bot)
let ng4 = v(xb.g4)
let nn5 = v(xb.n5)
let nckb = v(xb.clksb)
let soa_worst_margin_v = 1e9
set soa_worst = none
let m_min = vsoa - vecmax(st(nckb,nclks,gnd,gnd,onn(nckb,nclks,gnd))*w)
let m_mip = vsoa - vecmax(st(nckb,nclks,nvdd,nvdd,onp(nckb,nclks,nvdd))*w)
let m_ms = vsoa - vecmax(st(nvmon,nvg,nvbot,gnd,onn(nvmon,nvg,nvbot))*w)
let m_m1 = vsoa - vecmax(st(nct,nvg,nvdd,nct,onp(nct,nvg,nvdd))*w)
let m_m2 = vsoa - vecmax(st(ncb,nckb,gnd,gnd,onn(ncb,nckb,gnd))*w)
let m_m3 = vsoa - vecmax(st(ncb,nvg,nvmon,gnd,onn(ncb,nvg,nvmon))*w)
let m_m4 = vsoa - vecmax(st(nvg,ng4,nct,nct,onp(nvg,ng4,nct))*w)
let m_m4a = vsoa - vecmax(st(ng4,nvg,nvmon,gnd,onn(ng4,nvg,nvmon))*w)
let m_m4b = vsoa - vecmax(st(ng4,nclks,nvdd,nvdd,onp(ng4,nclks,nvdd))*w)
let m_m4c = vsoa - vecmax(st(ng4,nclks,ncb,gnd,onn(ng4,nclks,ncb))*w)
let m_m5 = vsoa - vecmax(st(nn5,nckb,gnd,gnd,onn(nn5,nckb,gnd))*w)
let m_m5a = vsoa - vecmax(st(nvg,nvdd,nn5,gnd,onn(nvg,nvdd,nn5))*w)
foreach dev min mip ms m1 m2 m3 m4 m4a m4b m4c m5 m5a
  let cur = m_$dev
  echo "soa_margin_v_$dev = $&cur"
  if cur < soa_worst_margin_v
    let soa_worst_margin_v = cur
    set soa_worst = $dev
  end
end
echo "soa_worst_margin_v = $&soa_worst_margin_v"
echo "soa_worst_device: $soa_worst"
* junctions: NMOS bulk is VSS, PMOS bulk is VDD (MIP, M4B) or CB_TOP (M1, M4); the largest
* forward bias of any source/drain junction, and the largest reverse bias (kit rating 5.5 V)
let jf_n = vecmax(mx(mx(-nvg,-nvmon),mx(mx(-nvbot,-ncb),mx(-ng4,mx(-nn5,-nckb))))*w)
let jf_p = vecmax(mx(mx(nvdd-nct,nvg-nct),mx(ng4-nvdd,nckb-nvdd))*w)
let junction_fwd_max_v = mx(jf_n,jf_p)
let junction_rev_max_v = vecmax(mx(mx(nvg,nct),nvmon)*w)
echo "junction_fwd_max_v = $&junction_fwd_max_v"
echo "junction_rev_max_v = $&junction_rev_max_v"
echo "measure_failures = $&fails"
.endc
.end
