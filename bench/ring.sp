REBAR ring: overshoot of the composite loads for a small current step at the gain-stage outputs
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg
Ract bolo_act 0 10k rebar_bolometer
Rblind bolo_blind 0 10k rebar_bolometer

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

* 0.5 uA differential step with 10 ns edges, about 7 mV at each output
* The step goes straight into gn and out of gp, so the input pole does not filter it.
Istepn 0 xchan.gn pulse(0 0.5u 2u 10n 10n 10u 20u)
Istepp xchan.gp 0 pulse(0 0.5u 2u 10n 10n 10u 20u)

* 0.5 uA common-mode step into both outputs, for the load servo, which must take it up in the
* injectors. Their source voltage (40 kohm) shows the servo's closed-loop step.
.param cm_step=0
Icmn 0 xchan.gn pulse(0 {cm_step} 2u 10n 10n 40u 80u)
Icmp 0 xchan.gp pulse(0 {cm_step} 2u 10n 10n 40u 80u)

.control
set num_threads=1
save v(xchan.gn) v(xchan.gp)
tran 1n 6u 0 1n
let vd = v(xchan.gn) - v(xchan.gp)
meas tran v_before avg vd from=1.5u to=1.99u
meas tran v_after avg vd from=5.5u to=6u
meas tran v_high max vd from=2u to=6u
meas tran v_low min vd from=2u to=6u
let ring_step_mv = 1e3*(v_after - v_before)
if ring_step_mv > 0
  let ring_overshoot_pct = 100*(v_high - v_after)/(v_after - v_before)
else
  let ring_overshoot_pct = 100*(v_low - v_after)/(v_after - v_before)
end
echo "ring_step_mv = $&ring_step_mv"
echo "ring_overshoot_pct = $&ring_overshoot_pct"

* common-mode step, differential step off
alter @istepn[pulse] = [ 0 0 2u 10n 10n 10u 20u ]
alter @istepp[pulse] = [ 0 0 2u 10n 10n 10u 20u ]
alterparam cm_step=0.5u
reset
save v(xchan.xgain.xgbias.sjn)
tran 2n 30u 0 2n
let vj = v(xchan.xgain.xgbias.sjn)
meas tran j_before avg vj from=1.5u to=1.99u
meas tran j_after avg vj from=26u to=30u
meas tran j_high max vj from=2u to=30u
let servo_step_mv = 1e3*(j_after - j_before)
let servo_overshoot_pct = 100*(j_high - j_after)/(j_after - j_before)
echo "servo_step_mv = $&servo_step_mv"
echo "servo_overshoot_pct = $&servo_overshoot_pct"
.endc
.end
