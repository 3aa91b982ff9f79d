Ideal channel for the step post: a -4 mV step at 20 us through 1.02 times 26 dB
* step_err_pct is 2.0. step_inverted.raw holds the same channel inverted (202 %), and
* step_short.raw stops at 40 us, before the settled window.
.param polarity = 1
.param half_gain = 10.175838

Vact bolo_act 0 pwl(0 0.2 20u 0.2 21u 0.196)
Vblind bolo_blind 0 0.2

Vcm cm 0 0.9
Ep drivep cm bolo_act bolo_blind {half_gain*polarity}
En driven cm bolo_act bolo_blind {-half_gain*polarity}
Rp drivep outp 1k
Cp outp 0 1n
Rn driven outn 1k
Cn outn 0 1n

.control
set num_threads=1
tran 0.05u 60u
write step.raw v(bolo_act) v(bolo_blind) v(outp) v(outn)
alterparam polarity = -1
reset
tran 0.05u 60u
write step_inverted.raw v(bolo_act) v(bolo_blind) v(outp) v(outn)
tran 0.05u 40u
write step_short.raw v(bolo_act) v(bolo_blind) v(outp) v(outn)
.endc

.end
