REBAR linearity: DC transfer, the bolometer sources swept in opposition
.include ../../circuit/rebar_gain.spice
.include ../../circuit/rebar_channel.spice
.include ../bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg

Ract bolo_act sa 10k rebar_bolometer
Rblind bolo_blind sb 10k rebar_bolometer
Vsa sa 0 dc 0
Esb sb 0 sa 0 -1

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
dc Vsa -$SPAN $SPAN $STEP
let vd = v(bolo_act)-v(bolo_blind)
let vout = v(outp)-v(outn)
wrdata linearity_dc.txt vd vout
.endc
.end
