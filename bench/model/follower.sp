REBAR model: one follower alone, driving 2 pF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/bench/bolometer.inc

.param vin_dc = $VIN_DC

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg noisy=0

* bias generator in its channel state, the other follower's current sunk at ground
Xbias vdd 0 iref vbp vbpc vbn vbnc ibolo ifol ifoln rebar_bias
Xbolo vdd 0 ibolo bolo_act bolo_blind rebar_bolo_bias
Ract bolo_act 0 10k rebar_bolometer noisy=0
Rblind bolo_blind 0 10k rebar_bolometer noisy=0
Vifoln ifoln 0 0

* follower on its own supply branch, its loop closed by a wire
* The input is driven stiff on purpose. The model puts the input admittance found here on the
* gain stage's output impedance, which is how the two blocks load each other in the channel.
Vfsup vdd vfol 0
Xfol vfol 0 in out sense ifol rebar_follower
Vsense out sense 0
Vin in 0 dc {vin_dc} ac 1
Cw_out out 0 20f
Cload out 0 2p

* test current at the output, off but for the output impedance run
Iout 0 out dc 0 ac 0

.control
set num_threads=1
op
let out_v = v(out)
let idd_ua = 1e6*i(vfsup)
echo "out_v = $&out_v"
echo "idd_ua = $&idd_ua"

* gain at 1 kHz, input capacitance at 100 kHz
ac lin 1 1k 1k
let follow_1k = real(v(out)/v(in))
echo "follow_1k = $&follow_1k"
ac lin 1 100k 100k
let cin_ff = 1e15*imag(-i(vin)/v(in))/(2*pi*100k)
echo "cin_ff = $&cin_ff"

* input admittance and lag at the reactance probe. The input's real part turns negative as
* the output falls behind, and the stage's peak depends on it.
ac lin 1 $PROBE_HZ $PROBE_HZ
let yin_re = real(-i(vin)/v(in))
let follow_im = imag(v(out)/v(in))
echo "yin_re = $&yin_re"
echo "follow_im = $&follow_im"

* bandwidth into the load
ac dec 50 1k 1g
let mag = abs(v(out)/v(in))/abs(v(out)[0]/v(in)[0])
meas ac f3db_hz when mag = 0.7071 fall=1
echo "f3db_hz = $&f3db_hz"

* output resistance
alter @vin[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 1k 1k
let rout_ohm = real(v(out))
echo "rout_ohm = $&rout_ohm"
alter @iout[acmag] = 0
alter @vin[acmag] = 1

* DC transfer over the output swing
dc Vin $VIN_LOW $VIN_HIGH 5m
wrdata follower_dc.txt v(in) v(out)

* output noise from 1 Hz, each device's share
noise v(out) Vin dec 5 1 10meg 1
* the spectra are the plot before the integrated one
setplot previous
set wr_vecnames
set wr_singlescale
wrdata follower_noise.txt all
.endc
.end
