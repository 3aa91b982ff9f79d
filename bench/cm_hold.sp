REBAR cm_hold: gain stage with an ideal common-mode hold of the composite loads (study, not the product)
.include ../circuit/rebar_channel.spice

.param i2_over_id=0.1873 hold_on=1 w_m2=6 i2_tc=0

* gain stage wired as in rebar_gain.spice, with the tail current read by Vtail
.subckt rebar_gain vdd vss inp inn gp gn vbp vbpc vbn vbnc
Xcore vdd vss inp inn tailc foldn foldp gn gp lsn lsp rebar_gain_core
Xgbias vdd vss tail foldn foldp gn gp lsn lsp vbp vbpc vbn vbnc rebar_gain_bias
Vtail tail tailc 0
Cw_tail tail vss 40f
Cw_foldn foldn vss 30f
Cw_foldp foldp vss 30f
Cw_lsn lsn vss 20f
Cw_lsp lsp vss 20f

* replica of M2 at the wanted share of the tail current
XM2r lsref lsref vdd vdd sky130_fd_pr__pfet_01v8_lvt W={w_m2} L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Bref lsref vss i = {i2_over_id} * i(Vtail) / 2 * (1 - {i2_tc}*(temper - 27))

* ideal hold: integrator on the common-mode error of M2's gates, equal injectors into both folds
Berr err vss v = {hold_on} * ((v(lsn) + v(lsp))/2 - v(lsref))
Gint vss ctl err vss 20u
Cint ctl vss 1p
Rint ctl vss 1e12
Binjn foldn vss i = 40u*tanh(v(ctl)/4)
Binjp foldp vss i = 40u*tanh(v(ctl)/4)
.ends rebar_gain

Vsup vsupply 0 {vdd}
Rsup vsupply vdd 1
Iref 0 iref 10u
Rref iref 0 100meg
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
let inj_ua = 1e6*40u*tanh(v(xchan.xgain.ctl)/4)
let m1_margin = abs(@m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2_margin = -@m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[vds] + @m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let i2_ua = 1e6*abs(@m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[id])
let vgn = v(xchan.gn)
echo "m1_margin = $&m1_margin"
echo "m2_margin = $&m2_margin"
echo "i2_ua = $&i2_ua"
echo "vgn = $&vgn"
let gmi_md = @m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[id])
let gmi_m2 = @m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[id])
let a1a2 = abs(@m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[id])
let gid = abs(@m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[gm]/(@m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[gm]*a1a2))
let r_db = 20*log10(gmi_md/gmi_m2)
let ideal_db = 20*log10(gid)
echo "r_db = $&r_db"
let gds_m1 = 1e6*@m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_m2 = 1e6*@m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_m2 = 1e6*@m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds_m4 = 1e6*@m.xchan.xgain.xcore.xm4n.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_m5 = 1e6*@m.xchan.xgain.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_mcn = 1e6*@m.xchan.xgain.xgbias.xmcn.msky130_fd_pr__nfet_01v8[gds]
let gm_mcn = 1e6*@m.xchan.xgain.xgbias.xmcn.msky130_fd_pr__nfet_01v8[gm]
let gds_md = 1e6*@m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds_ms = 1e6*@m.xchan.xgain.xgbias.xmsn.msky130_fd_pr__nfet_01v8[gds]
let gm_ml = 1e6*@m.xchan.xgain.xgbias.xmln.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_mk = 1e6*@m.xchan.xgain.xgbias.xmkn.msky130_fd_pr__nfet_01v8[gds]
echo "cond m1gds=$&gds_m1 m2gm=$&gm_m2 m2gds=$&gds_m2 m4gds=$&gds_m4 m5gm=$&gm_m5 mcgds=$&gds_mcn mcgm=$&gm_mcn mdgds=$&gds_md msgds=$&gds_ms mlgm=$&gm_ml mkgds=$&gds_mk"
echo "ideal_db = $&ideal_db"
let id_ua = 1e6*i(v.xchan.xgain.vtail)/2
echo "inj_ua = $&inj_ua"
echo "id_ua = $&id_ua"
ac lin 1 1k 1k
let g = real((v(outp)-v(outn))/(v(bolo_act)-v(bolo_blind)))
let gain_db = 20*log10(g)
let gs = real((v(xchan.gp)-v(xchan.gn))/(v(bolo_act)-v(bolo_blind)))
let loss_db = 20*log10(gs/op1.gid)
let fol_db = 20*log10(g/gs)
echo "loss_db = $&loss_db"
echo "fol_db = $&fol_db"
echo "gain_db = $&gain_db"
.endc
.end
