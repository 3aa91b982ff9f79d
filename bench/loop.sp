REBAR loop: follower phase margin by Tian's probe between out and sense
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

* follower on outp: run 1 injects voltage, run 2 current
alter @v.xchan.vtianp[acmag]=1
ac dec 40 10 1g
alter @v.xchan.vtianp[acmag]=0
alter @i.xchan.itianp[acmag]=1
ac dec 40 10 1g
alter @i.xchan.itianp[acmag]=0

* follower on outn
alter @v.xchan.vtiann[acmag]=1
ac dec 40 10 1g
alter @v.xchan.vtiann[acmag]=0
alter @i.xchan.itiann[acmag]=1
ac dec 40 10 1g

* Tian's formula, i(vtian) flows from out to sense
let v1 = ac1.v(xchan.sensep)
let i1 = ac1.i(v.xchan.vtianp)
let v2 = ac2.v(xchan.sensep)
let i2 = ac2.i(v.xchan.vtianp)
let tloop_p = -1/(1 + 1/(2*(i2*v1 - v2*i1) + v1 + i2))
let v3 = ac3.v(xchan.sensen)
let i3 = ac3.i(v.xchan.vtiann)
let v4 = ac4.v(xchan.sensen)
let i4 = ac4.i(v.xchan.vtiann)
let tloop_n = -1/(1 + 1/(2*(i4*v3 - v4*i3) + v3 + i4))

setplot ac4
let tmag_p = db(tloop_p)
let tph_p = 180/pi*cph(tloop_p)
let tmag_n = db(tloop_n)
let tph_n = 180/pi*cph(tloop_n)
meas ac ugf_p when tmag_p=0 fall=1
meas ac ph_p find tph_p at=ugf_p
meas ac ugf_n when tmag_n=0 fall=1
meas ac ph_n find tph_n at=ugf_n
meas ac t1k_p find tmag_p at=1k
let pm_p = 180 + ph_p
let pm_n = 180 + ph_n
let pm_deg = pm_p
if pm_n < pm_p
  let pm_deg = pm_n
end
let ugf_mhz = ugf_p/1e6
echo "pm_p_deg = $&pm_p"
echo "pm_n_deg = $&pm_n"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_1k_db = $&t1k_p"
.endc
.end
