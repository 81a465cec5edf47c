* run at slow_cold, 1.62 V, -40 C
.param MC_MM_SWITCH=0
.param vdd=1.62
.end
