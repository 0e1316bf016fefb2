.param MC_MM_SWITCH=0
.include /pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 reltol=1e-4 method=gear trtol=3 klu bypass=1
.temp 27
.param vdd=1.8
.param trim_code=0.0
