REBAR step: -2 % step of the active bolometer (1 K) at 20 us
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg

* The active bolometer is stepped in resistance, so the input step also carries the bias current.
* Bstep adds -2 % of the bolometer's own voltage in series, which is a -2 % step of its value at
* the bench temperature.
Vedge edge 0 pwl(0 0 20u 0 21u 1)
Ract bolo_act xact 10k rebar_bolometer
Bstep xact 0 v = -0.02*v(edge)*v(bolo_act,xact)
Rblind bolo_blind 0 10k rebar_bolometer

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

* step_err_pct is printed by rebar_measure.step_post from step.raw
.control
set num_threads=1
save v(bolo_act) v(bolo_blind) v(outp) v(outn)
tran 0.05u 60u
write step.raw v(bolo_act) v(bolo_blind) v(outp) v(outn)

let vin = v(bolo_act)-v(bolo_blind)
let vout = v(outp)-v(outn)
meas tran vin_before avg vin from=14u to=19u
meas tran vin_after avg vin from=50u to=59u
meas tran vout_before avg vout from=14u to=19u
meas tran vout_after avg vout from=50u to=59u
wrdata step_wave.txt vin vout
let din = vin_after - vin_before
let dout = vout_after - vout_before
let input_step_mv = 1000*din
let output_step_mv = 1000*dout
echo "input_step_mv = $&input_step_mv"
echo "output_step_mv = $&output_step_mv"
.endc
.end
