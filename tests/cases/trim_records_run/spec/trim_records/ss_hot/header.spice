* ss_hot
.param MC_MM_SWITCH=0
.option seed=1 
.temp 27
