.param MC_MM_SWITCH=0
.param vdd=1.71
