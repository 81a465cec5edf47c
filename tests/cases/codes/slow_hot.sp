* run at ss, 1.98 V, 85 C, res high, cap high
.param MC_MM_SWITCH=0
.end
