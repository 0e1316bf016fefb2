* boot: the bootstrapped switch's drive, VGATE - VMON, while it tracks, at VMON = 0, 0.5, 1.0 and
* 1.5 V (four cycles each, the last three judged). The post script (moire.waves boot) takes the
* least drive over each track phase, from PH1's rise + 20 ns to PH1E's fall (the sample).
.include fixture.spice
VVMON vmon_s 0 PWL(0 0 {tclk0 + 4 * tclk} 0 {tclk0 + 4 * tclk + 10n} 0.5 {tclk0 + 8 * tclk} 0.5
+ {tclk0 + 8 * tclk + 10n} 1.0 {tclk0 + 12 * tclk} 1.0 {tclk0 + 12 * tclk + 10n} 1.5)
.save v(xdut.xcore.vgate) v(vmon) v(xdut.ph1) v(xdut.ph1e)
.tran 10n {tclk0 + 16 * tclk}
.control
run
wrdata boot.txt v(xdut.xcore.vgate) v(vmon) v(xdut.ph1) v(xdut.ph1e)
.endc
