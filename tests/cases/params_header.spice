* ss_hot sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=3 num_threads=1
.temp 105
.param vdd=1.62
