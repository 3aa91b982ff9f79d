REBAR boost: loop gain of the folding cascodes' boosters by Tian's probe at the booster gates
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

.control
set num_threads=1
op

* booster on foldn: run 1 injects voltage, run 2 current
alter @v.xchan.xgain.vtianbn[acmag]=1
ac dec 40 1k 1g
alter @v.xchan.xgain.vtianbn[acmag]=0
alter @i.xchan.xgain.itianbn[acmag]=1
ac dec 40 1k 1g
alter @i.xchan.xgain.itianbn[acmag]=0

* booster on foldp
alter @v.xchan.xgain.vtianbp[acmag]=1
ac dec 40 1k 1g
alter @v.xchan.xgain.vtianbp[acmag]=0
alter @i.xchan.xgain.itianbp[acmag]=1
ac dec 40 1k 1g

* Tian's formula, i(vtian) flows from the folding node to the booster gate
let v1 = ac1.v(xchan.xgain.bgn)
let i1 = ac1.i(v.xchan.xgain.vtianbn)
let v2 = ac2.v(xchan.xgain.bgn)
let i2 = ac2.i(v.xchan.xgain.vtianbn)
let tloop_n = -1/(1 + 1/(2*(i2*v1 - v2*i1) + v1 + i2))
let v3 = ac3.v(xchan.xgain.bgp)
let i3 = ac3.i(v.xchan.xgain.vtianbp)
let v4 = ac4.v(xchan.xgain.bgp)
let i4 = ac4.i(v.xchan.xgain.vtianbp)
let tloop_p = -1/(1 + 1/(2*(i4*v3 - v4*i3) + v3 + i4))

setplot ac4
let tmag_n = db(tloop_n)
let tph_n = 180/pi*cph(tloop_n)
let tmag_p = db(tloop_p)
let tph_p = 180/pi*cph(tloop_p)
meas ac ugf_n when tmag_n=0 fall=1
meas ac ph_n find tph_n at=ugf_n
meas ac ugf_p when tmag_p=0 fall=1
meas ac ph_p find tph_p at=ugf_p
meas ac t1k_n find tmag_n at=1k
let pm_n = 180 + ph_n
let pm_p = 180 + ph_p
let booster_pm_deg = pm_n
if pm_p < pm_n
  let booster_pm_deg = pm_p
end
let booster_ugf_mhz = ugf_n/1e6
echo "booster_pm_n_deg = $&pm_n"
echo "booster_pm_p_deg = $&pm_p"
echo "booster_pm_deg = $&booster_pm_deg"
echo "booster_ugf_mhz = $&booster_ugf_mhz"
echo "booster_gain_1k_db = $&t1k_n"
.endc
.end
