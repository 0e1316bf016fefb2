* srlatch_tran: the output latch driven by its real source, the StrongARM, at one corner (the
* Makefile swaps the .lib, vdd and temp lines). CLK (CMPCLK) with 1 ns edges through 100 Ohm:
* period 500 ns, compare from 20 ns to 120 ns of each period, reset (both latch inputs low) for the
* other 400 ns. The comparator's inputs come from 0.6 V +/- dv/2 sources through 1 kOhm into
* 1.5 pF; dv changes in the middle of each reset. FLAG drives 20 fF plus ctrl's gate (2 fF); each
* latch input also drives a NOR2 input standing for clockgen's DONE detector (kit devices).
* Eight cycles, dv and the FLAG they must leave:
*   +1 mV set (1), +1 mV set again (1), -1 mV reset (0), -1 mV reset again (0),
*   +10 uV set (1), +10 uV again (1), -10 uV reset (0), -10 uV again (0).
* The 10 uV cycles make the loser rise furthest before it falls (the latch input that must be
* ignored). Figures: the delay from the winning output crossing VDD/2 to FLAG reaching 90 % (set)
* or 10 % (reset) of VDD, at +/-1 mV; the lowest FLAG while it must hold 1 and the highest while it
* must hold 0, over every reset and the repeated decisions; the latch's own supply current.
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
* the latch has its own supply, so that its current is seen alone
VDDL vddl 0 {vdd}
VCK ck0 0 pulse(0 {vdd} 20n 1n 1n 99n 500n)
RCK ck0 clk 100
VP sp 0 pwl(0 0.6005 300n 0.6005 310n 0.6005 800n 0.6005 810n 0.5995 1300n 0.5995 1310n 0.5995
+ 1800n 0.5995 1810n 0.600005 2300n 0.600005 2310n 0.600005 2800n 0.600005 2810n 0.599995
+ 3300n 0.599995 3310n 0.599995)
VN sn 0 pwl(0 0.5995 300n 0.5995 310n 0.5995 800n 0.5995 810n 0.6005 1300n 0.6005 1310n 0.6005
+ 1800n 0.6005 1810n 0.599995 2300n 0.599995 2310n 0.599995 2800n 0.599995 2810n 0.600005
+ 3300n 0.600005 3310n 0.600005)
RP sp inp 1k
RN sn inn 1k
CP inp 0 1.5p
CN inn 0 1.5p
X1 vdd 0 inp inn clk outp outn strongarm
XL vddl 0 outp outn flag srlatch
CFL flag 0 20f
CCTRL flag 0 2f
XD vdd 0 outp outn done done_nor
CDN done 0 2f
* FLAG starts at 0 (instead of the latch's metastable operating point)
.ic v(xl.q)=0 v(xl.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(flag) i(VDDL)
tran 0.02n 4000n
let sent = -1e30
let nfail = 0
let vh = v(vdd)[0]/2
let v90 = 0.9*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
* ---- FLAG at the end of each cycle (just before the next compare)
let expect = vector(8)
let expect[0] = 1
let expect[1] = 1
let expect[2] = 0
let expect[3] = 0
let expect[4] = 1
let expect[5] = 1
let expect[6] = 0
let expect[7] = 0
let k = 0
let tk = 0
let fk = 0
while k lt 8
  let tk = 500n*k + 490n
  let fk = sent
  meas tran fk find v(flag) at=tk
  if fk eq sent
    echo "error: FLAG not found at the end of cycle $&k"
    let nfail = nfail + 1
  else
    if (fk gt vh) ne expect[k]
      echo "error: FLAG wrong at the end of cycle $&k"
      let nfail = nfail + 1
    end
  end
  let k = k + 1
end
* ---- delays at +/-1 mV
let tset = sent
let treset = sent
meas tran tset trig v(outp) val=vh rise=1 targ v(flag) val=v90 rise=1
meas tran treset trig v(outn) val=vh rise=2 targ v(flag) val=v10 fall=1
* ---- holding: FLAG = 1 over [150n, 1021n] and [2150n, 3021n]; 0 over [1150n, 2021n] and [3150n, 4000n]
let h1a = sent
let h1b = sent
let h0a = sent
let h0b = sent
meas tran h1a min v(flag) from=150n to=1021n
meas tran h1b min v(flag) from=2150n to=3021n
meas tran h0a max v(flag) from=1150n to=2021n
meas tran h0b max v(flag) from=3150n to=4000n
* ---- the latch's supply current: average over a whole cycle while it holds (no change), and the
* charge of one set and one reset
let ihold = sent
let qset = sent
let qrst = sent
meas tran ihold avg i(VDDL) from=1500n to=2000n
meas tran qset integ i(VDDL) from=0 to=500n
meas tran qrst integ i(VDDL) from=1000n to=1500n
let vals = vector(9)
let vals[0] = tset
let vals[1] = treset
let vals[2] = h1a
let vals[3] = h1b
let vals[4] = h0a
let vals[5] = h0b
let vals[6] = ihold
let vals[7] = qset
let vals[8] = qrst
let j = 0
while j lt 9
  if vals[j] eq sent
    echo "error: measure $&j failed"
    let nfail = nfail + 1
  end
  let j = j + 1
end
if nfail gt 0
  echo "error: $&nfail checks failed"
  quit 1
end
let cycles_ok = 1
let t_set_ns = 1e9*tset
let t_reset_ns = 1e9*treset
let flag_hold1_min_v = min(h1a, h1b)
let flag_hold0_max_v = max(h0a, h0b)
let i_hold_na = -1e9*ihold
let q_set_fc = -1e15*qset
let q_reset_fc = -1e15*qrst
print cycles_ok
print t_set_ns
print t_reset_ns
print flag_hold1_min_v
print flag_hold0_max_v
print i_hold_na
print q_set_fc
print q_reset_fc
.endc
.end
