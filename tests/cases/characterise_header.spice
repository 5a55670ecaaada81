* header of a characterisation test
.param vdd=3.3
