* srlatch block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../cells/strongarm.spice
.include ../../cells/srlatch.spice

* clockgen's DONE detector, as in cells/clockgen.spice
.subckt done_det VDD VSS A B DONE
XAP AB A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XAN AB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBP BB B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XBN BB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP1 DONE AB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP2 DONE BB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN1 DONE AB n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XN2 n1 BB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends done_det

* supplies
* The latch has its own supply, so that its charge is measured alone.
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
* CMPCLK and the inputs, dv changing mid-reset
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
* comparator, latch and loads
X1 vdd 0 inp inn clk outp outn strongarm
CWOP outp 0 3f
CWON outn 0 3f
XL vddl 0 outp outn flag srlatch
CFL flag 0 20f
CCTRL flag 0 2f
XD vdd 0 outp outn done done_det
CDN done 0 2f
* Start FLAG at 0, because the latch's operating point is metastable.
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
* each cycle's sign, 1 where OUTP must win
let sign = vector(8)
let sign[0] = 1
let sign[1] = 1
let sign[2] = 0
let sign[3] = 0
let sign[4] = 1
let sign[5] = 1
let sign[6] = 0
let sign[7] = 0
let state = 0
let t_set = 0
let t_reset = 0
let hold1 = 1e3
let hold0 = -1e3
let wrong10 = 0
let k = 0
while k lt 8
  let t0 = 500n*k
  let tc0 = t0 + 20n
  let tc1 = t0 + 125n
  let t1 = t0 + 500n
  * find the winner
  let mp = sent
  let mn = sent
  meas tran mp max v(outp) from=$&tc0 to=$&tc1
  meas tran mn max v(outn) from=$&tc0 to=$&tc1
  if (mp eq sent) | (mn eq sent)
    echo "error: cycle $&k: outputs not measured"
    let nfail = nfail + 1
    let k = k + 1
    continue
  end
  let won = -1
  if (mp gt vh) & (mn lt vh)
    let won = 1
  end
  if (mn gt vh) & (mp lt vh)
    let won = 0
  end
  if won lt 0
    echo "error: cycle $&k: no clean decision (outp max $&mp, outn max $&mn)"
    let nfail = nfail + 1
    let k = k + 1
    continue
  end
  if won ne sign[k]
    if k lt 4
      echo "error: cycle $&k: a 1 mV decision against its input"
      let nfail = nfail + 1
    else
      let wrong10 = wrong10 + 1
    end
  end
  * measure the delay where FLAG changes
  let ths = t0 + 150n
  if won ne state
    let tw = sent
    let tf = sent
    if won eq 1
      meas tran tw when v(outp)=$&vh rise=1 from=$&tc0 to=$&tc1
      meas tran tf when v(flag)=$&v90 rise=1 from=$&tc0 to=$&t1
    else
      meas tran tw when v(outn)=$&vh rise=1 from=$&tc0 to=$&tc1
      meas tran tf when v(flag)=$&v10 fall=1 from=$&tc0 to=$&t1
    end
    if (tw eq sent) | (tf eq sent)
      echo "error: cycle $&k: FLAG did not follow the decision"
      let nfail = nfail + 1
    else
      let d = tf - tw
      if won eq 1
        if d gt t_set
          let t_set = d
        end
      else
        if d gt t_reset
          let t_reset = d
        end
      end
    end
  else
    * hold the whole cycle where the state repeats
    let ths = t0
  end
  * check the hold to the end of the cycle
  let fmin = sent
  let fmax = sent
  meas tran fmin min v(flag) from=$&ths to=$&t1
  meas tran fmax max v(flag) from=$&ths to=$&t1
  if (fmin eq sent) | (fmax eq sent)
    echo "error: cycle $&k: FLAG not measured"
    let nfail = nfail + 1
  else
    if won eq 1
      if fmin lt hold1
        let hold1 = fmin
      end
      if fmin lt v90
        echo "error: cycle $&k: FLAG fell to $&fmin while it holds 1"
        let nfail = nfail + 1
      end
    else
      if fmax gt hold0
        let hold0 = fmax
      end
      if fmax gt v10
        echo "error: cycle $&k: FLAG rose to $&fmax while it holds 0"
        let nfail = nfail + 1
      end
    end
  end
  let state = won
  let k = k + 1
end
if (hold1 gt 1e2) | (hold0 lt -1e2)
  echo "error: FLAG never held both states"
  let nfail = nfail + 1
end
* charge of each kind of cycle, holding current
let qs = sent
let qsa = sent
let qr = sent
let qra = sent
let ih = sent
meas tran qs integ i(VDDL) from=0 to=500n
meas tran qsa integ i(VDDL) from=500n to=1000n
meas tran qr integ i(VDDL) from=1000n to=1500n
meas tran qra integ i(VDDL) from=1500n to=2000n
meas tran ih avg i(VDDL) from=1700n to=2000n
if (qs eq sent) | (qsa eq sent) | (qr eq sent) | (qra eq sent) | (ih eq sent)
  echo "error: a charge measure failed"
  let nfail = nfail + 1
end
if nfail gt 0
  echo "error: $&nfail checks failed"
  quit 1
end
let t_set_ns = 1e9*t_set
let t_reset_ns = 1e9*t_reset
let flag_hold1_min_v = hold1
let flag_hold0_max_v = hold0
let wrong_sign_10uv = wrong10
let q_set_fc = -1e15*qs
let q_set_again_fc = -1e15*qsa
let q_reset_fc = -1e15*qr
let q_reset_again_fc = -1e15*qra
let i_hold_na = -1e9*ih
print t_set_ns
print t_reset_ns
print flag_hold1_min_v
print flag_hold0_max_v
print wrong_sign_10uv
print q_set_fc
print q_set_again_fc
print q_reset_fc
print q_reset_again_fc
print i_hold_na
.endc
.end
