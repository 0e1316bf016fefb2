* strongarm_tran: decision time, loser peak, kickback, charge per decision, idle currents and
* input capacitance of the StrongARM at one corner (moire.blocks swaps the .lib, vdd and temp lines:
* python3 -m moire.blocks strongarm_tran --corner ss_cold).
* CLK (CMPCLK) is driven with 1 ns edges through 100 Ohm: period 1 us, compare 20 ns to 220 ns of
* each period. The inputs come from 0.6 V +/- dv/2 sources through 1 kOhm into 1.5 pF (X and Y);
* the floating runs raise the 1 kOhm to 1 TOhm, so that X and Y hold their charge on 1.5 pF as in
* the macro (where they float through PH2 and the compare). Each output is loaded by the srlatch
* (one NOR input) and by a NOR2 input standing for clockgen's DONE detector, all kit devices.
* Times are from CLK at the cell pin crossing VDD/2 to the winning output crossing VDD/2.
* Kickback (floating runs): the common-mode kick at X is the largest |X - X(0)| over the compare; the
* differential kick that can move the decision is the largest |(X - Y) - dv| from the compare's start
* to the latch's start (the winner at VDD/10, the end of the integration: T_int of strongarm_noise);
* after it the regenerating drains kick X - Y by a few mV along the decision, which no longer
* matters (X is reset in the next track phase) and is printed apart (kick_diff_after_float_mv).
* A measure that fails leaves its -1e30 sentinel: the deck then prints the failure and exits 1.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../cells/strongarm.spice
.include ../../cells/srlatch.spice

* stand-in for clockgen's DONE detector: DONE = NOT NOR(OUTP, OUTN), kit devices, minimum sizes
.subckt done_nor VDD VSS A B DONE
XPA N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPB NB B N1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNA NB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNB NB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPI DONE NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNI DONE NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends done_nor

VDD vdd 0 {vdd}
* the loads have their own supply, so that I(VDD) is the comparator's alone
VDDL vddl 0 {vdd}
VCK ck0 0 pulse(0 {vdd} 20n 1n 1n 199n 1000n)
RCK ck0 clk 100
* VR adds the input-capacitance ramps (10 mV in 20 ns) in the third period only:
* at 2150 ns (compare, after the decision) and at 2600 ns (reset)
VP sp1 0 0.6
VR sp sp1 pwl(0 0 2150n 0 2170n 10m 2600n 10m 2620n 0)
VN sn 0 0.6
RP sp inp 1k
RN sn inn 1k
CP inp 0 1.5p
CN inn 0 1.5p
VSENSE inp inpin 0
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
* ---- decisions: dv = +1 mV, -1 mV, +0.1 mV, -0.1 mV, driven inputs; then +1 mV and +0.1 mV floating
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
* ---- charge per decision, idle currents, input capacitance (dv = +1 mV, driven)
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
* ---- figures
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
