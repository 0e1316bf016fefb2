* Bootstrap drive on the core alone
.include core_fixture.spice
.param trim_code=32 hys=0

* VMON at 0, 0.5, 1.0 and 1.5 V, four cycles each
VVMON vmon_s 0 PWL(0 0 {tclk0 + 4 * tclk} 0 {tclk0 + 4 * tclk + 10n} 0.5 {tclk0 + 8 * tclk} 0.5
+ {tclk0 + 8 * tclk + 10n} 1.0 {tclk0 + 12 * tclk} 1.0 {tclk0 + 12 * tclk + 10n} 1.5)

* Probe VGATE at the core's level
* xdut.vgate is one name on the schematic and on the extraction, matched or not. Inside Xboot the
* net would be xdut.xboot.vgate on the schematic and xdut.xboot_vgate on the extraction.
.save v(xdut.vgate) v(vmon) v(ph1) v(ph1e)
.tran 10n {tclk0 + 16 * tclk}
.control
run
wrdata boot.txt v(xdut.vgate) v(vmon) v(ph1) v(ph1e)
.endc
