* StrongARM transient bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../cells/strongarm.spice
.include ../../cells/srlatch.spice

* stand-in for clockgen's DONE detector
.subckt done_nor VDD VSS A B DONE
XPA N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPB NB B N1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNA NB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNB NB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPI DONE NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNI DONE NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends done_nor

* supplies
* The loads have their own supply, so that I(VDD) is the comparator's alone.
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* CMPCLK and the inputs
VCK ck0 0 pulse(0 {vdd} 20n 1n 1n 199n 1000n)
RCK ck0 clk 100
* input-capacitance ramps of 10 mV in 20 ns, after the third decision and in its reset
VP sp1 0 0.6
VR sp sp1 pwl(0 0 2150n 0 2170n 10m 2600n 10m 2620n 0)
VN sn 0 0.6
RP sp inp 1k
RN sn inn 1k
CP inp 0 1.5p
CN inn 0 1.5p
VSENSE inp inpin 0

* comparator and loads
X1 vdd 0 inpin inn clk outp outn strongarm
XL vddl 0 outp outn flag srlatch
CFL flag 0 22f
XD vddl 0 outp outn done done_nor
CDN done 0 2f
.ic v(xl.q)=0 v(xl.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) v(inpin) v(inn) i(VDD) i(VSENSE)
let nfail = 0
let sent = -1e30
* decisions, four driven and two floating
let dvs = vector(6)
let dvs[0] = 1m
let dvs[1] = -1m
let dvs[2] = 0.1m
let dvs[3] = -0.1m
let dvs[4] = 1m
let dvs[5] = 0.1m
let res_td = vector(6)
let res_loser = vector(6)
let res_kick = vector(6)
let res_dkick = vector(6)
let res_ekick = vector(6)
let res_ok = vector(6)
let dv = 0
let vpv = 0
let vnv = 0
let vh = 0
let k = 0
while k lt 6
  let dv = dvs[k]
  let vpv = 0.6 + dv/2
  let vnv = 0.6 - dv/2
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  if k eq 4
    alter rp = 1e12
    alter rn = 1e12
  end
  tran 0.01n 250n

  * measure the decision and the kicks
  let vh = v(vdd)[0]/2
  let tdp = sent
  let tdn = sent
  let lp = sent
  let ln = sent
  let xmin = sent
  let xmax = sent
  let dmin = sent
  let dmax = sent
  let emin = sent
  let emax = sent
  meas tran tdp trig v(clk) val=vh rise=1 targ v(outp) val=vh rise=1
  meas tran tdn trig v(clk) val=vh rise=1 targ v(outn) val=vh rise=1
  meas tran lp max v(outp) from=20n to=220n
  meas tran ln max v(outn) from=20n to=220n
  let tck = sent
  meas tran tck when v(clk)=vh rise=1
  meas tran xmin min v(inpin) from=20n to=220n
  meas tran xmax max v(inpin) from=20n to=220n
  let vdif = v(inpin) - v(inn) - dv
  let vt = v(vdd)[0]/10
  let t10 = sent
  if dv gt 0
    meas tran t10 trig v(clk) val=vh rise=1 targ v(outp) val=vt rise=1
  else
    meas tran t10 trig v(clk) val=vh rise=1 targ v(outn) val=vt rise=1
  end
  let tend = tck + t10
  meas tran dmin min vdif from=20n to=tend
  meas tran dmax max vdif from=20n to=tend
  meas tran emin min vdif from=20n to=220n
  meas tran emax max vdif from=20n to=220n

  * keep the winner's figures
  let nlast = length(time) - 1
  if dv gt 0
    let res_td[k] = tdp
    let res_loser[k] = ln
    let res_ok[k] = (tdp gt 0) and (tdn eq sent) and (ln gt -1) and (tck gt 0) and (t10 gt 0) and (xmin gt -1) and (xmax gt -1) and (dmin gt -1) and (dmax gt -1) and (emin gt -1) and (emax gt -1)
  else
    let res_td[k] = tdn
    let res_loser[k] = lp
    let res_ok[k] = (tdn gt 0) and (tdp eq sent) and (lp gt -1) and (tck gt 0) and (t10 gt 0) and (xmin gt -1) and (xmax gt -1) and (dmin gt -1) and (dmax gt -1) and (emin gt -1) and (emax gt -1)
  end
  let res_kick[k] = max(abs(xmin - vpv), abs(xmax - vpv))
  let res_dkick[k] = max(abs(dmin), abs(dmax))
  let res_ekick[k] = max(abs(emin), abs(emax))
  if res_ok[k] eq 0
    echo "error: decision $&k (dv = $&dv) failed or went the wrong way"
    let nfail = nfail + 1
  end
  destroy all
  let k = k + 1
end
alter rp = 1k
alter rn = 1k
* charge, idle currents and input capacitance
alter vp dc = 0.6005
alter vn dc = 0.5995
tran 0.02n 2700n
let vh = v(vdd)[0]/2
let qcyc = sent
let ihold = sent
let ireset = sent
let qc = sent
let qr = sent
let vc0 = sent
let vc1 = sent
let vr0 = sent
let vr1 = sent
meas tran qcyc integ i(VDD) from=1000n to=2000n
meas tran ihold avg i(VDD) from=1200n to=1219n
meas tran ireset avg i(VDD) from=1900n to=2000n
meas tran qc integ i(VSENSE) from=2145n to=2190n
meas tran vc0 find v(inpin) at=2145n
meas tran vc1 find v(inpin) at=2190n
meas tran qr integ i(VSENSE) from=2595n to=2640n
meas tran vr0 find v(inpin) at=2595n
meas tran vr1 find v(inpin) at=2640n
* check every measure
let vals = vector(9)
let vals[0] = qcyc
let vals[1] = ihold
let vals[2] = ireset
let vals[3] = qc
let vals[4] = vc0
let vals[5] = vc1
let vals[6] = qr
let vals[7] = vr0
let vals[8] = vr1
let j = 0
while j lt 9
  if vals[j] eq sent
    echo "error: charge/capacitance measure $&j failed"
    let nfail = nfail + 1
  end
  let j = j + 1
end
* figures
let td_1mv_ns = 1e9*res_td[0]
let td_m1mv_ns = 1e9*res_td[1]
let td_0p1mv_ns = 1e9*res_td[2]
let td_m0p1mv_ns = 1e9*res_td[3]
let td_1mv_float_ns = 1e9*res_td[4]
let td_0p1mv_float_ns = 1e9*res_td[5]
let loser_peak_1mv_v = max(res_loser[0], res_loser[1])
let loser_peak_0p1mv_v = max(res_loser[2], res_loser[3])
let kick_cm_float_mv = 1000*max(res_kick[4], res_kick[5])
let kick_diff_float_uv = 1e6*max(res_dkick[4], res_dkick[5])
let kick_diff_after_float_mv = 1000*max(res_ekick[4], res_ekick[5])
let q_decision_fc = -1e15*qcyc
let i_avg_1mhz_ua = -1e6*qcyc/1u
let i_after_decision_na = -1e9*ihold
let i_reset_na = -1e9*ireset
let cin_compare_ff = 1e15*qc/(vc1 - vc0)
let cin_reset_ff = 1e15*qr/(vr1 - vr0)
if nfail gt 0
  echo "error: $&nfail checks failed"
  quit 1
end
print td_1mv_ns td_m1mv_ns td_0p1mv_ns td_m0p1mv_ns td_1mv_float_ns td_0p1mv_float_ns
print loser_peak_1mv_v loser_peak_0p1mv_v kick_cm_float_mv kick_diff_float_uv kick_diff_after_float_mv
print q_decision_fc i_avg_1mhz_ua i_after_decision_na i_reset_na cin_compare_ff cin_reset_ff
.endc
.end
