Ideal channel for the ac post: pin gain 20 with a 4 MHz pole, pins at half the sources with a 1 MHz pole
* (outp - outn)/(sa - sb) = 10/((1 + jf/1M)(1 + jf/4M)), -3 dB at 0.9456 MHz
* ac_inverted.raw holds the same channel with its output inverted
.param polarity = 1

Vsa sa 0 dc 0 ac 0.5
Vsb sb 0 dc 0 ac -0.5
Ract sa bolo_act 10k
Rlact bolo_act 0 10k
Cact bolo_act 0 31.831p
Rblind sb bolo_blind 10k
Rlblind bolo_blind 0 10k
Cblind bolo_blind 0 31.831p

Ep drivep 0 bolo_act bolo_blind {10*polarity}
En driven 0 bolo_act bolo_blind {-10*polarity}
Rp drivep outp 1k
Cp outp 0 39.789p
Rn driven outn 1k
Cn outn 0 39.789p

.control
set num_threads=1
ac dec 20 100 100meg
write ac.raw v(outp) v(outn) v(bolo_act) v(bolo_blind) v(sa) v(sb)
alterparam polarity = -1
reset
ac dec 20 100 100meg
write ac_inverted.raw v(outp) v(outn) v(bolo_act) v(bolo_blind) v(sa) v(sb)
.endc

.end
