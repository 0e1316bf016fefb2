* ramp: FLAG on a slow VMON ramp through T_nominal and back
.include fixture.spice
.param ramp_above=0.031 ramp_below=0.010
VVMON vmon_s 0 PWL(0 {0.6 * (304 + trim_code) / 168 + ramp_above}
+ {tclk0 + 2 * tclk} {0.6 * (304 + trim_code) / 168 + ramp_above}
+ {tclk0 + 43 * tclk} {0.6 * (304 + trim_code) / 168 - ramp_below}
+ {tclk0 + 84 * tclk} {0.6 * (304 + trim_code) / 168 + ramp_above})
.save v(flag) v(vmon)
* Steps of up to 50 ns where nothing switches, as in the command benches (moire/bench.py, QUIET_TMAX)
.tran 10n {tclk0 + 85 * tclk} 0 50n
.control
run
wrdata ramp.txt v(flag) v(vmon)
.endc
