* slow sample header
.include /models/corner.spice
.option seed=1
.temp -20
.param vdd=3
.param vlogic=1.6
