* mismatch parameters
.param vth_sigma = 0.004
