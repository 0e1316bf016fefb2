* strongarm_offset: input-referred offset of the StrongARM for one mismatch sample.
* One ngspice run is one sample: the .lib line selects <process>_mm and the .option line sets the
* sample's seed (a Makefile swaps both). Bisection on VINP - VINN over +/-20 mV, 16 steps
* (0.6 uV); each step is one fresh transient of one reset and one compare. The inputs are driven
* from 0.6 V +/- dv/2 sources through 1 kOhm into 1.5 pF nodes (node X and Y's capacitance).
* Each output is loaded by the srlatch (one NOR input) and by a NOR2 input standing for
* clockgen's DONE detector, all built from kit devices.
* Prints: offset_mv (the VINP - VINN at which OUTP starts to win; OUTP wins above it).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.param vdd=1.8
.temp 27
.param vcm=0.6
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
* CMPCLK: 1 ns edges through 100 Ohm; reset until 20 ns, compare from 20 ns to 220 ns
VCK ck0 0 pulse(0 {vdd} 20n 1n 1n 200n 1000n)
RCK ck0 clk 100
VP sp 0 {vcm}
VN sn 0 {vcm}
RP sp inp 1k
RN sn inn 1k
CP inp 0 1.5p
CN inn 0 1.5p
X1 vdd 0 inp inn clk outp outn strongarm
XL vddl 0 outp outn flag srlatch
CFL flag 0 22f
XD vddl 0 outp outn done done_nor
CDN done 0 2f
* the latch starts in a defined state (FLAG = 0) instead of its metastable operating point
.ic v(xl.q)=0 v(xl.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(outp) v(outn)
let lo = -0.02
let hi = 0.02
let bad = 0
let k = 0
* every vector used in the loop lives in the const plot (declared before the first transient)
let mid = 0
let vpv = 0
let vnv = 0
let n = 0
let vh = 0
let vop = 0
let von = 0
while k lt 16
  let mid = (lo + hi)/2
  let vpv = 0.6 + mid/2
  let vnv = 0.6 - mid/2
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  tran 0.05n 200n
  let n = length(time) - 1
  let vh = v(vdd)[0]/2
  let vop = v(outp)[n]
  let von = v(outn)[n]
  if vop gt vh
    if von gt vh
      let bad = bad + 1
    end
    let hi = mid
  else
    if von lt vh
      let bad = bad + 1
    end
    let lo = mid
  end
  destroy all
  let k = k + 1
end
if bad gt 0
  echo "error: $&bad steps without one clean decision"
  quit 1
end
let offset_mv = 1000*(lo + hi)/2
print offset_mv
.endc
.end
