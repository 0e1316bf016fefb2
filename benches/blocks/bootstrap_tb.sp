* Bootstrap block bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

* clockgen's edge times (ns after CLK's rise)
* The defaults are clockgen_tb's at ss_cold, tt and ff_hot, chosen by vdd, so that 1.98 V at any
* temperature takes ff_hot's. At a crossing, --param gives clockgen_tb's edges at that corner.
.param tp1f = {vdd < 1.7 ? 8.32 : (vdd > 1.9 ? 3.71 : 5.21)}
.param tp2r = {vdd < 1.7 ? 20.21 : (vdd > 1.9 ? 9.00 : 12.48)}
.param tp2f = {vdd < 1.7 ? 509.78 : (vdd > 1.9 ? 504.79 : 506.36)}
.param tp1r = {vdd < 1.7 ? 518.07 : (vdd > 1.9 ? 508.52 : 511.52)}
* Ratings (V): 1.8 V devices, 5 V devices
.param vmax_soa=1.98
.param vmax_thick=5.5
.csparam vddv={vdd}
.csparam vsoa={vmax_soa}
.csparam vthick={vmax_thick}
.csparam tp1fv={tp1f*1e-9}
.csparam tp2rv={tp2r*1e-9}
.csparam tp2fv={tp2f*1e-9}
.csparam tp1rv={tp1r*1e-9}
.include ../../cells/bootstrap.spice

* device under test
Xb vdd 0 vmon clks vbot vgate bootstrap
* VGATE's wire estimate, about 25 um of met1 and met2
* CB_TOP and CB_BOT carry no wire here, so the drive reads 70 to 100 mV above core_boot's on the
* drawn core's extraction.
Cwg vgate 0 3f

* Supplies: vdd for the block alone, vddb for the drivers and loads
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* VMON staircase through 1 kOhm, steps 200 ns after CLK's rise
Vmsrc vmsrc 0 PWL(0 0 2.2u 0 2.21u 0.5 4.2u 0.5 4.21u 1.0 6.2u 1.0 6.21u 1.5)
Rmon vmsrc vmon 1k

* CLKS (PH1), 50 % crossings at k + tp1f and k + tp1r
Vin1 in1_src 0 PULSE({vdd} 0 {tp1f*1n - 0.5n} 1n 1n {(tp1r - tp1f)*1n - 1n} 1u)
Rin1 in1_src in1 100
XD1AN d1a in1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD1AP d1a in1 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XD1BN clks d1a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XD1BP clks d1a vddb vddb sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
* PH1's other loads
* ctrl's PH1B inverter (n 0.42, p 0.84), FLAG latch (n 0.42, p 0.42) and PHN latch (n 0.84,
* p 1.26), clockgen's D2 first stage (p 0.42 l=5.4, n 0.42) and CMPCLK NOR (n 0.42, p 0.42), 8 fF
XL1A 0 clks 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XL1J vddb clks vddb vddb sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XL1B 0 clks 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL1C vddb clks vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XL1D 0 clks 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL1E vddb clks vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL1F vddb clks vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=5.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL1G 0 clks 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL1H 0 clks 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL1I vddb clks vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cph1 clks 0 8f

* PH2, 50 % crossings at k + tp2r and k + tp2f
Vin2 in2_src 0 PULSE(0 {vdd} {tp2r*1n - 0.5n} 1n 1n {(tp2f - tp2r)*1n - 1n} 1u)
Rin2 in2_src in2 100
XD2AN d2a in2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD2AP d2a in2 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XD2BN ph2 d2a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XD2BP ph2 d2a vddb vddb sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
* PH2's other loads
* ctrl's PH2B inverter (n 0.42, p 0.84) and XB4P1 (p 0.42), clockgen's D3 first stage (p 0.42
* l=4.2, n 0.42), 8 fF. Its VBOT switch is below.
XL2A vddb ph2 vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL2B 0 ph2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL2C vddb ph2 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XL2D vddb ph2 vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL2E 0 ph2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cph2 ph2 0 8f

* VBOT load
* An ammeter, 30 fF of wire, C_S as 168 MIM units to X held at 0.6 V through 1 kOhm, and the
* array's PH2 switch to VREFN (ground here).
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
XSB vbl ph2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
save v(vdd) v(vmon) v(vmsrc) v(clks) v(vbot) v(ph2) v(vgate) v(xb.cb_top) v(xb.cb_bot)
+ v(xb.g4) v(xb.n5) v(xb.clksb) v(xb.g5) v(xb.g5b) i(vdd) i(vmsrc) i(vam)
+ @m.xb.xms.msky130_fd_pr__nfet_01v8[vth]
.option trtol=1
tran 0.01n 9.05u 0 0.2n

let sent = -1e30
let half = vddv/2
let v10 = 0.1*vddv
let drv = v(vgate) - v(vmon)
let aerr = abs(v(vbot) - v(vmsrc))
let vth = @m.xb.xms.msky130_fd_pr__nfet_01v8[vth]
let vlow = (v(vbot) + v(vmon) - abs(v(vbot) - v(vmon)))/2
let offg = v(vgate) - vlow - vth
let fails = 0

* Check the gaps the bench made (track 7's end, 10 % to 10 %)
let ta = sent
let tb = sent
let tc = sent
let td = sent
meas tran ta when v(clks)=$&v10 fall=1 td=7.9u
meas tran tb when v(ph2)=$&v10 rise=1 td=7.9u
meas tran tc when v(ph2)=$&v10 fall=1 td=7.9u
meas tran td when v(clks)=$&v10 rise=1 td=8.4u
if (ta eq sent) | (tb eq sent) | (tc eq sent) | (td eq sent) | (tb lt ta) | (tc lt tb) | (td lt tc)
  echo "error: the bench's CLKS and PH2 edges are missing or out of order"
  let fails = fails + 1
end
let ph1_ph2_gap_ns = (tb - ta)*1e9
let ph2_ph1_gap_ns = (td - tc)*1e9

* Measure drive and turn-off at each VMON level (tracks 1, 3, 5, 7)
let drive_min_v = 1e3
let gap_off_ph2 = 1e3
let gap_low_ph2 = 1e3
let kk = vector(4)
let kk[0] = 1
let kk[1] = 3
let kk[2] = 5
let kk[3] = 7
let n = 0
while n lt 4
  let k = kk[n]
  let tw0 = k*1u + tp1rv + 50n
  let tw1 = (k + 1)*1u + tp1fv - 1n
  let toff = (k + 1)*1u - 20n
  let dm = sent
  meas tran dm min drv from=$&tw0 to=$&tw1
  let tg = sent
  let tl = sent
  let tp = sent
  meas tran tg when offg=0 fall=1 td=$&toff
  meas tran tl when v(vgate)=0.3 fall=1 td=$&toff
  meas tran tp when v(ph2)=$&v10 rise=1 td=$&toff
  if (dm eq sent) | (tg eq sent) | (tl eq sent) | (tp eq sent)
    echo "error: track $&k: drive or turn-off not measured"
    let fails = fails + 1
  else
    if dm lt drive_min_v
      let drive_min_v = dm
    end
    if tp - tg lt gap_off_ph2
      let gap_off_ph2 = tp - tg
    end
    if tp - tl lt gap_low_ph2
      let gap_low_ph2 = tp - tl
    end
    if n eq 0
      let drive_min_v_vmon0 = dm
      let gap_off_ph2_ns_vmon0 = (tp - tg)*1e9
    end
    if n eq 1
      let drive_min_v_vmon0p5 = dm
      let gap_off_ph2_ns_vmon0p5 = (tp - tg)*1e9
    end
    if n eq 2
      let drive_min_v_vmon1p0 = dm
      let gap_off_ph2_ns_vmon1p0 = (tp - tg)*1e9
    end
    if n eq 3
      let drive_min_v_vmon1p5 = dm
      let gap_off_ph2_ns_vmon1p5 = (tp - tg)*1e9
    end
  end
  let n = n + 1
end
let gap_off_ph2_ns = gap_off_ph2*1e9
let gap_low_ph2_ns = gap_low_ph2*1e9

* Measure turn-on and turn-off (tracks 1 and 7)
foreach k 1 7
  let ton0 = $k*1u + 0.4u
  let toff = ($k + 1)*1u - 20n
  let ta = sent
  let tb = sent
  let tc = sent
  let td = sent
  meas tran ta when v(clks)=$&half rise=1 td=$&ton0
  meas tran tb when drv=1.2 rise=1 td=$&ton0
  meas tran tc when v(clks)=$&half fall=1 td=$&toff
  meas tran td when v(vgate)=0.3 fall=1 td=$&toff
  if (ta eq sent) | (tb eq sent) | (tc eq sent) | (td eq sent)
    echo "error: track $k: turn-on or turn-off not measured"
    let fails = fails + 1
  end
  if $k eq 1
    let t_on_ns_vmon0 = (tb - ta)*1e9
    let t_off_ns_vmon0 = (td - tc)*1e9
  else
    let t_on_ns_vmon1p5 = (tb - ta)*1e9
    let t_off_ns_vmon1p5 = (td - tc)*1e9
  end
end

* Measure VBOT settling (track 7, VMON 1.5 V)
* Settled is the last time within 0.05 mV of VMON's source. The error is read 2 ns before CLK
* rises, just before PH1E takes the sample.
let ta = sent
let tb = sent
let ve = sent
let tw1 = 8u - 2n
meas tran ta when v(clks)=$&half rise=1 td=7.4u
meas tran tb when aerr=5e-5 cross=last from=7.4u to=$&tw1
meas tran ve find aerr at=$&tw1
if (ta eq sent) | (tb eq sent) | (ve eq sent)
  echo "error: VBOT settling not measured"
  let fails = fails + 1
end
let settle_ns_vmon1p5 = (tb - ta)*1e9
let vbot_err_uv_vmon1p5 = ve*1e6

* Measure charge per cycle (8 to 9 us, VMON 1.5 V)
let qa = sent
let qb = sent
let qc = sent
meas tran qa integ i(vdd) from=8u to=9u
meas tran qb integ i(vmsrc) from=8u to=9u
meas tran qc integ i(vam) from=8u to=9u
if (qa eq sent) | (qb eq sent) | (qc eq sent)
  echo "error: a charge measure failed"
  let fails = fails + 1
end
let qz = sent
meas tran qz integ i(vdd) from=1u to=2u
if qz eq sent
  echo "error: a charge measure failed"
  let fails = fails + 1
end
let q_vdd_fc_vmon0 = -qz*1e15
let q_vdd_fc = -qa*1e15
let q_vmon_fc = -qb*1e15
let q_vbot_fc = qc*1e15
let q_vmon_boot_fc = q_vmon_fc - q_vbot_fc
let i_boot_ua_1mhz = (q_vdd_fc + q_vmon_boot_fc)*1e-3

* Check every device's SOA from 1.0 us on
* |Vgb| counts only while the channel is off, here while the gate is less than 0.5 V beyond source
* and drain. The soa rows take 0.6 V.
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
let nvg = v(vgate)
let nct = v(xb.cb_top)
let ncb = v(xb.cb_bot)
let ng4 = v(xb.g4)
let nn5 = v(xb.n5)
let nckb = v(xb.clksb)
let ng5 = v(xb.g5)
let ng5b = v(xb.g5b)
let m_min = vthick - vecmax(st(nckb,nclks,gnd,gnd,onn(nckb,nclks,gnd))*w)
let m_mip = vthick - vecmax(st(nckb,nclks,nvdd,nvdd,onp(nckb,nclks,nvdd))*w)
let m_mgn1 = vthick - vecmax(st(ng5,nclks,gnd,gnd,onn(ng5,nclks,gnd))*w)
let m_mgn2 = vthick - vecmax(st(ng5,ncb,gnd,gnd,onn(ng5,ncb,gnd))*w)
let m_mgp1 = vthick - vecmax(st(ng5,nclks,nvdd,nvdd,onp(ng5,nclks,nvdd))*w)
let m_ms = vsoa - vecmax(st(nvmon,nvg,nvbot,nvbot,onn(nvmon,nvg,nvbot))*w)
let m_m1 = vthick - vecmax(st(nct,nvg,nvdd,nct,onp(nct,nvg,nvdd))*w)
let m_m2 = vthick - vecmax(st(ncb,nckb,gnd,gnd,onn(ncb,nckb,gnd))*w)
let m_m3 = vthick - vecmax(st(ncb,nvg,nvbot,gnd,onn(ncb,nvg,nvbot))*w)
let m_m4 = vthick - vecmax(st(nvg,ng4,nct,nct,onp(nvg,ng4,nct))*w)
let m_m4a = vthick - vecmax(st(ng4,nvg,nvbot,gnd,onn(ng4,nvg,nvbot))*w)
let m_m4b = vthick - vecmax(st(ng4,ng5b,nvdd,nvdd,onp(ng4,ng5b,nvdd))*w)
let m_mhn = vthick - vecmax(st(ng5b,ng5,gnd,gnd,onn(ng5b,ng5,gnd))*w)
let m_mhp = vthick - vecmax(st(ng5b,ng5,nvdd,nvdd,onp(ng5b,ng5,nvdd))*w)
let m_m4c = vthick - vecmax(st(ng4,nclks,nvbot,gnd,onn(ng4,nclks,nvbot))*w)
let m_m5 = vthick - vecmax(st(nn5,ng5,gnd,gnd,onn(nn5,ng5,gnd))*w)
let m_m5d = vthick - vecmax(st(nn5,ng5b,nn5,gnd,onn(nn5,ng5b,nn5))*w)
let m_m5a = vthick - vecmax(st(nvg,nvdd,nn5,gnd,onn(nvg,nvdd,nn5))*w)
let soa_worst_margin_v = 1e3
set soa_worst = none
foreach dev min mip mgn1 mgn2 mgp1 mhn mhp ms m1 m2 m3 m4 m4a m4b m4c m5 m5d m5a
  let cur = m_$dev
  if cur lt soa_worst_margin_v
    let soa_worst_margin_v = cur
    set soa_worst = $dev
  end
end
* Junctions to VSS, VDD and CB_TOP
* MS's drain junction to its p-well on VBOT is not in the forward figure.
let jf_n = vecmax(mx(mx(-nvg,-nvmon),mx(mx(-nvbot,-ncb),mx(mx(-ng4,mx(-ng5,-ng5b)),mx(-nn5,-nckb))))*w)
let jf_p = vecmax(mx(mx(nvdd-nct,nvg-nct),mx(mx(ng4-nvdd,nckb-nvdd),mx(ng5-nvdd,ng5b-nvdd)))*w)
let junction_fwd_max_v = mx(jf_n,jf_p)
let junction_rev_max_v = vecmax(mx(mx(nvg,nct),nvmon)*w)

if fails gt 0
  echo "error: $&fails measures failed"
  quit 1
end
echo "RESULTS"
print ph1_ph2_gap_ns
print ph2_ph1_gap_ns
print drive_min_v_vmon0
print drive_min_v_vmon0p5
print drive_min_v_vmon1p0
print drive_min_v_vmon1p5
print drive_min_v
print t_on_ns_vmon0
print t_on_ns_vmon1p5
print t_off_ns_vmon0
print t_off_ns_vmon1p5
print gap_off_ph2_ns_vmon0
print gap_off_ph2_ns_vmon0p5
print gap_off_ph2_ns_vmon1p0
print gap_off_ph2_ns_vmon1p5
print gap_off_ph2_ns
print gap_low_ph2_ns
print settle_ns_vmon1p5
print vbot_err_uv_vmon1p5
print q_vdd_fc
print q_vdd_fc_vmon0
print q_vmon_fc
print q_vbot_fc
print q_vmon_boot_fc
print i_boot_ua_1mhz
foreach dev min mip mgn1 mgn2 mgp1 mhn mhp ms m1 m2 m3 m4 m4a m4b m4c m5 m5d m5a
  let soa_margin_v_$dev = m_$dev
  print soa_margin_v_$dev
end
print soa_worst_margin_v
echo "soa_worst_device: $soa_worst"
print junction_fwd_max_v
print junction_rev_max_v
.endc
.end
