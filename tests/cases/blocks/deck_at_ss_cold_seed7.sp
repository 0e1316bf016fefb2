* a block deck as the benches write them (test input for tests/test_blocks.py)
.lib KITLIB ss_mm
.option seed=7
.param vdd=1.62
.temp -20
.param vcm=0.6
.include BASE/cells/strongarm.spice
.include "/abs/cells/other.spice"
VDD vdd 0 {vdd}
.control
print x
.endc
.end
