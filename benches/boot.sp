* Bootstrap drive in the monitor
.include fixture.spice

* VMON at 0, 0.5, 1.0 and 1.5 V, four cycles each
VVMON vmon_s 0 PWL(0 0 {tclk0 + 4 * tclk} 0 {tclk0 + 4 * tclk + 10n} 0.5 {tclk0 + 8 * tclk} 0.5
+ {tclk0 + 8 * tclk + 10n} 1.0 {tclk0 + 12 * tclk} 1.0 {tclk0 + 12 * tclk + 10n} 1.5)
.save v(xdut.xcore.vgate) v(vmon) v(xdut.ph1) v(xdut.ph1e)
.tran 10n {tclk0 + 16 * tclk}
.control
run
wrdata boot.txt v(xdut.xcore.vgate) v(vmon) v(xdut.ph1) v(xdut.ph1e)
.endc
