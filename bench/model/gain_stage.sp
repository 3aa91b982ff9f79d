REBAR model: gain stage alone, bolometer pins to gain-stage outputs
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuit/rebar_gain.spice
.include $ROOT/bench/bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg noisy=0

* noiseless bolometers, the blind one driven opposite to the active one
Ract bolo_act mact 10k rebar_bolometer noisy=0
Rblind bolo_blind sb 10k rebar_bolometer noisy=0
Vmact mact sa 0
Vsa sa 0 dc 0 ac 0.5 sin(0 0 10k)
Esb sb 0 sa 0 -1

Xbias vdd 0 iref vbp vbpc vbn vbnc ibolo ifolp ifoln rebar_bias
Xbolo vdd 0 ibolo bolo_act bolo_blind rebar_bolo_bias
Xgain vdd 0 bolo_act bolo_blind gp gn vbp vbpc vbn vbnc rebar_gain

* the followers' bias currents, sunk at ground in place of the followers
Vifolp ifolp 0 0
Vifoln ifoln 0 0

* wire loads of the channel; the followers' input capacitance is added in the model
Cw_act bolo_act 0 40f
Cw_blind bolo_blind 0 40f
Cw_gp gp 0 30f
Cw_gn gn 0 30f

* differential test current at the outputs, off but for the output impedance run
Igp 0 gp dc 0 ac 0
Ign gn 0 dc 0 ac 0

.control
set num_threads=1
op
let idd_ua = -1e6*i(vsup)
let ibolo_ua = 1e6*i(vmact)
let iref_v = v(iref)
let gp_v = v(gp)
let gn_v = v(gn)
echo "idd_ua = $&idd_ua"
echo "ibolo_ua = $&ibolo_ua"
echo "iref_v = $&iref_v"
echo "gp_v = $&gp_v"
echo "gn_v = $&gn_v"

* gain at 1 kHz and input capacitance at 100 kHz
ac lin 1 1k 1k
let gain_1k = real((v(gp)-v(gn))/(v(bolo_act)-v(bolo_blind)))
echo "gain_1k = $&gain_1k"
set gain = "$&gain_1k"
ac lin 1 100k 100k
let yin = -i(vmact)/v(bolo_act)
let cin_ff = 1e15*imag(yin)/(2*pi*100k)
echo "cin_ff = $&cin_ff"

* output impedance of one side, differential drive at the outputs
alter @vsa[acmag] = 0
alter @igp[acmag] = 1
alter @ign[acmag] = 1
ac lin 1 1k 1k
let rstage_ohm = real(v(gp))
echo "rstage_ohm = $&rstage_ohm"
ac lin 1 $PROBE_HZ $PROBE_HZ
let ystage_re = real(1/v(gp))
let ystage_im = imag(1/v(gp))
echo "ystage_re = $&ystage_re"
echo "ystage_im = $&ystage_im"
alter @igp[acmag] = 0
alter @ign[acmag] = 0
alter @vsa[acmag] = 0.5

* third-order term at 10 kHz, for 400 mVpp at the channel outputs through followers of
* gain 0.984; a DC sweep misses the part that comes with the load servo's delay
let amp = 0.5*0.2033/$gain
set amp = "$&amp"
alter @vsa[sin] = [ 0 $amp 10k ]
tran 0.5u 500u 0 0.5u
write gain_thd.raw v(gp) v(gn) v(bolo_act) v(bolo_blind)
alter @vsa[sin] = [ 0 0 10k ]

* input noise from 1 Hz, pin-to-pin gain on the same grid
ac dec 5 1 10meg
let gain_pins = abs((v(gp)-v(gn))/(v(bolo_act)-v(bolo_blind)))
wrdata gain_noise_pins.txt gain_pins
noise v(gp,gn) Vsa dec 5 1 10meg 1
* the spectra are the plot before the integrated one
setplot previous
set wr_vecnames
set wr_singlescale
wrdata gain_noise.txt all
.endc
.end
