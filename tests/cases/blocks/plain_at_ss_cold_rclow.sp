* a block deck without mismatch, with clockgen's edge times as bootstrap_tb takes them (test input for tests/test_blocks.py)
* ss_cold_rclow: ss devices, res/cap low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include KITDIR/continuous/parameters_fet_ss.spice
.include KITDIR/continuous/parameters_res_low.spice
.include KITDIR/continuous/parameters_cap_low.spice
.include KITDIR/continuous/models_global.spice
.include KITDIR/continuous/models_fet.spice
.include KITDIR/continuous/models_bjt.spice
.include KITDIR/continuous/models_diodes.spice
.include KITDIR/continuous/models_resistors.spice
.include KITDIR/continuous/models_capacitors.spice
.include KITDIR/corners/ss.spice
.include KITDIR/corners/ss/specialized_cells.spice
.include KITDIR/rescap/res_low__cap_low.spice
.include KITDIR/rescap/res_low__cap_low__lin.spice
.param vdd=1.62
.temp -20
.param tp1f = 8.1
.param tp2r=19.5
.include BASE/cells/bootstrap.spice
.end
