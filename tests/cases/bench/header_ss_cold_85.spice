.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=3 reltol=1e-4 method=gear trtol=3 klu bypass=1
.temp 85
.param vdd=1.62
