REBAR thd: 10 kHz sine sized for 400 mVpp differential output
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg

* sine at the sources through the 10 kohm bolometers, sized in the control block
Ract bolo_act sa 10k rebar_bolometer
Rblind bolo_blind sb 10k rebar_bolometer
Vsa sa 0 dc 0 ac 0.5 sin(0 5m 10k)
Vsb sb 0 dc 0 ac -0.5 sin(0 -5m 10k)

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

* stress only: extra current out of both folding nodes, zero in the sign-off runs
.param sink_extra=0
Iextran xchan.xgain.foldn 0 {sink_extra}
Iextrap xchan.xgain.foldp 0 {sink_extra}

* thd_db is printed by rebar_measure.thd_post from thd.raw
.control
set num_threads=1
save v(outp) v(outn) v(sa) v(sb)

* first size from the small-signal gain at 10 kHz
ac lin 1 10k 10k
let amp = real(0.1*abs(v(sa)-v(sb))/abs(v(outp)-v(outn)))
set amp = "$&amp"

* The gain compresses by about 1 % at 400 mVpp, so we size again from the
* fundamental of the first transient and keep the second. The size is held in
* a variable because vectors do not outlive their plot.
repeat 2
  alter @vsa[sin] = [ 0 $amp 10k ]
  alter @vsb[sin] = [ 0 -$amp 10k ]
  tran 0.5u 500u 0 0.5u
  let vout = v(outp)-v(outn)
  let vsin = vout*sin(2*pi*1e4*time)
  let vcos = vout*cos(2*pi*1e4*time)
  meas tran sin_area integ vsin from=100u to=500u
  meas tran cos_area integ vcos from=100u to=500u
  let fund_vpp = 4*sqrt(sin_area^2 + cos_area^2)/400u
  let src_vpp_mv = 4000*$amp
  let amp = $amp*0.4/fund_vpp
  set amp = "$&amp"
end

write thd.raw v(outp) v(outn)
echo "src_vpp_mv = $&src_vpp_mv"
.endc
.end
