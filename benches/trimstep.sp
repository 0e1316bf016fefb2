* trimstep: which code a FLAG belongs to when TRIM changes (review case: "no timing is defined from
* a TRIM change to its FLAG"). doc/design.md states the contract: a tester that sets TRIM at CLK's
* rising edge n reads the new code's FLAG at rising edge n+1. VMON is held at 1.20 V with
* HYST_EN = 0 (as in the trim search). Code 0 (trip about 1.09 V) reads FLAG = 0, code 63 (about
* 1.31 V) reads FLAG = 1. The tester's inputs change at rising edges through the fixture's 100 Ohm
* drivers:
*   edges 0..3 code 0; at edge 4 code 63; at edge 6 code 0 again; FLAG is read 10 ns before edges
*   4, 5, 6 and 7 (the tester's sampling point). follows = 1 when FLAG before edge 5 is 1 (code 63's)
*   and before edge 7 is 0 (code 0's), and FLAG before edges 4 and 6 is the previous code's.
.include fixture.spice
.param trim_code=0 hyst_en=0
.csparam vddv={vdd}
VVMON vmon_s 0 DC 1.2
.save v(flag)
.tran 10n {tclk0 + 7 * tclk + 10n}
.control
stop when time > 4.25u
run
alter vtrim5 dc = $&vddv
alter vtrim4 dc = $&vddv
alter vtrim3 dc = $&vddv
alter vtrim2 dc = $&vddv
alter vtrim1 dc = $&vddv
alter vtrim0 dc = $&vddv
delete all
stop when time > 6.25u
resume
alter vtrim5 dc = 0
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
delete all
resume
meas tran f4 find v(flag) at=4.24u
meas tran f5 find v(flag) at=5.24u
meas tran f6 find v(flag) at=6.24u
meas tran f7 find v(flag) at=7.24u
let hi = vddv / 2
let follows = (f4 lt hi) and (f5 gt hi) and (f6 gt hi) and (f7 lt hi)
echo "flag_edge4_v = $&f4"
echo "flag_edge5_v = $&f5"
echo "flag_edge6_v = $&f6"
echo "flag_edge7_v = $&f7"
echo "follows = $&follows"
.endc
