REBAR load_sweep: DC transfer of the composite load on gn, with a cubic fit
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

* A current into gn stands for a change of the input device's drain current, so v(gn)
* against it is the load's own transfer, with the follower still attached.
Iinj 0 xchan.gn dc 0

.control
set num_threads=1
dc Iinj -20u 20u 0.05u
let vg = v(xchan.gn)
meas dc vsmall_p find vg at=0.5u
meas dc vsmall_n find vg at=-0.5u
let rload = (vsmall_p - vsmall_n)/1u

* current amplitude for 100 mV at gn (400 mVpp differential), fitted at half and full amplitude
let amp = 0.1/rload
let half = amp/2
let neg_amp = -amp
let neg_half = -half
meas dc v_a find vg at=amp
meas dc v_h find vg at=half
meas dc v_na find vg at=neg_amp
meas dc v_nh find vg at=neg_half
let d1 = v_h - v_nh
let d2 = v_a - v_na
let hd3 = (d2 - 2*d1)/(8*d1 - d2)
let load_kohm = rload/1k
let load_amp_ua = amp*1e6
let load_hd3_db = 20*log10(abs(hd3))
echo "load_kohm = $&load_kohm"
echo "load_amp_ua = $&load_amp_ua"
echo "load_hd3_db = $&load_hd3_db"
.endc
.end
