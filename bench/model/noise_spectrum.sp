REBAR noise spectrum: input-referred noise of the channel, bolometer resistors noiseless
.include ../../circuit/rebar_gain.spice
.include ../../circuit/rebar_channel.spice
.include ../bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg noisy=0

Ract bolo_act sa 10k rebar_bolometer noisy=0
Rblind bolo_blind sb 10k rebar_bolometer noisy=0
Vsa sa 0 dc 0 ac 0.5
Vsb sb 0 dc 0 ac -0.5

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
ac dec $POINTS $START 10meg
let gain_pins = abs((v(outp)-v(outn))/(v(bolo_act)-v(bolo_blind)))
wrdata spectrum_gain.txt gain_pins
noise v(outp,outn) Vsa dec $POINTS $START 10meg 1
* the spectra are the plot before the integrated one
setplot previous
set wr_vecnames
set wr_singlescale
wrdata spectrum_noise.txt all
.endc
.end
