REBAR offset: input-referred offset of one mismatch sample, from a transient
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
ac lin 1 1k 1k
let g = real((v(outp)-v(outn))/(v(bolo_act)-v(bolo_blind)))
let gain = g

* settled output difference after 20 us
tran 0.1u 20u
let vdiff = v(outp)-v(outn)
meas tran vout_diff avg vdiff from=15u to=20u
let vos_mv = 1000*vout_diff/ac1.gain
echo "vos_mv = $&vos_mv"

* bias sources' share: their current mismatch times the bolometer, seen at the pins
let vpins = v(bolo_act)-v(bolo_blind)
meas tran vpins_avg avg vpins from=15u to=20u
let sources_mv = 1000*vpins_avg
let amplifier_mv = vos_mv - sources_mv
echo "sources_mv = $&sources_mv"
echo "amplifier_mv = $&amplifier_mv"
.endc
.end
