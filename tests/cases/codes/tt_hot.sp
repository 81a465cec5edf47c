* run at tt, 1.8 V, 85 C
.end
