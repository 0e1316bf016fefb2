* a block deck as the benches write them (test input for tests/test_blocks.py)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.param vdd=1.8
.temp 27
.param vcm=0.6
.include ../../cells/strongarm.spice
.include "/abs/cells/other.spice"
VDD vdd 0 {vdd}
.control
print x
.endc
.end
