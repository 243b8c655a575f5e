* header with two temperatures
.temp -20
.TEMP 70
.param vdd=3
