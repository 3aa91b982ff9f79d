* bench bolometer, 10 kohm at 27 C and -2 %/K after the die
* ngspice's tce is exponential, R0 1.01^(tce dT), so -2.01 gives exp(-0.02 dT) within 0.01 %.
* A linear tc1 = -0.02 would turn negative before 85 C.
.model rebar_bolometer r (tce=-2.01 tnom=27)
