REBAR idle: supply current without the bolometer bias, each block's share, bolometer currents
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg
Ract bolo_act mact 10k rebar_bolometer
Rblind bolo_blind mblind 10k rebar_bolometer
Vmact mact 0 0
Vmblind mblind 0 0

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

* second copy, wired from the leaves with one supply per block
* It only splits the current. The figure idd_ua comes from Xchan, and the sum of this copy is
* printed beside it so that a wiring difference between the two shows.
Vsup2 vsupply2 0 {vdd}
Vdbias vsupply2 vd_bias 0
Vdbolo vsupply2 vd_bolo 0
Vdgain vsupply2 vd_gain 0
Vdfolp vsupply2 vd_folp 0
Vdfoln vsupply2 vd_foln 0
Iref2 0 iref2 10u
Rref2 iref2 0 100meg
Ract2 act2 mact2 10k rebar_bolometer
Rblind2 blind2 mblind2 10k rebar_bolometer
Vmact2 mact2 0 0
Vmblind2 mblind2 0 0
Xbias2 vd_bias 0 iref2 vbp2 vbpc2 vbn2 vbnc2 ibolo2 ifolp2 ifoln2 rebar_bias
Xbolo2 vd_bolo 0 ibolo2 act2 blind2 rebar_bolo_bias
Xgain2 vd_gain 0 act2 blind2 gp2 gn2 vbp2 vbpc2 vbn2 vbnc2 rebar_gain
Xfolp2 vd_folp 0 gp2 outp2 outp2 ifolp2 rebar_follower
Xfoln2 vd_foln 0 gn2 outn2 outn2 ifoln2 rebar_follower
Cloadp2 outp2 0 2p
Cloadn2 outn2 0 2p

.control
set num_threads=1
tran 0.1u 40u

* channel
let isup = -i(vsup)
let iact = i(vmact)
let iblind = i(vmblind)
meas tran isup_avg avg isup from=30u to=40u
meas tran iact_avg avg iact from=30u to=40u
meas tran iblind_avg avg iblind from=30u to=40u
let idd_ua = 1e6*(isup_avg - iact_avg - iblind_avg)
let i_act_ua = 1e6*iact_avg
let i_blind_ua = 1e6*iblind_avg
let ocm = (v(outp) + v(outn))/2
meas tran ocm_avg avg ocm from=30u to=40u
let ocm_v = ocm_avg

* blocks of the second copy
let ibias = i(vdbias)
let ibolo = i(vdbolo) - i(vmact2) - i(vmblind2)
let igain = i(vdgain)
let ifolp = i(vdfolp)
let ifoln = i(vdfoln)
meas tran bias_avg avg ibias from=30u to=40u
meas tran bolo_avg avg ibolo from=30u to=40u
meas tran gain_avg avg igain from=30u to=40u
meas tran folp_avg avg ifolp from=30u to=40u
meas tran foln_avg avg ifoln from=30u to=40u
let bias_ua = 1e6*bias_avg
let bolo_replica_ua = 1e6*bolo_avg
let gain_ua = 1e6*gain_avg
let follower_p_ua = 1e6*folp_avg
let follower_n_ua = 1e6*foln_avg
let blocks_sum_ua = bias_ua + bolo_replica_ua + gain_ua + follower_p_ua + follower_n_ua

echo "idd_ua = $&idd_ua"
echo "i_act_ua = $&i_act_ua"
echo "i_blind_ua = $&i_blind_ua"
echo "ocm_v = $&ocm_v"
echo "bias_ua = $&bias_ua"
echo "bolo_replica_ua = $&bolo_replica_ua"
echo "gain_ua = $&gain_ua"
echo "follower_p_ua = $&follower_p_ua"
echo "follower_n_ua = $&follower_n_ua"
echo "blocks_sum_ua = $&blocks_sum_ua"
.endc
.end
