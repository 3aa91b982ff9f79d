REBAR ac: differential gain and bandwidth from the bolometer sources
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice

* supply and reference
Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg

* bolometers, 10 kohm, stimulus at their ground end
Ract bolo_act sa 10k
Rblind bolo_blind sb 10k
Vsa sa 0 dc 0 ac 0.5
Vsb sb 0 dc 0 ac -0.5

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
op
ac dec 20 100 100meg
let gpin = (v(outp)-v(outn))/(v(bolo_act)-v(bolo_blind))
let gsrc = (v(outp)-v(outn))/(v(sa)-v(sb))
let gpin_db = db(gpin)
let gsrc_db = db(gsrc)
let gpin_re = real(gpin)
meas ac gain_mag find gpin_db at=1e3
meas ac gain_re find gpin_re at=1e3
meas ac src_db find gsrc_db at=1e3
let corner_db = src_db - 3
meas ac f3 when gsrc_db=corner_db fall=1
let gain_db = gain_mag * gain_re / abs(gain_re)
let f3db_mhz = f3/1e6
wrdata ac_curve.txt gsrc_db
echo "gain_db = $&gain_db"
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
