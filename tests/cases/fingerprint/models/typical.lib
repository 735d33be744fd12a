* typical parameters
.param vth_shift = 0
