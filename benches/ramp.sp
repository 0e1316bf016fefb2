* ramp: FLAG on a slow VMON ramp through T_nominal and back, at one trim code (param trim_code)
* VMON sits 60 mV above T_nominal = 0.6 V x (304 + code) / 168 for three cycles, falls 1 mV a
* cycle to 60 mV below it (120 cycles), and rises back at the same rate (120 cycles). HYST_EN = 1.
* The post script (moire.waves ramp) prints cycle_ok: 1 when FLAG rises exactly once on the fall,
* falls exactly once on the rise and is steady everywhere else, through every comparator reset.
.include fixture.spice
VVMON vmon_s 0 PWL(0 {0.6 * (304 + trim_code) / 168 + 0.06}
+ {tclk0 + 3 * tclk} {0.6 * (304 + trim_code) / 168 + 0.06}
+ {tclk0 + 123 * tclk} {0.6 * (304 + trim_code) / 168 - 0.06}
+ {tclk0 + 243 * tclk} {0.6 * (304 + trim_code) / 168 + 0.06})
.save v(flag) v(vmon)
.tran 10n {tclk0 + 245 * tclk}
.control
run
wrdata ramp.txt v(flag) v(vmon)
.endc
