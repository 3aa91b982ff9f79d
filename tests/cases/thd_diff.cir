Differential 10 kHz sine with HD2 at -40 dB and HD3 at -50 dB
* outp - outn = 0.2 sin(wt) + 2e-3 sin(2wt) + 632.5e-6 sin(3wt), 0.4 Vpp
.param w = 62831.853071795864
Bp outp 0 V = 0.9 + 0.1 * sin(w * time) + 1e-3 * sin(2 * w * time) + 316.23e-6 * sin(3 * w * time)
Bn outn 0 V = 0.9 - 0.1 * sin(w * time) - 1e-3 * sin(2 * w * time) - 316.23e-6 * sin(3 * w * time)

.control
set num_threads=1
tran 1u 600u
write thd.raw v(outp) v(outn)
.endc

.end
