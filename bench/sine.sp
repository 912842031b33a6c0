DIPSHA sine bench
* 64-sample coherent sine of 31 cycles at 60 MS/s through the whole circuit

.include include/sine.sp

* largest device voltage in the bootstrapped switches, after the run
.include ../build/stress_sine.sp
.end
