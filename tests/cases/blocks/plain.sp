* a block deck without mismatch, with clockgen's edge times as bootstrap_tb takes them (test input for tests/test_blocks.py)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param tp1f = {vdd < 1.7 ? 8.30 : 5.20}
.param tp2r=12.46
.include ../../cells/bootstrap.spice
.end
