* ramp: FLAG on a slow VMON ramp through T_nominal and back, at one trim code (param trim_code)
* T_nominal = 0.6 V x (304 + code) / 168. VMON sits 50 mV above it for three cycles, falls 1 mV a
* cycle to 12 mV below it (62 cycles), and rises back at the same rate (62 cycles). HYST_EN = 1.
* The span holds the window and a margin (architecture, "CI cost"): on the schematic T lay within
* 1 mV of T_nominal at code 32 after review B1's fix, and R lies 20 to 40 mV above T; the ramp's
* numbers are moire.waves' RAMP_ABOVE, RAMP_BELOW and RAMP_START (a test holds them equal).
* The post script (moire.waves ramp) prints cycle_ok: 1 when FLAG rises exactly once on the fall,
* falls exactly once on the rise and is steady everywhere else, through every comparator reset.
.include fixture.spice
.param ramp_above=0.050 ramp_below=0.012
VVMON vmon_s 0 PWL(0 {0.6 * (304 + trim_code) / 168 + ramp_above}
+ {tclk0 + 3 * tclk} {0.6 * (304 + trim_code) / 168 + ramp_above}
+ {tclk0 + 65 * tclk} {0.6 * (304 + trim_code) / 168 - ramp_below}
+ {tclk0 + 127 * tclk} {0.6 * (304 + trim_code) / 168 + ramp_above})
.save v(flag) v(vmon)
.tran 10n {tclk0 + 129 * tclk}
.control
run
wrdata ramp.txt v(flag) v(vmon)
.endc
