.option seed=1 reltol=1e-4
.temp twenty-seven
.param vdd=1.8
