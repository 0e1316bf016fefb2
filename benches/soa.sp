* Bootstrap SOA over whole cycles
.include fixture.spice
VVMON vmon_s 0 DC 1.5

* Save the bootstrap's nets
* The rows run on the drawn core's flat extraction, which LVS names after the schematic, so the
* inner nets are probed as xboot_cb_top and so on. VGATE and VBOT are nets of the core itself.
.save v(vdd) v(vss) v(vmon) v(xdut.xcore.vbot) v(xdut.xcore.vgate) v(xdut.xcore.xboot_cb_top)
+ v(xdut.xcore.xboot_cb_bot) v(xdut.xcore.xboot_g4) v(xdut.xcore.xboot_n5) v(xdut.ph1) v(xdut.xcore.xboot_clksb)
+ v(xdut.xcore.xboot_g5) v(xdut.xcore.xboot_g5b)
.tran 0.2n {tclk0 + 6 * tclk}
.control
run
wrdata soa.txt v(vdd) v(vss) v(vmon) v(xdut.xcore.vbot) v(xdut.xcore.vgate) v(xdut.xcore.xboot_cb_top) v(xdut.xcore.xboot_cb_bot) v(xdut.xcore.xboot_g4) v(xdut.xcore.xboot_n5) v(xdut.ph1) v(xdut.xcore.xboot_clksb) v(xdut.xcore.xboot_g5) v(xdut.xcore.xboot_g5b)
.endc
