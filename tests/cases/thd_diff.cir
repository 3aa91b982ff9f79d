Differential 10 kHz sine with HD2 at -40 dB and HD3 at -50 dB
* outp - outn = scale * (0.2 sin(wt) + 2e-3 sin(2wt) + 632.5e-6 sin(3wt)), 0.4 Vpp at scale 1
* The same sine is also written with outp and outn exchanged (thd_swapped.raw) and
* scaled to either side of the 0.5 % tolerance on 400 mVpp (thd_0994.raw is scale 0.994).
.param w = 62831.853071795864
.param scale = 1
Bp outp 0 V = 0.9 + scale * (0.1 * sin(w * time) + 1e-3 * sin(2 * w * time) + 316.23e-6 * sin(3 * w * time))
Bn outn 0 V = 0.9 - scale * (0.1 * sin(w * time) + 1e-3 * sin(2 * w * time) + 316.23e-6 * sin(3 * w * time))

.control
set num_threads=1
tran 1u 600u
write thd.raw v(outp) v(outn)

alterparam scale = -1
reset
tran 1u 600u
write thd_swapped.raw v(outp) v(outn)

alterparam scale = 0.994
reset
tran 1u 600u
write thd_0994.raw v(outp) v(outn)

alterparam scale = 0.996
reset
tran 1u 600u
write thd_0996.raw v(outp) v(outn)

alterparam scale = 1.004
reset
tran 1u 600u
write thd_1004.raw v(outp) v(outn)

alterparam scale = 1.006
reset
tran 1u 600u
write thd_1006.raw v(outp) v(outn)
.endc

.end
