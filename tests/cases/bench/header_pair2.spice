.temp -20
.param vdd=1.62
.param noise_pair=2
