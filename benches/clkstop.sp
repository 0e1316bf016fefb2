* clkstop: X - Y and the bootstrap's drive while CLK stands still
.include fixture.spice
.param tclk=40u

* one stretched cycle
* CLK high for 20 us holds X and Y floating after redistribution, CLK low for 20 us holds the
* track phase with CB alone driving MS's gate.
VVMON vmon_s 0 DC 1.2
.save v(clk) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.vgate) v(vmon) v(xdut.ph1) v(xdut.ph2)
.tran 20n {tclk0 + tclk + 1u}
.control
run
wrdata clkstop.txt v(clk) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.vgate) v(vmon) v(xdut.ph1) v(xdut.ph2)
.endc
