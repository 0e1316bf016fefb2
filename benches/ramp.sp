* ramp: FLAG on a slow VMON ramp through T_nominal and back, at one trim code (param trim_code)
* T_nominal = 0.6 V x (304 + code) / 168. VMON sits 35 mV above it for three cycles, falls 1 mV a
* cycle to 15 mV below it (50 cycles), and rises back at the same rate (50 cycles). HYST_EN = 1.
* The span holds the window and a margin (architecture, "CI cost"): on the drawn core's extraction
* T lay 3 to 7 mV below T_nominal at codes 0 and 63 at ss_cold and ff_hot, and R 29 to 30 mV above
* T (tt: T 4 mV below); the margins are 8 mV below the lowest T and 8 mV above the highest R. The ramp's
* numbers are moire.waves' RAMP_ABOVE, RAMP_BELOW and RAMP_START (a test holds them equal).
* The post script (moire.waves ramp) prints cycle_ok: 1 when FLAG rises exactly once on the fall,
* falls exactly once on the rise and is steady everywhere else, through every comparator reset.
.include fixture.spice
.param ramp_above=0.035 ramp_below=0.015
VVMON vmon_s 0 PWL(0 {0.6 * (304 + trim_code) / 168 + ramp_above}
+ {tclk0 + 3 * tclk} {0.6 * (304 + trim_code) / 168 + ramp_above}
+ {tclk0 + 53 * tclk} {0.6 * (304 + trim_code) / 168 - ramp_below}
+ {tclk0 + 103 * tclk} {0.6 * (304 + trim_code) / 168 + ramp_above})
.save v(flag) v(vmon)
.tran 10n {tclk0 + 105 * tclk}
.control
run
wrdata ramp.txt v(flag) v(vmon)
.endc
