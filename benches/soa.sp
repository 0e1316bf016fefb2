* soa: the voltages across every bootstrap device over whole cycles, edges included, VMON = 1.5 V
* (the project's own row; design-review finding DR5). The post script (moire.waves soa) holds
* |Vgs|, |Vgd|, |Vds| to 1.98 V always, |Vgb| while the channel is off, and the junctions to the
* kit's 5.5 V diode rating, and prints the worst device and its margin.
.include fixture.spice
VVMON vmon_s 0 DC 1.5
.save v(vdd) v(vss) v(vmon) v(xdut.xcore.vbot) v(xdut.xcore.xboot.vgate) v(xdut.xcore.xboot.cb_top)
+ v(xdut.xcore.xboot.cb_bot) v(xdut.xcore.xboot.g4) v(xdut.xcore.xboot.n5) v(xdut.ph1) v(xdut.xcore.xboot.clksb)
+ v(xdut.xcore.xboot.g5) v(xdut.xcore.xboot.g5b)
.tran 0.2n {tclk0 + 6 * tclk}
.control
run
wrdata soa.txt v(vdd) v(vss) v(vmon) v(xdut.xcore.vbot) v(xdut.xcore.xboot.vgate) v(xdut.xcore.xboot.cb_top) v(xdut.xcore.xboot.cb_bot) v(xdut.xcore.xboot.g4) v(xdut.xcore.xboot.n5) v(xdut.ph1) v(xdut.xcore.xboot.clksb) v(xdut.xcore.xboot.g5) v(xdut.xcore.xboot.g5b)
.endc
