* strongarm_noise: estimate of the StrongARM's input-referred noise at INP, and of the total
* rms noise at X with the sampled top plates' kT/C (an estimate: ngspice has no periodic noise
* analysis and its devices are silent in a transient). Run at a corner with
* python3 -m moire.blocks strongarm_noise --corner ss_cold
* Method: the comparator integrates the pair's current difference on DA and DB until the latch
* takes over. For an integrate-and-dump of length T with a constant gm the input-referred
* variance is S_v/(2*T): a noise bandwidth of 1/(2*T) (the integral of sinc^2 from 0 to infinity,
* unit gain at DC). The pair's gm is not constant here: the tail node starts near 1.1 V and takes
* ~2 ns at tt (more at ss_cold) to rise until the pair conducts, so T is the gm-weighted time
* T_eff = integral of gm(t) dt / gm_lin (the integral from the CLK pin at VDD/2 to the latch's
* start, the first output at VDD/10; gm_lin the pair's gm where .noise linearises). With channel
* noise proportional to gm this gives the variance 8kT*gamma / (2 * integral of gm dt) exactly.
*   1) a transient (X1, dv = 1 mV, inputs through 1 kOhm into 1.5 pF, CLK through 100 Ohm) gives
*      the integral of gm (the mean of XM1's and XM2's), t_int_ns (TG at VDD/2 to the latch's
*      start: the wall-clock window, printed for comparison) and vda0, the mean of DA and DB at
*      the gm-weighted middle of the window;
*   2) .noise on a second copy X2, linearised there: CLK high, DA and DB held at vda0 and OUTP,
*      OUTN at 0 by chokes (1 pH, a short, in the transient; 1 GH for .noise: > 6 TOhm at 1 kHz,
*      open at every frequency analysed), inputs at 0.6 V through 1 kOhm resistors made silent
*      (noisy=0): the figure is the comparator's alone, referred to the INP pin; the sampled top
*      plates' kT/C is added in 4);
*   3) the input-referred density is integrated from 1 kHz (flicker included from there: slower
*      noise acts as offset over the noise bench's 20 cycles) to 1/(2*T_eff); the white part alone
*      is the density at 1/(2*T_eff) times sqrt(1/(2*T_eff));
*   4) kT/C of X and of Y (each the array's 168 + 304 + 63 + 8 units of 2.65 fF plus 30 fF of
*      wire, 1.469 pF; kT at the corner's temperature), added to 3) as a sum of variances.
* Prints t_eff_ns, t_int_ns, vda0_v, gm_pair_us and id_pair_ua (XM1 at the linearisation point,
* for a hand check), nbw_mhz (1/(2*T_eff)), f_density_mhz with vn_density_nv (the analysis'
* point nearest 1 MHz) and vn_density_nbw_nv (at 1/(2*T_eff)), in nV/sqrt(Hz), vn_in_uv_rms (the
* comparator, 1 kHz to 1/(2*T_eff)), vn_white_uv_rms, vn_ktc_uv_rms (X and Y) and vn_x_uv_rms
* (the total at X: the figure for the noise bench's trrandom source).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
* .noise needs the Sparse solver (KLU breaks it)
.option sparse
.param vda0=0.3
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
* ---- transient copy: one decision at +1 mV
VCK ck0 0 pulse(0 {vdd} 20n 1n 1n 199n 1000n)
RCK ck0 clk 100
VP sp 0 0.6005
VN sn 0 0.5995
RP sp inp 1k
RN sn inn 1k
CP inp 0 1.5p
CN inn 0 1.5p
X1 vdd 0 inp inn clk outp outn strongarm
* each output is loaded by the srlatch (one NOR input) and by a NOR2 input standing for clockgen's
* DONE detector, all kit devices, on their own supply
VDDL vddl 0 {vdd}
XL vddl 0 outp outn flag srlatch
CFL flag 0 22f
XD vddl 0 outp outn done done_nor
CDN done 0 2f
.ic v(xl.q)=0 v(xl.qb)={vdd}

* ---- noise copy, held in the middle of the integration (VDA0 is set from the transient)
VCK2 ck2 0 {vdd}
RCK2 ck2 clk2 100 noisy=0
VIN sp2 0 dc 0.6 ac 1
VIN2 sn2 0 0.6
RP2 sp2 inp2 1k noisy=0
RN2 sn2 inn2 1k noisy=0
X2 vdd 0 inp2 inn2 clk2 outp2 outn2 strongarm
* OUTP2 and OUTN2 are held at 0 by chokes: their loads stand as 5 fF, the gates of srlatch and DONE
CLP2 outp2 0 5f
CLN2 outn2 0 5f
VDA0 hda 0 {vda0}
* the chokes are 1 pH (plain shorts) for the transient and are raised to 1 GH before .noise
LDA hda x2.da 1p
LDB hda x2.db 1p
LOP 0 outp2 1p
LON 0 outn2 1p

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) v(x1.tg) v(x1.da) v(x1.db)
save @m.x1.xm1.msky130_fd_pr__pfet_01v8[gm] @m.x1.xm2.msky130_fd_pr__pfet_01v8[gm]
let sent = -1e30
* the figures and the values carried between plots live in the const plot (declared first)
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
* ---- 1) the transient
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
* the gm-weighted middle of the window: where the running integral reaches half of it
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
* ---- 2) the linearisation point of X2, and gm_lin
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
* ---- 3) 50 points a decade, placed so that the last point is 1/(2*T_eff) itself (the first just
* below 1 kHz)
let nd = ceil(50*log10(fs/1e3))
let f0 = fs/10^(nd/50)
let k1m = nd - floor(50*log10(fs/1e6) + 0.5)
noise v(x2.da, x2.db) VIN dec 50 $&f0 $&fs
* the integrated noise is in the second plot of this analysis, the spectrum in the first
setplot noise2
let vn_in_uv_rms = 1e6*inoise_total
* the densities near 1 MHz (the point within 2.3 %) and at 1/(2*T_eff) (the last point)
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
* ---- 4) kT/C of X and Y: 543 units of 2.65 fF and 30 fF of wire each; the temperature from a
* resistor
let cx = 543*2.65e-15 + 30e-15
let tkel = @rp2[temp] + 273.15
let vn_ktc_uv_rms = 1e6*sqrt(2*1.380649e-23*tkel/cx)
let vn_x_uv_rms = sqrt(vn_in_uv_rms^2 + vn_ktc_uv_rms^2)
print t_eff_ns t_int_ns vda0_v gm_pair_us id_pair_ua nbw_mhz
print f_density_mhz vn_density_nv vn_density_nbw_nv vn_in_uv_rms vn_white_uv_rms
print vn_ktc_uv_rms vn_x_uv_rms
.endc
.end
