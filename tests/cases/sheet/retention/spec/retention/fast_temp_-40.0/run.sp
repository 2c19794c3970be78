* run at ff, 1.32 V, -40 C, res bcs, cap bcs, hbt bcs
.option seed=1 
.temp -40.0
.param vdd=1.32
.param vret=0.85
.param proc=2
