* run at ss, 1.62 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.param vdd=1.62
.end
