* signoff header of the typical corner, without models
.temp 25
.param vdd=1.2
