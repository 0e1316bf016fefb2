* StrongARM offset, one mismatch sample
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.param vdd=1.8
.temp 27
.param vcm=0.6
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
VCK ck0 0 pulse(0 {vdd} 20n 1n 1n 200n 1000n)
RCK ck0 clk 100
VP sp 0 {vcm}
VN sn 0 {vcm}
RP sp inp 1k
RN sn inn 1k
CP inp 0 1.5p
CN inn 0 1.5p
* comparator and loads
X1 vdd 0 inp inn clk outp outn strongarm
XL vddl 0 outp outn flag srlatch
CFL flag 0 22f
XD vddl 0 outp outn done done_nor
CDN done 0 2f
* Start FLAG at 0, because the latch's operating point is metastable.
.ic v(xl.q)=0 v(xl.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(outp) v(outn)
* Declare every vector of the loops first, so that it lives in the const plot.
let sent = -1e30
let lo = 0
let hi = 0
let bad = 0
let badend = 0
let k = 0
let mode = 0
let mid = 0
let vpv = 0
let vnv = 0
let n = 0
let vh = 0
let vop = 0
let von = 0
let win = 0
let res = vector(2)
let dvt = vector(6)
let dvt[0] = sent
* bisect with floating inputs, then with driven ones
while mode lt 2
  if mode eq 0
    alter rp = 1e12
    alter rn = 1e12
  else
    alter rp = 1e3
    alter rn = 1e3
  end
  let lo = -0.02
  let hi = 0.02
  let k = 0
  while k lt 18
    if k eq 0
      let mid = -0.02
    else
      if k eq 1
        let mid = 0.02
      else
        let mid = (lo + hi)/2
      end
    end
    let vpv = 0.6 + mid/2
    let vnv = 0.6 - mid/2
    alter vp dc = $&vpv
    alter vn dc = $&vnv
    tran 0.05n 200n

    * read the mismatch draws once
    if dvt[0] eq sent
      let dvt[0] = 1000*@m.x1.xm1.msky130_fd_pr__pfet_01v8[delvto]
      let dvt[1] = 1000*@m.x1.xm2.msky130_fd_pr__pfet_01v8[delvto]
      let dvt[2] = 1000*@m.x1.xm3.msky130_fd_pr__pfet_01v8[delvto]
      let dvt[3] = 1000*@m.x1.xm4.msky130_fd_pr__pfet_01v8[delvto]
      let dvt[4] = 1000*@m.x1.xm5.msky130_fd_pr__nfet_01v8[delvto]
      let dvt[5] = 1000*@m.x1.xm6.msky130_fd_pr__nfet_01v8[delvto]
    end

    * read the decision at 200 ns
    let n = length(time) - 1
    let vh = v(vdd)[0]/2
    let vop = v(outp)[n]
    let von = v(outn)[n]
    let win = 0
    if vop gt vh
      if von lt vh
        let win = 1
      end
    else
      if von gt vh
        let win = -1
      end
    end

    * check both ends, then halve the bracket
    if win eq 0
      let bad = bad + 1
    end
    if k eq 0
      if win ne -1
        let badend = badend + 1
      end
    end
    if k eq 1
      if win ne 1
        let badend = badend + 1
      end
    end
    if k gt 1
      if win eq 1
        let hi = mid
      else
        let lo = mid
      end
    end
    destroy all
    let k = k + 1
  end
  let res[mode] = 1000*(lo + hi)/2
  let mode = mode + 1
end
if bad gt 0
  echo "error: $&bad steps without one clean decision"
  quit 1
end
if badend gt 0
  echo "error: the offset is outside +/-20 mV (an end decided the wrong way)"
  quit 1
end
let offset_mv = res[0]
let offset_driven_mv = res[1]
let dvt_m1_mv = dvt[0]
let dvt_m2_mv = dvt[1]
let dvt_m3_mv = dvt[2]
let dvt_m4_mv = dvt[3]
let dvt_m5_mv = dvt[4]
let dvt_m6_mv = dvt[5]
let dvt_pair_mv = dvt[0] - dvt[1]
print offset_mv offset_driven_mv
print dvt_m1_mv dvt_m2_mv dvt_m3_mv dvt_m4_mv dvt_m5_mv dvt_m6_mv dvt_pair_mv
.endc
.end
