* soa: the voltages across every bootstrap device over whole cycles, edges included, VMON = 1.5 V
* (the project's own rows; design-review finding DR5). The post script (moire.waves soa) reads the
* devices from cells/bootstrap.spice and holds |Vgs|, |Vgd|, |Vds| to each device's rating (1.98 V
* for a 1.8 V device, 5.5 V for a g5v0d10v5) always, |Vgb| while the channel is off, and the
* junctions to the kit's 5.5 V diode rating, and prints the worst device and its margin.
* The bootstrap's inner nets are probed by the names of the drawn core's extraction (Xboot's cb_top
* is xboot_cb_top in the flat netlist that LVS names after the schematic); VGATE and VBOT are
* nets of the core itself.
.include fixture.spice
VVMON vmon_s 0 DC 1.5
.save v(vdd) v(vss) v(vmon) v(xdut.xcore.vbot) v(xdut.xcore.vgate) v(xdut.xcore.xboot_cb_top)
+ v(xdut.xcore.xboot_cb_bot) v(xdut.xcore.xboot_g4) v(xdut.xcore.xboot_n5) v(xdut.ph1) v(xdut.xcore.xboot_clksb)
+ v(xdut.xcore.xboot_g5) v(xdut.xcore.xboot_g5b)
.tran 0.2n {tclk0 + 6 * tclk}
.control
run
wrdata soa.txt v(vdd) v(vss) v(vmon) v(xdut.xcore.vbot) v(xdut.xcore.vgate) v(xdut.xcore.xboot_cb_top) v(xdut.xcore.xboot_cb_bot) v(xdut.xcore.xboot_g4) v(xdut.xcore.xboot_n5) v(xdut.ph1) v(xdut.xcore.xboot_clksb) v(xdut.xcore.xboot_g5) v(xdut.xcore.xboot_g5b)
.endc
