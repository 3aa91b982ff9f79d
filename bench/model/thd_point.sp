REBAR linearity: THD at one amplitude and 10 kHz
.include ../../circuit/rebar_gain.spice
.include ../../circuit/rebar_channel.spice
.include ../bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg

Ract bolo_act sa 10k rebar_bolometer
Rblind bolo_blind sb 10k rebar_bolometer
Vsa sa 0 dc 0 sin(0 $AMPLITUDE 10k)
Vsb sb 0 dc 0 sin(0 -$AMPLITUDE 10k)

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
tran 0.5u 500u 0 0.5u
write thd.raw v(outp) v(outn)
.endc
.end
