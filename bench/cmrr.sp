REBAR cmrr: differential gain over common-mode gain at 1 kHz and 100 kHz, from the bolometer sources
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

Vsup vsupply 0 {vdd}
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

* differential drive at 1 kHz and 100 kHz (ac1, ac2), then both sources in phase (ac3, ac4)
ac lin 1 1k 1k
ac lin 1 100k 100k
alter @vsb[acmag]=0.5
ac lin 1 1k 1k
ac lin 1 100k 100k

let adm_1k = abs((ac1.v(outp) - ac1.v(outn))/(ac1.v(bolo_act) - ac1.v(bolo_blind)))
let acm_1k = abs((ac3.v(outp) - ac3.v(outn))/((ac3.v(bolo_act) + ac3.v(bolo_blind))/2))
let adm_100k = abs((ac2.v(outp) - ac2.v(outn))/(ac2.v(bolo_act) - ac2.v(bolo_blind)))
let acm_100k = abs((ac4.v(outp) - ac4.v(outn))/((ac4.v(bolo_act) + ac4.v(bolo_blind))/2))
let cmrr_1k_db = db(adm_1k/acm_1k)
let cmrr_100k_db = db(adm_100k/acm_100k)
echo "cmrr_1k_db = $&cmrr_1k_db"
echo "cmrr_100k_db = $&cmrr_100k_db"

* the outputs' own common mode for a common-mode input
let ocm_gain_db = db(abs((ac3.v(outp) + ac3.v(outn))/(ac3.v(bolo_act) + ac3.v(bolo_blind))))
echo "ocm_gain_db = $&ocm_gain_db"
.endc
.end
