* StrongARM noise estimate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
* Use the Sparse solver, because KLU breaks .noise.
.option sparse
.param vda0=0.3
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

VDD vdd 0 {vdd}

* transient copy, one decision at +1 mV
VCK ck0 0 pulse(0 {vdd} 20n 1n 1n 199n 1000n)
RCK ck0 clk 100
VP sp 0 0.6005
VN sn 0 0.5995
RP sp inp 1k
RN sn inn 1k
CP inp 0 1.5p
CN inn 0 1.5p
X1 vdd 0 inp inn clk outp outn strongarm
* output loads on their own supply
VDDL vddl 0 {vdd}
XL vddl 0 outp outn flag srlatch
CFL flag 0 22f
XD vddl 0 outp outn done done_nor
CDN done 0 2f
.ic v(xl.q)=0 v(xl.qb)={vdd}

* noise copy, held mid-integration
VCK2 ck2 0 {vdd}
RCK2 ck2 clk2 100 noisy=0
VIN sp2 0 dc 0.6 ac 1
VIN2 sn2 0 0.6
RP2 sp2 inp2 1k noisy=0
RN2 sn2 inn2 1k noisy=0
X2 vdd 0 inp2 inn2 clk2 outp2 outn2 strongarm
* output loads as 5 fF each
CLP2 outp2 0 5f
CLN2 outn2 0 5f
VDA0 hda 0 {vda0}
* chokes that hold DA, DB and the outputs
* They are 1 pH shorts in the transient and are raised to 1 GH before .noise.
LDA hda x2.da 1p
LDB hda x2.db 1p
LOP 0 outp2 1p
LON 0 outn2 1p

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) v(x1.tg) v(x1.da) v(x1.db)
save @m.x1.xm1.msky130_fd_pr__pfet_01v8[gm] @m.x1.xm2.msky130_fd_pr__pfet_01v8[gm]
let sent = -1e30
* Declare the figures and the values carried between plots first, so that they live in the
* const plot.
let t_eff_ns = sent
let t_int_ns = sent
let vda0_v = sent
let gm_pair_us = sent
let id_pair_ua = sent
let nbw_mhz = sent
let f_density_mhz = sent
let vn_density_nv = sent
let vn_density_nbw_nv = sent
let vn_in_uv_rms = sent
let vn_white_uv_rms = sent
let vn_ktc_uv_rms = sent
let vn_x_uv_rms = sent
let gint = sent
let tck = sent
let tlatch = sent
let vmid = sent
let fs = sent
let nd = 0
let f0 = 0
let k1m = 0
* transient
tran 0.01n 120n
let vh = v(vdd)[0]/2
let vt = v(vdd)[0]/10
let tg = sent
let tp = sent
let tn = sent
meas tran tck when v(clk)=vh rise=1
meas tran tg when v(x1.tg)=vh fall=1
meas tran tp when v(outp)=vt rise=1
meas tran tn when v(outn)=vt rise=1
if tck eq sent
  echo "error: CLK did not rise"
  quit 1
end
if tg eq sent
  echo "error: TG did not fall"
  quit 1
end
if tp eq sent
  echo "error: OUTP did not rise"
  quit 1
end
let tlatch = tp
if tn ne sent
  let tlatch = min(tp, tn)
end
let t_int_ns = 1e9*(tlatch - tg)
let gmp = (@m.x1.xm1.msky130_fd_pr__pfet_01v8[gm] + @m.x1.xm2.msky130_fd_pr__pfet_01v8[gm])/2
meas tran gint integ gmp from=tck to=tlatch
if gint eq sent
  echo "error: the integral of gm failed"
  quit 1
end
* find the gm-weighted middle of the window
let gcum = integ(gmp)
let g0 = sent
meas tran g0 find gcum at=tck
if g0 eq sent
  echo "error: the running integral of gm failed"
  quit 1
end
let ghalf = g0 + gint/2
let tmid = sent
meas tran tmid when gcum=ghalf rise=1
if tmid eq sent
  echo "error: the middle of the integration was not found"
  quit 1
end
let vdm = (v(x1.da) + v(x1.db))/2
meas tran vmid find vdm at=tmid
if vmid eq sent
  echo "error: DA, DB at mid-integration not found"
  quit 1
end
let vda0_v = vmid
* linearisation point and gm_lin
alter vda0 dc = $&vmid
op
let gm_pair_us = 1e6*@m.x2.xm1.msky130_fd_pr__pfet_01v8[gm]
let id_pair_ua = 1e6*abs(@m.x2.xm1.msky130_fd_pr__pfet_01v8[id])
if gm_pair_us le 0
  echo "error: the pair's gm at the linearisation point was not read"
  quit 1
end
let teff = gint/(1e-6*gm_pair_us)
let t_eff_ns = 1e9*teff
let fs = 1/(2*teff)
let nbw_mhz = 1e-6*fs
alter lda = 1e9
alter ldb = 1e9
alter lop = 1e9
alter lon = 1e9
delete all
* noise analysis
* Place 50 points a decade so that the last point is 1/(2*T_eff) itself.
let nd = ceil(50*log10(fs/1e3))
let f0 = fs/10^(nd/50)
let k1m = nd - floor(50*log10(fs/1e6) + 0.5)
noise v(x2.da, x2.db) VIN dec 50 $&f0 $&fs
* read the integrated noise
setplot noise2
let vn_in_uv_rms = 1e6*inoise_total
* read the densities near 1 MHz and at 1/(2*T_eff)
setplot noise1
let nlast = length(frequency) - 1
let f_density_mhz = 1e-6*frequency[k1m]
if abs(frequency[k1m]/1e6 - 1) lt 0.024
  let vn_density_nv = 1e9*inoise_spectrum[k1m]
end
if abs(frequency[nlast]/fs - 1) lt 1e-6
  let vn_density_nbw_nv = 1e9*inoise_spectrum[nlast]
end
setplot const
if vn_in_uv_rms eq sent
  echo "error: noise integration failed"
  quit 1
end
if vn_density_nv eq sent
  echo "error: noise density near 1 MHz failed"
  quit 1
end
if vn_density_nbw_nv eq sent
  echo "error: noise density at 1/(2 T_eff) failed"
  quit 1
end
let vn_white_uv_rms = vn_density_nbw_nv*1e-3*sqrt(fs)
* kT/C of X and Y, at the temperature read from a resistor
let cx = 543*2.65e-15 + 30e-15
let tkel = @rp2[temp] + 273.15
let vn_ktc_uv_rms = 1e6*sqrt(2*1.380649e-23*tkel/cx)
let vn_x_uv_rms = sqrt(vn_in_uv_rms^2 + vn_ktc_uv_rms^2)
print t_eff_ns t_int_ns vda0_v gm_pair_us id_pair_ua nbw_mhz
print f_density_mhz vn_density_nv vn_density_nbw_nv vn_in_uv_rms vn_white_uv_rms
print vn_ktc_uv_rms vn_x_uv_rms
.endc
.end
