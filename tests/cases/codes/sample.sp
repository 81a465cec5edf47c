* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.param vdd=1.8
.param MC_MM_SWITCH=1
.end
