REBAR noise: input-referred noise at 1 kHz and 100 kHz, bolometer resistors noiseless
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg noisy=0

* noiseless bolometers, so the figure is the channel's own
Ract bolo_act sa 10k rebar_bolometer noisy=0
Rblind bolo_blind sb 10k rebar_bolometer noisy=0
Vsa sa 0 dc 0 ac 0.5
Vsb sb 0 dc 0 ac -0.5

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
op

* pin-to-pin gain at the two frequencies (plots ac1 and ac2)
ac lin 1 1k 1k
let g = abs((v(outp)-v(outn))/(v(bolo_act)-v(bolo_blind)))
ac lin 1 100k 100k
let g = abs((v(outp)-v(outn))/(v(bolo_act)-v(bolo_blind)))

* total output noise and each device's share, referred to the pins with the gains above
noise v(outp,outn) Vsa lin 1 1k 1k 1
print all > noise_1k.txt
let vn_1k = 1e9*onoise_spectrum/ac1.g
echo "vn_1k = $&vn_1k"
noise v(outp,outn) Vsa lin 1 100k 100k 1
print all > noise_100k.txt
let vn_100k = 1e9*onoise_spectrum/ac2.g
echo "vn_100k = $&vn_100k"
let gain_1k = ac1.g
let gain_100k = ac2.g
echo "gain_1k = $&gain_1k"
echo "gain_100k = $&gain_100k"
.endc
.end
