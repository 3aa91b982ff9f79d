REBAR startup: settling after a 10 us supply ramp, reference present, late and missing
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

.param tref=0 iref_on=10u
Vsup vsupply 0 pwl(0 0 10u {vdd})
Rsup vsupply vdd 1
Iref 0 iref pwl(0 0 {tref} 0 {tref+1u} {iref_on})
Rref iref 0 100meg
Ract bolo_act 0 10k rebar_bolometer
Rblind bolo_blind 0 10k rebar_bolometer

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1

* reference present from the start
tran 0.05u 200u 0 0.2u
meas tran finalp avg v(outp) from=180u to=200u
meas tran finaln avg v(outn) from=180u to=200u
let errp = abs(v(outp) - finalp)
let errn = abs(v(outn) - finaln)
meas tran lastp when errp=1m cross=last
meas tran lastn when errn=1m cross=last
let last = lastp
if lastn > lastp
  let last = lastn
end
let settle_us = (last - 10u)*1e6
echo "settle_us = $&settle_us"

* reference arriving 30 us after the supply ramp has ended
alterparam tref=40u
reset
tran 0.05u 240u 0 0.2u
meas tran latep avg v(outp) from=220u to=240u
meas tran laten avg v(outn) from=220u to=240u
let lerrp = abs(v(outp) - latep)
let lerrn = abs(v(outn) - laten)
meas tran llastp when lerrp=1m cross=last
meas tran llastn when lerrn=1m cross=last
let llast = llastp
if llastn > llastp
  let llast = llastn
end
let settle_late_us = (llast - 41u)*1e6
let shiftp = abs(latep - tran1.finalp)
let shiftn = abs(laten - tran1.finaln)
let late_shift_mv = 1000*shiftp
if shiftn > shiftp
  let late_shift_mv = 1000*shiftn
end
echo "settle_late_us = $&settle_late_us"
echo "late_shift_mv = $&late_shift_mv"

* no reference: everything must stay off, and draw next to nothing
alterparam tref=1 iref_on=0
reset
tran 0.1u 60u 0 0.2u
let isup = -i(vsup)
meas tran idd_off avg isup from=50u to=60u
let idd_noref_ua = 1e6*idd_off
echo "idd_noref_ua = $&idd_noref_ua"
.endc
.end
