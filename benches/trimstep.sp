* TRIM step bench
.include fixture.spice
.param trim_code=0 hyst_en=0
.csparam vddv={vdd}
VVMON vmon_s 0 DC 1.2
.save v(flag)
.tran 10n {tclk0 + 7 * tclk + 10n}
.control
* run code 0 to edge 4
stop when time > 4.25u
run

* set code 63 after edge 4
alter vtrim5 dc = $&vddv
alter vtrim4 dc = $&vddv
alter vtrim3 dc = $&vddv
alter vtrim2 dc = $&vddv
alter vtrim1 dc = $&vddv
alter vtrim0 dc = $&vddv
delete all
stop when time > 6.25u
resume

* set code 0 after edge 6
alter vtrim5 dc = 0
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
delete all
resume

* read FLAG 10 ns before edges 4 to 7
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
