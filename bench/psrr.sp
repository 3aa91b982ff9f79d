REBAR psrr: supply rejection, differential and at each output, at 1 kHz and 100 kHz
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

Vsup vsupply 0 dc {vdd} ac 0
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg
Ract bolo_act sa 10k rebar_bolometer
Rblind bolo_blind sb 10k rebar_bolometer
Vsa sa 0 dc 0 ac 0.5
Vsb sb 0 dc 0 ac -0.5

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
op

* signal at 1 kHz and 100 kHz (ac1, ac2), then the supply alone (ac3, ac4)
ac lin 1 1k 1k
ac lin 1 100k 100k
alter @vsa[acmag]=0
alter @vsb[acmag]=0
alter @vsup[acmag]=1
ac lin 1 1k 1k
ac lin 1 100k 100k

* Each figure is the signal's gain to an output over the supply's gain to the same output. A
* single output carries half the differential gain.
let adm_1k = abs((ac1.v(outp) - ac1.v(outn))/(ac1.v(bolo_act) - ac1.v(bolo_blind)))
let adm_100k = abs((ac2.v(outp) - ac2.v(outn))/(ac2.v(bolo_act) - ac2.v(bolo_blind)))
let psrr_diff_1k_db = db(adm_1k/abs(ac3.v(outp) - ac3.v(outn)))
let psrr_diff_100k_db = db(adm_100k/abs(ac4.v(outp) - ac4.v(outn)))
let psrr_outp_1k_db = db(adm_1k/2/abs(ac3.v(outp)))
let psrr_outp_100k_db = db(adm_100k/2/abs(ac4.v(outp)))
let psrr_outn_1k_db = db(adm_1k/2/abs(ac3.v(outn)))
let psrr_outn_100k_db = db(adm_100k/2/abs(ac4.v(outn)))
echo "psrr_diff_1k_db = $&psrr_diff_1k_db"
echo "psrr_diff_100k_db = $&psrr_diff_100k_db"
echo "psrr_outp_1k_db = $&psrr_outp_1k_db"
echo "psrr_outp_100k_db = $&psrr_outp_100k_db"
echo "psrr_outn_1k_db = $&psrr_outn_1k_db"
echo "psrr_outn_100k_db = $&psrr_outn_100k_db"
.endc
.end
