.option seed=1 reltol=1e-4
.temp 27
.param trim_code=32
