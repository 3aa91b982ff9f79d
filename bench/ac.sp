REBAR ac: differential gain and bandwidth from the bolometer sources
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

* supply and reference
Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg

* bolometers, stimulus at their ground end
Ract bolo_act sa 10k rebar_bolometer
Rblind bolo_blind sb 10k rebar_bolometer
Vsa sa 0 dc 0 ac 0.5
Vsb sb 0 dc 0 ac -0.5

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

* stress only: extra current out of both folding nodes, zero in the sign-off runs
.param sink_extra=0
Iextran xchan.xgain.foldn 0 {sink_extra}
Iextrap xchan.xgain.foldp 0 {sink_extra}

* gain_db and f3db_mhz are printed by rebar_measure.ac_post from ac.raw
.control
set num_threads=1

* the load servo's injector currents, printed for every mismatch sample
op
let injector_n_ua = 1e6*@m.xchan.xgain.xgbias.xmjn.msky130_fd_pr__nfet_01v8[id]
let injector_p_ua = 1e6*@m.xchan.xgain.xgbias.xmjp.msky130_fd_pr__nfet_01v8[id]
let input_cm_mv = 500*(v(bolo_act)+v(bolo_blind))
echo "injector_n_ua = $&injector_n_ua"
echo "injector_p_ua = $&injector_p_ua"
echo "input_cm_mv = $&input_cm_mv"

save v(outp) v(outn) v(bolo_act) v(bolo_blind) v(sa) v(sb)
ac dec 20 100 100meg
write ac.raw v(outp) v(outn) v(bolo_act) v(bolo_blind) v(sa) v(sb)

* curve for the datasheet plot
let gsrc_db = db((v(outp)-v(outn))/(v(sa)-v(sb)))
wrdata ac_curve.txt gsrc_db
.endc
.end
