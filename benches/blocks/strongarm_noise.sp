* strongarm_noise: estimate of the StrongARM's input-referred thermal noise at INP (an estimate:
* ngspice has no periodic noise analysis and its devices are silent in a transient).
* Method: the comparator integrates the pair's current difference on DA and DB for T_int, until the
* latch takes over. For an integrate-and-dump of length T_int the noise bandwidth is 1/(2*T_int)
* (a sinc^2 window). So:
*   1) a transient (X1, dv = 1 mV, inputs through 1 kOhm into 1.5 pF, CLK through 100 Ohm) gives
*      T_int = CLK at the pin crossing VDD/2 to the first output crossing VDD/10 (the latch's start);
*   2) .noise on a second copy X2, linearised at the start of the compare: CLK high, DA and DB held
*      at vda0 (mid-way up the integration) and OUTP, OUTN at 0 by 1 GH chokes (open at every
*      frequency analysed), inputs at 0.6 V from ideal sources (the figure is the comparator's
*      alone, referred to the INP pin; the array's kT/C is counted elsewhere);
*   3) the input-referred density is integrated from 1 kHz (flicker included from there: slower
*      noise acts as offset over the noise bench's 20 cycles) to 1/(2*T_int).
* Prints t_int_ns, nbw_mhz, vn_density_nv (at 1 MHz, per sqrt(Hz)) and vn_in_uv_rms.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
* .noise needs the Sparse solver (KLU breaks it)
.option sparse
.param vda0=0.3
.include ../../cells/strongarm.spice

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
* output loads: two NOR2 gate inputs and their wire, as a fixed 5 fF each here
CLP outp 0 5f
CLN outn 0 5f

* ---- noise copy, held at the start of the compare
VCK2 clk2 0 {vdd}
VIN inp2 0 dc 0.6 ac 1
VIN2 inn2 0 0.6
X2 vdd 0 inp2 inn2 clk2 outp2 outn2 strongarm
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
save v(vdd) v(clk) v(outp) v(outn)
let sent = -1e30
* the figures live in the const plot (declared before the first analysis)
let t_int_ns = sent
let nbw_mhz = sent
let vn_density_nv = sent
let vn_in_uv_rms = sent
let fs = sent
tran 0.01n 120n
let vh = v(vdd)[0]/2
let vt = v(vdd)[0]/10
let tp = sent
let tn = sent
meas tran tp trig v(clk) val=vh rise=1 targ v(outp) val=vt rise=1
meas tran tn trig v(clk) val=vh rise=1 targ v(outn) val=vt rise=1
if tp eq sent
  echo "error: OUTP did not rise"
  quit 1
end
let tint = tp
if tn ne sent
  let tint = min(tp, tn)
end
let t_int_ns = 1e9*tint
let fs = 1/(2*tint)
let nbw_mhz = 1e-6*fs
alter lda = 1e9
alter ldb = 1e9
alter lop = 1e9
alter lon = 1e9
delete all
noise v(x2.da, x2.db) VIN dec 50 1k $&fs
* the integrated input noise is in the second plot of this analysis
setplot noise2
let vn_in_uv_rms = 1e6*inoise_total
* the density at 1 MHz, from a one-point analysis
noise v(x2.da, x2.db) VIN lin 1 1e6 1e6
setplot noise3
let vn_density_nv = 1e9*inoise_spectrum
setplot const
if vn_in_uv_rms eq sent
  echo "error: noise integration failed"
  quit 1
end
if vn_density_nv eq sent
  echo "error: noise density failed"
  quit 1
end
print t_int_ns
print nbw_mhz
print vn_density_nv
print vn_in_uv_rms
.endc
.end
