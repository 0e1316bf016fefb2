* firstflag: FLAG at the first decisions after a start from the operating point
.include fixture.spice
.param vmon_level=0

* a transient from the operating point
* No uic: the run starts where ngspice's operating point leaves every latch and phase, as a chip
* whose supply was up before its clock started.
VVMON vmon_s 0 DC {vmon_level}
.save v(clk) v(flag)
.tran 10n {tclk0 + 4.75 * tclk}
.control
run
wrdata firstflag.txt v(clk) v(flag)
.endc
