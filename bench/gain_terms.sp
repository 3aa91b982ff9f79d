REBAR gain_terms: each term of the gain, from the operating point and a 1 kHz AC point
.include ../circuit/rebar_gain.spice
.include ../circuit/rebar_channel.spice
.include bolometer.inc

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg
Ract bolo_act sa 10k rebar_bolometer
Rblind bolo_blind sb 10k rebar_bolometer
Vsa sa 0 dc 0 ac 0.5
Vsb sb 0 dc 0 ac -0.5

Xchan vdd 0 iref bolo_act bolo_blind outp outn rebar_channel
Cloadp outp 0 2p
Cloadn outn 0 2p

.control
set num_threads=1
op

* input device and composite sense device, side n
let id_md = abs(@m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[id])
let gm_md = @m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_m2 = abs(@m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[id])
let gm_m2 = @m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_m1 = abs(@m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[id])
let id_il = @m.xchan.xgain.xgbias.xmcn.msky130_fd_pr__nfet_01v8_lvt[id]
let inj_ua = @m.xchan.xgain.xgbias.xmjn.msky130_fd_pr__nfet_01v8[id]*1e6
let irep_ua = @m.xchan.xgain.xgbias.xmrs.msky130_fd_pr__nfet_01v8[id]*1e6
let m1_margin_mv = 1000*(abs(@m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vgn = v(xchan.gn)
let servo_err_mv = 1000*(v(xchan.xgain.xgbias.cm) - v(xchan.xgain.lsr))
echo "inj_ua = $&inj_ua"
echo "irep_ua = $&irep_ua"
echo "m1_margin_mv = $&m1_margin_mv"
echo "vgn = $&vgn"
echo "servo_err_mv = $&servo_err_mv"
let gmi_md = gm_md/id_md
let gmi_m2 = gm_m2/id_m2
let r = gmi_md/gmi_m2
let id_over_i2 = id_md/id_m2
let a1a2 = id_m1/id_m2
let g_ideal = gm_md/(gm_m2*a1a2)
let id_ua = 1e6*id_md
let i2_ua = 1e6*id_m2
let il_ua = 1e6*id_il
let r_db = 20*log10(r)
let ratio_db = 20*log10(id_over_i2)
let ideal_db = 20*log10(g_ideal)
echo "gmi_md = $&gmi_md"
echo "gmi_m2 = $&gmi_m2"
echo "r = $&r"
echo "id_ua = $&id_ua"
echo "i2_ua = $&i2_ua"
echo "il_ua = $&il_ua"
echo "a1a2 = $&a1a2"
echo "r_db = $&r_db"
echo "ratio_db = $&ratio_db"
echo "ideal_db = $&ideal_db"

ac lin 1 1k 1k
let g_stage = real((v(xchan.gp)-v(xchan.gn))/(v(bolo_act)-v(bolo_blind)))
let g_fol = real((v(outp)-v(outn))/(v(xchan.gp)-v(xchan.gn)))
let g_chan = real((v(outp)-v(outn))/(v(bolo_act)-v(bolo_blind)))
let loss_db = 20*log10(g_stage/op1.g_ideal)
let fol_db = 20*log10(g_fol)
let gain_db = 20*log10(g_chan)
echo "loss_db = $&loss_db"
echo "fol_db = $&fol_db"
echo "gain_db = $&gain_db"
.endc
.end
