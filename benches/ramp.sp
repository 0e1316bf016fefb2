* ramp: FLAG on a slow VMON ramp through T_nominal and back, at one trim code (param trim_code)
* T_nominal = 0.6 V x (304 + code) / 168. VMON sits 31 mV above it for two cycles, falls 1 mV a
* cycle to 10 mV below it (41 cycles), and rises back at the same rate (41 cycles); the run ends
* one cycle after the top, so the decision on the top's sample is seen. HYST_EN = 1.
* The span holds the window and a margin (architecture, "CI cost"): on the drawn core's extraction
* T lay 3 to 6 mV below T_nominal at codes 0, 32 and 63 at every corner, and R at most 27 mV above
* T_nominal (ramp, the CI run of 0459f7c); the margins are 4 mV below the lowest T and 4 mV above the
* highest R. A trip point outside the span fails the row (FLAG never rises or never falls): it can't
* pass unseen. The ramp's numbers are moire.waves' RAMP_ABOVE, RAMP_BELOW and RAMP_START (a test
* holds them equal).
* The post script (moire.waves ramp) prints cycle_ok: 1 when FLAG rises exactly once on the fall,
* falls exactly once on the rise and is steady everywhere else, through every comparator reset.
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
