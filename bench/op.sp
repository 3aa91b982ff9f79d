REBAR op: operating point of every MOS in the channel (typed out by scripts/gen_op_bench.py)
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

* rebar_bias as xbias
let bias_mnc_vgs = @m.xchan.xbias.xmnc.msky130_fd_pr__nfet_01v8[vgs]
let bias_mnc_vds = @m.xchan.xbias.xmnc.msky130_fd_pr__nfet_01v8[vds]
let bias_mnc_vdsat = @m.xchan.xbias.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mnc_vth = @m.xchan.xbias.xmnc.msky130_fd_pr__nfet_01v8[vth]
let bias_mnc_id = @m.xchan.xbias.xmnc.msky130_fd_pr__nfet_01v8[id]
let bias_mnc_gm = @m.xchan.xbias.xmnc.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mnc $&bias_mnc_vgs $&bias_mnc_vds $&bias_mnc_vdsat $&bias_mnc_vth $&bias_mnc_id $&bias_mnc_gm"
let bias_mn_vgs = @m.xchan.xbias.xmn.msky130_fd_pr__nfet_01v8[vgs]
let bias_mn_vds = @m.xchan.xbias.xmn.msky130_fd_pr__nfet_01v8[vds]
let bias_mn_vdsat = @m.xchan.xbias.xmn.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mn_vth = @m.xchan.xbias.xmn.msky130_fd_pr__nfet_01v8[vth]
let bias_mn_id = @m.xchan.xbias.xmn.msky130_fd_pr__nfet_01v8[id]
let bias_mn_gm = @m.xchan.xbias.xmn.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mn $&bias_mn_vgs $&bias_mn_vds $&bias_mn_vdsat $&bias_mn_vth $&bias_mn_id $&bias_mn_gm"
let bias_mn2_vgs = @m.xchan.xbias.xmn2.msky130_fd_pr__nfet_01v8[vgs]
let bias_mn2_vds = @m.xchan.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds]
let bias_mn2_vdsat = @m.xchan.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mn2_vth = @m.xchan.xbias.xmn2.msky130_fd_pr__nfet_01v8[vth]
let bias_mn2_id = @m.xchan.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let bias_mn2_gm = @m.xchan.xbias.xmn2.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mn2 $&bias_mn2_vgs $&bias_mn2_vds $&bias_mn2_vdsat $&bias_mn2_vth $&bias_mn2_id $&bias_mn2_gm"
let bias_mnc2_vgs = @m.xchan.xbias.xmnc2.msky130_fd_pr__nfet_01v8[vgs]
let bias_mnc2_vds = @m.xchan.xbias.xmnc2.msky130_fd_pr__nfet_01v8[vds]
let bias_mnc2_vdsat = @m.xchan.xbias.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mnc2_vth = @m.xchan.xbias.xmnc2.msky130_fd_pr__nfet_01v8[vth]
let bias_mnc2_id = @m.xchan.xbias.xmnc2.msky130_fd_pr__nfet_01v8[id]
let bias_mnc2_gm = @m.xchan.xbias.xmnc2.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mnc2 $&bias_mnc2_vgs $&bias_mnc2_vds $&bias_mnc2_vdsat $&bias_mnc2_vth $&bias_mnc2_id $&bias_mnc2_gm"
let bias_mp_vgs = @m.xchan.xbias.xmp.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mp_vds = @m.xchan.xbias.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mp_vdsat = @m.xchan.xbias.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mp_vth = @m.xchan.xbias.xmp.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mp_id = @m.xchan.xbias.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mp_gm = @m.xchan.xbias.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mp $&bias_mp_vgs $&bias_mp_vds $&bias_mp_vdsat $&bias_mp_vth $&bias_mp_id $&bias_mp_gm"
let bias_mpc_vgs = @m.xchan.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mpc_vds = @m.xchan.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mpc_vdsat = @m.xchan.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mpc_vth = @m.xchan.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mpc_id = @m.xchan.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mpc_gm = @m.xchan.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mpc $&bias_mpc_vgs $&bias_mpc_vds $&bias_mpc_vdsat $&bias_mpc_vth $&bias_mpc_id $&bias_mpc_gm"
let bias_mpb_vgs = @m.xchan.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mpb_vds = @m.xchan.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mpb_vdsat = @m.xchan.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mpb_vth = @m.xchan.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mpb_id = @m.xchan.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mpb_gm = @m.xchan.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mpb $&bias_mpb_vgs $&bias_mpb_vds $&bias_mpb_vdsat $&bias_mpb_vth $&bias_mpb_id $&bias_mpb_gm"
let bias_mn3_vgs = @m.xchan.xbias.xmn3.msky130_fd_pr__nfet_01v8[vgs]
let bias_mn3_vds = @m.xchan.xbias.xmn3.msky130_fd_pr__nfet_01v8[vds]
let bias_mn3_vdsat = @m.xchan.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mn3_vth = @m.xchan.xbias.xmn3.msky130_fd_pr__nfet_01v8[vth]
let bias_mn3_id = @m.xchan.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
let bias_mn3_gm = @m.xchan.xbias.xmn3.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mn3 $&bias_mn3_vgs $&bias_mn3_vds $&bias_mn3_vdsat $&bias_mn3_vth $&bias_mn3_id $&bias_mn3_gm"
let bias_mfs_vgs = @m.xchan.xbias.xmfs.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mfs_vds = @m.xchan.xbias.xmfs.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mfs_vdsat = @m.xchan.xbias.xmfs.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mfs_vth = @m.xchan.xbias.xmfs.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mfs_id = @m.xchan.xbias.xmfs.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mfs_gm = @m.xchan.xbias.xmfs.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mfs $&bias_mfs_vgs $&bias_mfs_vds $&bias_mfs_vdsat $&bias_mfs_vth $&bias_mfs_id $&bias_mfs_gm"
let bias_mfd_vgs = @m.xchan.xbias.xmfd.msky130_fd_pr__nfet_01v8[vgs]
let bias_mfd_vds = @m.xchan.xbias.xmfd.msky130_fd_pr__nfet_01v8[vds]
let bias_mfd_vdsat = @m.xchan.xbias.xmfd.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mfd_vth = @m.xchan.xbias.xmfd.msky130_fd_pr__nfet_01v8[vth]
let bias_mfd_id = @m.xchan.xbias.xmfd.msky130_fd_pr__nfet_01v8[id]
let bias_mfd_gm = @m.xchan.xbias.xmfd.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mfd $&bias_mfd_vgs $&bias_mfd_vds $&bias_mfd_vdsat $&bias_mfd_vth $&bias_mfd_id $&bias_mfd_gm"
let bias_mf1_vgs = @m.xchan.xbias.xmf1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mf1_vds = @m.xchan.xbias.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mf1_vdsat = @m.xchan.xbias.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mf1_vth = @m.xchan.xbias.xmf1.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mf1_id = @m.xchan.xbias.xmf1.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mf1_gm = @m.xchan.xbias.xmf1.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mf1 $&bias_mf1_vgs $&bias_mf1_vds $&bias_mf1_vdsat $&bias_mf1_vth $&bias_mf1_id $&bias_mf1_gm"
let bias_mfc1_vgs = @m.xchan.xbias.xmfc1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mfc1_vds = @m.xchan.xbias.xmfc1.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mfc1_vdsat = @m.xchan.xbias.xmfc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mfc1_vth = @m.xchan.xbias.xmfc1.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mfc1_id = @m.xchan.xbias.xmfc1.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mfc1_gm = @m.xchan.xbias.xmfc1.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mfc1 $&bias_mfc1_vgs $&bias_mfc1_vds $&bias_mfc1_vdsat $&bias_mfc1_vth $&bias_mfc1_id $&bias_mfc1_gm"
let bias_mf2_vgs = @m.xchan.xbias.xmf2.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mf2_vds = @m.xchan.xbias.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mf2_vdsat = @m.xchan.xbias.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mf2_vth = @m.xchan.xbias.xmf2.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mf2_id = @m.xchan.xbias.xmf2.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mf2_gm = @m.xchan.xbias.xmf2.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mf2 $&bias_mf2_vgs $&bias_mf2_vds $&bias_mf2_vdsat $&bias_mf2_vth $&bias_mf2_id $&bias_mf2_gm"
let bias_mfc2_vgs = @m.xchan.xbias.xmfc2.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mfc2_vds = @m.xchan.xbias.xmfc2.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mfc2_vdsat = @m.xchan.xbias.xmfc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mfc2_vth = @m.xchan.xbias.xmfc2.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mfc2_id = @m.xchan.xbias.xmfc2.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mfc2_gm = @m.xchan.xbias.xmfc2.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mfc2 $&bias_mfc2_vgs $&bias_mfc2_vds $&bias_mfc2_vdsat $&bias_mfc2_vth $&bias_mfc2_id $&bias_mfc2_gm"
let bias_mno_vgs = @m.xchan.xbias.xmno.msky130_fd_pr__nfet_01v8[vgs]
let bias_mno_vds = @m.xchan.xbias.xmno.msky130_fd_pr__nfet_01v8[vds]
let bias_mno_vdsat = @m.xchan.xbias.xmno.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mno_vth = @m.xchan.xbias.xmno.msky130_fd_pr__nfet_01v8[vth]
let bias_mno_id = @m.xchan.xbias.xmno.msky130_fd_pr__nfet_01v8[id]
let bias_mno_gm = @m.xchan.xbias.xmno.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mno $&bias_mno_vgs $&bias_mno_vds $&bias_mno_vdsat $&bias_mno_vth $&bias_mno_id $&bias_mno_gm"
let bias_mnco_vgs = @m.xchan.xbias.xmnco.msky130_fd_pr__nfet_01v8[vgs]
let bias_mnco_vds = @m.xchan.xbias.xmnco.msky130_fd_pr__nfet_01v8[vds]
let bias_mnco_vdsat = @m.xchan.xbias.xmnco.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mnco_vth = @m.xchan.xbias.xmnco.msky130_fd_pr__nfet_01v8[vth]
let bias_mnco_id = @m.xchan.xbias.xmnco.msky130_fd_pr__nfet_01v8[id]
let bias_mnco_gm = @m.xchan.xbias.xmnco.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mnco $&bias_mnco_vgs $&bias_mnco_vds $&bias_mnco_vdsat $&bias_mnco_vth $&bias_mnco_id $&bias_mnco_gm"
let bias_mpd_vgs = @m.xchan.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mpd_vds = @m.xchan.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mpd_vdsat = @m.xchan.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mpd_vth = @m.xchan.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mpd_id = @m.xchan.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mpd_gm = @m.xchan.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mpd $&bias_mpd_vgs $&bias_mpd_vds $&bias_mpd_vdsat $&bias_mpd_vth $&bias_mpd_id $&bias_mpd_gm"
let bias_mo_vgs = @m.xchan.xbias.xmo.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mo_vds = @m.xchan.xbias.xmo.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mo_vdsat = @m.xchan.xbias.xmo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mo_vth = @m.xchan.xbias.xmo.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mo_id = @m.xchan.xbias.xmo.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mo_gm = @m.xchan.xbias.xmo.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mo $&bias_mo_vgs $&bias_mo_vds $&bias_mo_vdsat $&bias_mo_vth $&bias_mo_id $&bias_mo_gm"
let bias_mpdc_vgs = @m.xchan.xbias.xmpdc.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_mpdc_vds = @m.xchan.xbias.xmpdc.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_mpdc_vdsat = @m.xchan.xbias.xmpdc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_mpdc_vth = @m.xchan.xbias.xmpdc.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_mpdc_id = @m.xchan.xbias.xmpdc.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_mpdc_gm = @m.xchan.xbias.xmpdc.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_mpdc $&bias_mpdc_vgs $&bias_mpdc_vds $&bias_mpdc_vdsat $&bias_mpdc_vth $&bias_mpdc_id $&bias_mpdc_gm"
let bias_moc_vgs = @m.xchan.xbias.xmoc.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bias_moc_vds = @m.xchan.xbias.xmoc.msky130_fd_pr__pfet_01v8_lvt[vds]
let bias_moc_vdsat = @m.xchan.xbias.xmoc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bias_moc_vth = @m.xchan.xbias.xmoc.msky130_fd_pr__pfet_01v8_lvt[vth]
let bias_moc_id = @m.xchan.xbias.xmoc.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_moc_gm = @m.xchan.xbias.xmoc.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bias_moc $&bias_moc_vgs $&bias_moc_vds $&bias_moc_vdsat $&bias_moc_vth $&bias_moc_id $&bias_moc_gm"
let bias_mbdc_vgs = @m.xchan.xbias.xmbdc.msky130_fd_pr__nfet_01v8[vgs]
let bias_mbdc_vds = @m.xchan.xbias.xmbdc.msky130_fd_pr__nfet_01v8[vds]
let bias_mbdc_vdsat = @m.xchan.xbias.xmbdc.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mbdc_vth = @m.xchan.xbias.xmbdc.msky130_fd_pr__nfet_01v8[vth]
let bias_mbdc_id = @m.xchan.xbias.xmbdc.msky130_fd_pr__nfet_01v8[id]
let bias_mbdc_gm = @m.xchan.xbias.xmbdc.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mbdc $&bias_mbdc_vgs $&bias_mbdc_vds $&bias_mbdc_vdsat $&bias_mbdc_vth $&bias_mbdc_id $&bias_mbdc_gm"
let bias_mbc_vgs = @m.xchan.xbias.xmbc.msky130_fd_pr__nfet_01v8[vgs]
let bias_mbc_vds = @m.xchan.xbias.xmbc.msky130_fd_pr__nfet_01v8[vds]
let bias_mbc_vdsat = @m.xchan.xbias.xmbc.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mbc_vth = @m.xchan.xbias.xmbc.msky130_fd_pr__nfet_01v8[vth]
let bias_mbc_id = @m.xchan.xbias.xmbc.msky130_fd_pr__nfet_01v8[id]
let bias_mbc_gm = @m.xchan.xbias.xmbc.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mbc $&bias_mbc_vgs $&bias_mbc_vds $&bias_mbc_vdsat $&bias_mbc_vth $&bias_mbc_id $&bias_mbc_gm"
let bias_mbd_vgs = @m.xchan.xbias.xmbd.msky130_fd_pr__nfet_01v8[vgs]
let bias_mbd_vds = @m.xchan.xbias.xmbd.msky130_fd_pr__nfet_01v8[vds]
let bias_mbd_vdsat = @m.xchan.xbias.xmbd.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mbd_vth = @m.xchan.xbias.xmbd.msky130_fd_pr__nfet_01v8[vth]
let bias_mbd_id = @m.xchan.xbias.xmbd.msky130_fd_pr__nfet_01v8[id]
let bias_mbd_gm = @m.xchan.xbias.xmbd.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mbd $&bias_mbd_vgs $&bias_mbd_vds $&bias_mbd_vdsat $&bias_mbd_vth $&bias_mbd_id $&bias_mbd_gm"
let bias_mb_vgs = @m.xchan.xbias.xmb.msky130_fd_pr__nfet_01v8[vgs]
let bias_mb_vds = @m.xchan.xbias.xmb.msky130_fd_pr__nfet_01v8[vds]
let bias_mb_vdsat = @m.xchan.xbias.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let bias_mb_vth = @m.xchan.xbias.xmb.msky130_fd_pr__nfet_01v8[vth]
let bias_mb_id = @m.xchan.xbias.xmb.msky130_fd_pr__nfet_01v8[id]
let bias_mb_gm = @m.xchan.xbias.xmb.msky130_fd_pr__nfet_01v8[gm]
echo "op bias_mb $&bias_mb_vgs $&bias_mb_vds $&bias_mb_vdsat $&bias_mb_vth $&bias_mb_id $&bias_mb_gm"
* rebar_bolo_bias as xbolo
let bolo_m1_vgs = @m.xchan.xbolo.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bolo_m1_vds = @m.xchan.xbolo.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]
let bolo_m1_vdsat = @m.xchan.xbolo.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bolo_m1_vth = @m.xchan.xbolo.xm1.msky130_fd_pr__pfet_01v8_lvt[vth]
let bolo_m1_id = @m.xchan.xbolo.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let bolo_m1_gm = @m.xchan.xbolo.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bolo_m1 $&bolo_m1_vgs $&bolo_m1_vds $&bolo_m1_vdsat $&bolo_m1_vth $&bolo_m1_id $&bolo_m1_gm"
let bolo_m2_vgs = @m.xchan.xbolo.xm2.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bolo_m2_vds = @m.xchan.xbolo.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]
let bolo_m2_vdsat = @m.xchan.xbolo.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bolo_m2_vth = @m.xchan.xbolo.xm2.msky130_fd_pr__pfet_01v8_lvt[vth]
let bolo_m2_id = @m.xchan.xbolo.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let bolo_m2_gm = @m.xchan.xbolo.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bolo_m2 $&bolo_m2_vgs $&bolo_m2_vds $&bolo_m2_vdsat $&bolo_m2_vth $&bolo_m2_id $&bolo_m2_gm"
let bolo_m3_vgs = @m.xchan.xbolo.xm3.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bolo_m3_vds = @m.xchan.xbolo.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]
let bolo_m3_vdsat = @m.xchan.xbolo.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bolo_m3_vth = @m.xchan.xbolo.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
let bolo_m3_id = @m.xchan.xbolo.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let bolo_m3_gm = @m.xchan.xbolo.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bolo_m3 $&bolo_m3_vgs $&bolo_m3_vds $&bolo_m3_vdsat $&bolo_m3_vth $&bolo_m3_id $&bolo_m3_gm"
let bolo_m4_vgs = @m.xchan.xbolo.xm4.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bolo_m4_vds = @m.xchan.xbolo.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]
let bolo_m4_vdsat = @m.xchan.xbolo.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bolo_m4_vth = @m.xchan.xbolo.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
let bolo_m4_id = @m.xchan.xbolo.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
let bolo_m4_gm = @m.xchan.xbolo.xm4.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bolo_m4 $&bolo_m4_vgs $&bolo_m4_vds $&bolo_m4_vdsat $&bolo_m4_vth $&bolo_m4_id $&bolo_m4_gm"
let bolo_m5_vgs = @m.xchan.xbolo.xm5.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bolo_m5_vds = @m.xchan.xbolo.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]
let bolo_m5_vdsat = @m.xchan.xbolo.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bolo_m5_vth = @m.xchan.xbolo.xm5.msky130_fd_pr__pfet_01v8_lvt[vth]
let bolo_m5_id = @m.xchan.xbolo.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let bolo_m5_gm = @m.xchan.xbolo.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bolo_m5 $&bolo_m5_vgs $&bolo_m5_vds $&bolo_m5_vdsat $&bolo_m5_vth $&bolo_m5_id $&bolo_m5_gm"
let bolo_m6_vgs = @m.xchan.xbolo.xm6.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bolo_m6_vds = @m.xchan.xbolo.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]
let bolo_m6_vdsat = @m.xchan.xbolo.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bolo_m6_vth = @m.xchan.xbolo.xm6.msky130_fd_pr__pfet_01v8_lvt[vth]
let bolo_m6_id = @m.xchan.xbolo.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
let bolo_m6_gm = @m.xchan.xbolo.xm6.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op bolo_m6 $&bolo_m6_vgs $&bolo_m6_vds $&bolo_m6_vdsat $&bolo_m6_vth $&bolo_m6_id $&bolo_m6_gm"
* rebar_gain_core as xgain.xcore
let core_mdn_vgs = @m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[vgs]
let core_mdn_vds = @m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[vds]
let core_mdn_vdsat = @m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let core_mdn_vth = @m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[vth]
let core_mdn_id = @m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[id]
let core_mdn_gm = @m.xchan.xgain.xcore.xmdn.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op core_mdn $&core_mdn_vgs $&core_mdn_vds $&core_mdn_vdsat $&core_mdn_vth $&core_mdn_id $&core_mdn_gm"
let core_mdp_vgs = @m.xchan.xgain.xcore.xmdp.msky130_fd_pr__pfet_01v8_lvt[vgs]
let core_mdp_vds = @m.xchan.xgain.xcore.xmdp.msky130_fd_pr__pfet_01v8_lvt[vds]
let core_mdp_vdsat = @m.xchan.xgain.xcore.xmdp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let core_mdp_vth = @m.xchan.xgain.xcore.xmdp.msky130_fd_pr__pfet_01v8_lvt[vth]
let core_mdp_id = @m.xchan.xgain.xcore.xmdp.msky130_fd_pr__pfet_01v8_lvt[id]
let core_mdp_gm = @m.xchan.xgain.xcore.xmdp.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op core_mdp $&core_mdp_vgs $&core_mdp_vds $&core_mdp_vdsat $&core_mdp_vth $&core_mdp_id $&core_mdp_gm"
let core_m2n_vgs = @m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[vgs]
let core_m2n_vds = @m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[vds]
let core_m2n_vdsat = @m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let core_m2n_vth = @m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[vth]
let core_m2n_id = @m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[id]
let core_m2n_gm = @m.xchan.xgain.xcore.xm2n.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op core_m2n $&core_m2n_vgs $&core_m2n_vds $&core_m2n_vdsat $&core_m2n_vth $&core_m2n_id $&core_m2n_gm"
let core_m2r_vgs = @m.xchan.xgain.xcore.xm2r.msky130_fd_pr__pfet_01v8_lvt[vgs]
let core_m2r_vds = @m.xchan.xgain.xcore.xm2r.msky130_fd_pr__pfet_01v8_lvt[vds]
let core_m2r_vdsat = @m.xchan.xgain.xcore.xm2r.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let core_m2r_vth = @m.xchan.xgain.xcore.xm2r.msky130_fd_pr__pfet_01v8_lvt[vth]
let core_m2r_id = @m.xchan.xgain.xcore.xm2r.msky130_fd_pr__pfet_01v8_lvt[id]
let core_m2r_gm = @m.xchan.xgain.xcore.xm2r.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op core_m2r $&core_m2r_vgs $&core_m2r_vds $&core_m2r_vdsat $&core_m2r_vth $&core_m2r_id $&core_m2r_gm"
let core_m2p_vgs = @m.xchan.xgain.xcore.xm2p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let core_m2p_vds = @m.xchan.xgain.xcore.xm2p.msky130_fd_pr__pfet_01v8_lvt[vds]
let core_m2p_vdsat = @m.xchan.xgain.xcore.xm2p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let core_m2p_vth = @m.xchan.xgain.xcore.xm2p.msky130_fd_pr__pfet_01v8_lvt[vth]
let core_m2p_id = @m.xchan.xgain.xcore.xm2p.msky130_fd_pr__pfet_01v8_lvt[id]
let core_m2p_gm = @m.xchan.xgain.xcore.xm2p.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op core_m2p $&core_m2p_vgs $&core_m2p_vds $&core_m2p_vdsat $&core_m2p_vth $&core_m2p_id $&core_m2p_gm"
let core_m3n_vgs = @m.xchan.xgain.xcore.xm3n.msky130_fd_pr__nfet_01v8_lvt[vgs]
let core_m3n_vds = @m.xchan.xgain.xcore.xm3n.msky130_fd_pr__nfet_01v8_lvt[vds]
let core_m3n_vdsat = @m.xchan.xgain.xcore.xm3n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let core_m3n_vth = @m.xchan.xgain.xcore.xm3n.msky130_fd_pr__nfet_01v8_lvt[vth]
let core_m3n_id = @m.xchan.xgain.xcore.xm3n.msky130_fd_pr__nfet_01v8_lvt[id]
let core_m3n_gm = @m.xchan.xgain.xcore.xm3n.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "op core_m3n $&core_m3n_vgs $&core_m3n_vds $&core_m3n_vdsat $&core_m3n_vth $&core_m3n_id $&core_m3n_gm"
let core_m4n_vgs = @m.xchan.xgain.xcore.xm4n.msky130_fd_pr__nfet_01v8_lvt[vgs]
let core_m4n_vds = @m.xchan.xgain.xcore.xm4n.msky130_fd_pr__nfet_01v8_lvt[vds]
let core_m4n_vdsat = @m.xchan.xgain.xcore.xm4n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let core_m4n_vth = @m.xchan.xgain.xcore.xm4n.msky130_fd_pr__nfet_01v8_lvt[vth]
let core_m4n_id = @m.xchan.xgain.xcore.xm4n.msky130_fd_pr__nfet_01v8_lvt[id]
let core_m4n_gm = @m.xchan.xgain.xcore.xm4n.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "op core_m4n $&core_m4n_vgs $&core_m4n_vds $&core_m4n_vdsat $&core_m4n_vth $&core_m4n_id $&core_m4n_gm"
let core_m5n_vgs = @m.xchan.xgain.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[vgs]
let core_m5n_vds = @m.xchan.xgain.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[vds]
let core_m5n_vdsat = @m.xchan.xgain.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let core_m5n_vth = @m.xchan.xgain.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[vth]
let core_m5n_id = @m.xchan.xgain.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[id]
let core_m5n_gm = @m.xchan.xgain.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op core_m5n $&core_m5n_vgs $&core_m5n_vds $&core_m5n_vdsat $&core_m5n_vth $&core_m5n_id $&core_m5n_gm"
let core_m1n_vgs = @m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[vgs]
let core_m1n_vds = @m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds]
let core_m1n_vdsat = @m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let core_m1n_vth = @m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[vth]
let core_m1n_id = @m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[id]
let core_m1n_gm = @m.xchan.xgain.xcore.xm1n.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op core_m1n $&core_m1n_vgs $&core_m1n_vds $&core_m1n_vdsat $&core_m1n_vth $&core_m1n_id $&core_m1n_gm"
let core_m3p_vgs = @m.xchan.xgain.xcore.xm3p.msky130_fd_pr__nfet_01v8_lvt[vgs]
let core_m3p_vds = @m.xchan.xgain.xcore.xm3p.msky130_fd_pr__nfet_01v8_lvt[vds]
let core_m3p_vdsat = @m.xchan.xgain.xcore.xm3p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let core_m3p_vth = @m.xchan.xgain.xcore.xm3p.msky130_fd_pr__nfet_01v8_lvt[vth]
let core_m3p_id = @m.xchan.xgain.xcore.xm3p.msky130_fd_pr__nfet_01v8_lvt[id]
let core_m3p_gm = @m.xchan.xgain.xcore.xm3p.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "op core_m3p $&core_m3p_vgs $&core_m3p_vds $&core_m3p_vdsat $&core_m3p_vth $&core_m3p_id $&core_m3p_gm"
let core_m4p_vgs = @m.xchan.xgain.xcore.xm4p.msky130_fd_pr__nfet_01v8_lvt[vgs]
let core_m4p_vds = @m.xchan.xgain.xcore.xm4p.msky130_fd_pr__nfet_01v8_lvt[vds]
let core_m4p_vdsat = @m.xchan.xgain.xcore.xm4p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let core_m4p_vth = @m.xchan.xgain.xcore.xm4p.msky130_fd_pr__nfet_01v8_lvt[vth]
let core_m4p_id = @m.xchan.xgain.xcore.xm4p.msky130_fd_pr__nfet_01v8_lvt[id]
let core_m4p_gm = @m.xchan.xgain.xcore.xm4p.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "op core_m4p $&core_m4p_vgs $&core_m4p_vds $&core_m4p_vdsat $&core_m4p_vth $&core_m4p_id $&core_m4p_gm"
let core_m5p_vgs = @m.xchan.xgain.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let core_m5p_vds = @m.xchan.xgain.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[vds]
let core_m5p_vdsat = @m.xchan.xgain.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let core_m5p_vth = @m.xchan.xgain.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[vth]
let core_m5p_id = @m.xchan.xgain.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[id]
let core_m5p_gm = @m.xchan.xgain.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op core_m5p $&core_m5p_vgs $&core_m5p_vds $&core_m5p_vdsat $&core_m5p_vth $&core_m5p_id $&core_m5p_gm"
let core_m1p_vgs = @m.xchan.xgain.xcore.xm1p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let core_m1p_vds = @m.xchan.xgain.xcore.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds]
let core_m1p_vdsat = @m.xchan.xgain.xcore.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let core_m1p_vth = @m.xchan.xgain.xcore.xm1p.msky130_fd_pr__pfet_01v8_lvt[vth]
let core_m1p_id = @m.xchan.xgain.xcore.xm1p.msky130_fd_pr__pfet_01v8_lvt[id]
let core_m1p_gm = @m.xchan.xgain.xcore.xm1p.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op core_m1p $&core_m1p_vgs $&core_m1p_vds $&core_m1p_vdsat $&core_m1p_vth $&core_m1p_id $&core_m1p_gm"
* rebar_gain_bias as xgain.xgbias
let gbias_mnt_vgs = @m.xchan.xgain.xgbias.xmnt.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mnt_vds = @m.xchan.xgain.xgbias.xmnt.msky130_fd_pr__nfet_01v8[vds]
let gbias_mnt_vdsat = @m.xchan.xgain.xgbias.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mnt_vth = @m.xchan.xgain.xgbias.xmnt.msky130_fd_pr__nfet_01v8[vth]
let gbias_mnt_id = @m.xchan.xgain.xgbias.xmnt.msky130_fd_pr__nfet_01v8[id]
let gbias_mnt_gm = @m.xchan.xgain.xgbias.xmnt.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mnt $&gbias_mnt_vgs $&gbias_mnt_vds $&gbias_mnt_vdsat $&gbias_mnt_vth $&gbias_mnt_id $&gbias_mnt_gm"
let gbias_mntc_vgs = @m.xchan.xgain.xgbias.xmntc.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mntc_vds = @m.xchan.xgain.xgbias.xmntc.msky130_fd_pr__nfet_01v8[vds]
let gbias_mntc_vdsat = @m.xchan.xgain.xgbias.xmntc.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mntc_vth = @m.xchan.xgain.xgbias.xmntc.msky130_fd_pr__nfet_01v8[vth]
let gbias_mntc_id = @m.xchan.xgain.xgbias.xmntc.msky130_fd_pr__nfet_01v8[id]
let gbias_mntc_gm = @m.xchan.xgain.xgbias.xmntc.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mntc $&gbias_mntc_vgs $&gbias_mntc_vds $&gbias_mntc_vdsat $&gbias_mntc_vth $&gbias_mntc_id $&gbias_mntc_gm"
let gbias_mpt_vgs = @m.xchan.xgain.xgbias.xmpt.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mpt_vds = @m.xchan.xgain.xgbias.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mpt_vdsat = @m.xchan.xgain.xgbias.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mpt_vth = @m.xchan.xgain.xgbias.xmpt.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mpt_id = @m.xchan.xgain.xgbias.xmpt.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mpt_gm = @m.xchan.xgain.xgbias.xmpt.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mpt $&gbias_mpt_vgs $&gbias_mpt_vds $&gbias_mpt_vdsat $&gbias_mpt_vth $&gbias_mpt_id $&gbias_mpt_gm"
let gbias_mptc_vgs = @m.xchan.xgain.xgbias.xmptc.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mptc_vds = @m.xchan.xgain.xgbias.xmptc.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mptc_vdsat = @m.xchan.xgain.xgbias.xmptc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mptc_vth = @m.xchan.xgain.xgbias.xmptc.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mptc_id = @m.xchan.xgain.xgbias.xmptc.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mptc_gm = @m.xchan.xgain.xgbias.xmptc.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mptc $&gbias_mptc_vgs $&gbias_mptc_vds $&gbias_mptc_vdsat $&gbias_mptc_vth $&gbias_mptc_id $&gbias_mptc_gm"
let gbias_mntb_vgs = @m.xchan.xgain.xgbias.xmntb.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mntb_vds = @m.xchan.xgain.xgbias.xmntb.msky130_fd_pr__nfet_01v8[vds]
let gbias_mntb_vdsat = @m.xchan.xgain.xgbias.xmntb.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mntb_vth = @m.xchan.xgain.xgbias.xmntb.msky130_fd_pr__nfet_01v8[vth]
let gbias_mntb_id = @m.xchan.xgain.xgbias.xmntb.msky130_fd_pr__nfet_01v8[id]
let gbias_mntb_gm = @m.xchan.xgain.xgbias.xmntb.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mntb $&gbias_mntb_vgs $&gbias_mntb_vds $&gbias_mntb_vdsat $&gbias_mntb_vth $&gbias_mntb_id $&gbias_mntb_gm"
let gbias_mptb_vgs = @m.xchan.xgain.xgbias.xmptb.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mptb_vds = @m.xchan.xgain.xgbias.xmptb.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mptb_vdsat = @m.xchan.xgain.xgbias.xmptb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mptb_vth = @m.xchan.xgain.xgbias.xmptb.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mptb_id = @m.xchan.xgain.xgbias.xmptb.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mptb_gm = @m.xchan.xgain.xgbias.xmptb.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mptb $&gbias_mptb_vgs $&gbias_mptb_vds $&gbias_mptb_vdsat $&gbias_mptb_vth $&gbias_mptb_id $&gbias_mptb_gm"
let gbias_mt_vgs = @m.xchan.xgain.xgbias.xmt.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mt_vds = @m.xchan.xgain.xgbias.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mt_vdsat = @m.xchan.xgain.xgbias.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mt_vth = @m.xchan.xgain.xgbias.xmt.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mt_id = @m.xchan.xgain.xgbias.xmt.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mt_gm = @m.xchan.xgain.xgbias.xmt.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mt $&gbias_mt_vgs $&gbias_mt_vds $&gbias_mt_vdsat $&gbias_mt_vth $&gbias_mt_id $&gbias_mt_gm"
let gbias_mtc_vgs = @m.xchan.xgain.xgbias.xmtc.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mtc_vds = @m.xchan.xgain.xgbias.xmtc.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mtc_vdsat = @m.xchan.xgain.xgbias.xmtc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mtc_vth = @m.xchan.xgain.xgbias.xmtc.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mtc_id = @m.xchan.xgain.xgbias.xmtc.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mtc_gm = @m.xchan.xgain.xgbias.xmtc.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mtc $&gbias_mtc_vgs $&gbias_mtc_vds $&gbias_mtc_vdsat $&gbias_mtc_vth $&gbias_mtc_id $&gbias_mtc_gm"
let gbias_msn_vgs = @m.xchan.xgain.xgbias.xmsn.msky130_fd_pr__nfet_01v8[vgs]
let gbias_msn_vds = @m.xchan.xgain.xgbias.xmsn.msky130_fd_pr__nfet_01v8[vds]
let gbias_msn_vdsat = @m.xchan.xgain.xgbias.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_msn_vth = @m.xchan.xgain.xgbias.xmsn.msky130_fd_pr__nfet_01v8[vth]
let gbias_msn_id = @m.xchan.xgain.xgbias.xmsn.msky130_fd_pr__nfet_01v8[id]
let gbias_msn_gm = @m.xchan.xgain.xgbias.xmsn.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_msn $&gbias_msn_vgs $&gbias_msn_vds $&gbias_msn_vdsat $&gbias_msn_vth $&gbias_msn_id $&gbias_msn_gm"
let gbias_msp_vgs = @m.xchan.xgain.xgbias.xmsp.msky130_fd_pr__nfet_01v8[vgs]
let gbias_msp_vds = @m.xchan.xgain.xgbias.xmsp.msky130_fd_pr__nfet_01v8[vds]
let gbias_msp_vdsat = @m.xchan.xgain.xgbias.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_msp_vth = @m.xchan.xgain.xgbias.xmsp.msky130_fd_pr__nfet_01v8[vth]
let gbias_msp_id = @m.xchan.xgain.xgbias.xmsp.msky130_fd_pr__nfet_01v8[id]
let gbias_msp_gm = @m.xchan.xgain.xgbias.xmsp.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_msp $&gbias_msp_vgs $&gbias_msp_vds $&gbias_msp_vdsat $&gbias_msp_vth $&gbias_msp_id $&gbias_msp_gm"
let gbias_mcn_vgs = @m.xchan.xgain.xgbias.xmcn.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mcn_vds = @m.xchan.xgain.xgbias.xmcn.msky130_fd_pr__nfet_01v8[vds]
let gbias_mcn_vdsat = @m.xchan.xgain.xgbias.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mcn_vth = @m.xchan.xgain.xgbias.xmcn.msky130_fd_pr__nfet_01v8[vth]
let gbias_mcn_id = @m.xchan.xgain.xgbias.xmcn.msky130_fd_pr__nfet_01v8[id]
let gbias_mcn_gm = @m.xchan.xgain.xgbias.xmcn.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mcn $&gbias_mcn_vgs $&gbias_mcn_vds $&gbias_mcn_vdsat $&gbias_mcn_vth $&gbias_mcn_id $&gbias_mcn_gm"
let gbias_mcp_vgs = @m.xchan.xgain.xgbias.xmcp.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mcp_vds = @m.xchan.xgain.xgbias.xmcp.msky130_fd_pr__nfet_01v8[vds]
let gbias_mcp_vdsat = @m.xchan.xgain.xgbias.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mcp_vth = @m.xchan.xgain.xgbias.xmcp.msky130_fd_pr__nfet_01v8[vth]
let gbias_mcp_id = @m.xchan.xgain.xgbias.xmcp.msky130_fd_pr__nfet_01v8[id]
let gbias_mcp_gm = @m.xchan.xgain.xgbias.xmcp.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mcp $&gbias_mcp_vgs $&gbias_mcp_vds $&gbias_mcp_vdsat $&gbias_mcp_vth $&gbias_mcp_id $&gbias_mcp_gm"
let gbias_mkb_vgs = @m.xchan.xgain.xgbias.xmkb.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mkb_vds = @m.xchan.xgain.xgbias.xmkb.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mkb_vdsat = @m.xchan.xgain.xgbias.xmkb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mkb_vth = @m.xchan.xgain.xgbias.xmkb.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mkb_id = @m.xchan.xgain.xgbias.xmkb.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mkb_gm = @m.xchan.xgain.xgbias.xmkb.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mkb $&gbias_mkb_vgs $&gbias_mkb_vds $&gbias_mkb_vdsat $&gbias_mkb_vth $&gbias_mkb_id $&gbias_mkb_gm"
let gbias_mkbc_vgs = @m.xchan.xgain.xgbias.xmkbc.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mkbc_vds = @m.xchan.xgain.xgbias.xmkbc.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mkbc_vdsat = @m.xchan.xgain.xgbias.xmkbc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mkbc_vth = @m.xchan.xgain.xgbias.xmkbc.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mkbc_id = @m.xchan.xgain.xgbias.xmkbc.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mkbc_gm = @m.xchan.xgain.xgbias.xmkbc.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mkbc $&gbias_mkbc_vgs $&gbias_mkbc_vds $&gbias_mkbc_vdsat $&gbias_mkbc_vth $&gbias_mkbc_id $&gbias_mkbc_gm"
let gbias_mkd_vgs = @m.xchan.xgain.xgbias.xmkd.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mkd_vds = @m.xchan.xgain.xgbias.xmkd.msky130_fd_pr__nfet_01v8[vds]
let gbias_mkd_vdsat = @m.xchan.xgain.xgbias.xmkd.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mkd_vth = @m.xchan.xgain.xgbias.xmkd.msky130_fd_pr__nfet_01v8[vth]
let gbias_mkd_id = @m.xchan.xgain.xgbias.xmkd.msky130_fd_pr__nfet_01v8[id]
let gbias_mkd_gm = @m.xchan.xgain.xgbias.xmkd.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mkd $&gbias_mkd_vgs $&gbias_mkd_vds $&gbias_mkd_vdsat $&gbias_mkd_vth $&gbias_mkd_id $&gbias_mkd_gm"
let gbias_mln_vgs = @m.xchan.xgain.xgbias.xmln.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mln_vds = @m.xchan.xgain.xgbias.xmln.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mln_vdsat = @m.xchan.xgain.xgbias.xmln.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mln_vth = @m.xchan.xgain.xgbias.xmln.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mln_id = @m.xchan.xgain.xgbias.xmln.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mln_gm = @m.xchan.xgain.xgbias.xmln.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mln $&gbias_mln_vgs $&gbias_mln_vds $&gbias_mln_vdsat $&gbias_mln_vth $&gbias_mln_id $&gbias_mln_gm"
let gbias_mkn_vgs = @m.xchan.xgain.xgbias.xmkn.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mkn_vds = @m.xchan.xgain.xgbias.xmkn.msky130_fd_pr__nfet_01v8[vds]
let gbias_mkn_vdsat = @m.xchan.xgain.xgbias.xmkn.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mkn_vth = @m.xchan.xgain.xgbias.xmkn.msky130_fd_pr__nfet_01v8[vth]
let gbias_mkn_id = @m.xchan.xgain.xgbias.xmkn.msky130_fd_pr__nfet_01v8[id]
let gbias_mkn_gm = @m.xchan.xgain.xgbias.xmkn.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mkn $&gbias_mkn_vgs $&gbias_mkn_vds $&gbias_mkn_vdsat $&gbias_mkn_vth $&gbias_mkn_id $&gbias_mkn_gm"
let gbias_mlp_vgs = @m.xchan.xgain.xgbias.xmlp.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mlp_vds = @m.xchan.xgain.xgbias.xmlp.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mlp_vdsat = @m.xchan.xgain.xgbias.xmlp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mlp_vth = @m.xchan.xgain.xgbias.xmlp.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mlp_id = @m.xchan.xgain.xgbias.xmlp.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mlp_gm = @m.xchan.xgain.xgbias.xmlp.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mlp $&gbias_mlp_vgs $&gbias_mlp_vds $&gbias_mlp_vdsat $&gbias_mlp_vth $&gbias_mlp_id $&gbias_mlp_gm"
let gbias_mkp_vgs = @m.xchan.xgain.xgbias.xmkp.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mkp_vds = @m.xchan.xgain.xgbias.xmkp.msky130_fd_pr__nfet_01v8[vds]
let gbias_mkp_vdsat = @m.xchan.xgain.xgbias.xmkp.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mkp_vth = @m.xchan.xgain.xgbias.xmkp.msky130_fd_pr__nfet_01v8[vth]
let gbias_mkp_id = @m.xchan.xgain.xgbias.xmkp.msky130_fd_pr__nfet_01v8[id]
let gbias_mkp_gm = @m.xchan.xgain.xgbias.xmkp.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mkp $&gbias_mkp_vgs $&gbias_mkp_vds $&gbias_mkp_vdsat $&gbias_mkp_vth $&gbias_mkp_id $&gbias_mkp_gm"
let gbias_mrs_vgs = @m.xchan.xgain.xgbias.xmrs.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mrs_vds = @m.xchan.xgain.xgbias.xmrs.msky130_fd_pr__nfet_01v8[vds]
let gbias_mrs_vdsat = @m.xchan.xgain.xgbias.xmrs.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mrs_vth = @m.xchan.xgain.xgbias.xmrs.msky130_fd_pr__nfet_01v8[vth]
let gbias_mrs_id = @m.xchan.xgain.xgbias.xmrs.msky130_fd_pr__nfet_01v8[id]
let gbias_mrs_gm = @m.xchan.xgain.xgbias.xmrs.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mrs $&gbias_mrs_vgs $&gbias_mrs_vds $&gbias_mrs_vdsat $&gbias_mrs_vth $&gbias_mrs_id $&gbias_mrs_gm"
let gbias_mat_vgs = @m.xchan.xgain.xgbias.xmat.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mat_vds = @m.xchan.xgain.xgbias.xmat.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mat_vdsat = @m.xchan.xgain.xgbias.xmat.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mat_vth = @m.xchan.xgain.xgbias.xmat.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mat_id = @m.xchan.xgain.xgbias.xmat.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mat_gm = @m.xchan.xgain.xgbias.xmat.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mat $&gbias_mat_vgs $&gbias_mat_vds $&gbias_mat_vdsat $&gbias_mat_vth $&gbias_mat_id $&gbias_mat_gm"
let gbias_maa_vgs = @m.xchan.xgain.xgbias.xmaa.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_maa_vds = @m.xchan.xgain.xgbias.xmaa.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_maa_vdsat = @m.xchan.xgain.xgbias.xmaa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_maa_vth = @m.xchan.xgain.xgbias.xmaa.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_maa_id = @m.xchan.xgain.xgbias.xmaa.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_maa_gm = @m.xchan.xgain.xgbias.xmaa.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_maa $&gbias_maa_vgs $&gbias_maa_vds $&gbias_maa_vdsat $&gbias_maa_vth $&gbias_maa_id $&gbias_maa_gm"
let gbias_mab_vgs = @m.xchan.xgain.xgbias.xmab.msky130_fd_pr__pfet_01v8_lvt[vgs]
let gbias_mab_vds = @m.xchan.xgain.xgbias.xmab.msky130_fd_pr__pfet_01v8_lvt[vds]
let gbias_mab_vdsat = @m.xchan.xgain.xgbias.xmab.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gbias_mab_vth = @m.xchan.xgain.xgbias.xmab.msky130_fd_pr__pfet_01v8_lvt[vth]
let gbias_mab_id = @m.xchan.xgain.xgbias.xmab.msky130_fd_pr__pfet_01v8_lvt[id]
let gbias_mab_gm = @m.xchan.xgain.xgbias.xmab.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op gbias_mab $&gbias_mab_vgs $&gbias_mab_vds $&gbias_mab_vdsat $&gbias_mab_vth $&gbias_mab_id $&gbias_mab_gm"
let gbias_mam_vgs = @m.xchan.xgain.xgbias.xmam.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mam_vds = @m.xchan.xgain.xgbias.xmam.msky130_fd_pr__nfet_01v8[vds]
let gbias_mam_vdsat = @m.xchan.xgain.xgbias.xmam.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mam_vth = @m.xchan.xgain.xgbias.xmam.msky130_fd_pr__nfet_01v8[vth]
let gbias_mam_id = @m.xchan.xgain.xgbias.xmam.msky130_fd_pr__nfet_01v8[id]
let gbias_mam_gm = @m.xchan.xgain.xgbias.xmam.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mam $&gbias_mam_vgs $&gbias_mam_vds $&gbias_mam_vdsat $&gbias_mam_vth $&gbias_mam_id $&gbias_mam_gm"
let gbias_mao_vgs = @m.xchan.xgain.xgbias.xmao.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mao_vds = @m.xchan.xgain.xgbias.xmao.msky130_fd_pr__nfet_01v8[vds]
let gbias_mao_vdsat = @m.xchan.xgain.xgbias.xmao.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mao_vth = @m.xchan.xgain.xgbias.xmao.msky130_fd_pr__nfet_01v8[vth]
let gbias_mao_id = @m.xchan.xgain.xgbias.xmao.msky130_fd_pr__nfet_01v8[id]
let gbias_mao_gm = @m.xchan.xgain.xgbias.xmao.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mao $&gbias_mao_vgs $&gbias_mao_vds $&gbias_mao_vdsat $&gbias_mao_vth $&gbias_mao_id $&gbias_mao_gm"
let gbias_mjn_vgs = @m.xchan.xgain.xgbias.xmjn.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mjn_vds = @m.xchan.xgain.xgbias.xmjn.msky130_fd_pr__nfet_01v8[vds]
let gbias_mjn_vdsat = @m.xchan.xgain.xgbias.xmjn.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mjn_vth = @m.xchan.xgain.xgbias.xmjn.msky130_fd_pr__nfet_01v8[vth]
let gbias_mjn_id = @m.xchan.xgain.xgbias.xmjn.msky130_fd_pr__nfet_01v8[id]
let gbias_mjn_gm = @m.xchan.xgain.xgbias.xmjn.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mjn $&gbias_mjn_vgs $&gbias_mjn_vds $&gbias_mjn_vdsat $&gbias_mjn_vth $&gbias_mjn_id $&gbias_mjn_gm"
let gbias_mjp_vgs = @m.xchan.xgain.xgbias.xmjp.msky130_fd_pr__nfet_01v8[vgs]
let gbias_mjp_vds = @m.xchan.xgain.xgbias.xmjp.msky130_fd_pr__nfet_01v8[vds]
let gbias_mjp_vdsat = @m.xchan.xgain.xgbias.xmjp.msky130_fd_pr__nfet_01v8[vdsat]
let gbias_mjp_vth = @m.xchan.xgain.xgbias.xmjp.msky130_fd_pr__nfet_01v8[vth]
let gbias_mjp_id = @m.xchan.xgain.xgbias.xmjp.msky130_fd_pr__nfet_01v8[id]
let gbias_mjp_gm = @m.xchan.xgain.xgbias.xmjp.msky130_fd_pr__nfet_01v8[gm]
echo "op gbias_mjp $&gbias_mjp_vgs $&gbias_mjp_vds $&gbias_mjp_vdsat $&gbias_mjp_vth $&gbias_mjp_id $&gbias_mjp_gm"
* rebar_follower as xfolp
let folp_mb_vgs = @m.xchan.xfolp.xmb.msky130_fd_pr__nfet_01v8[vgs]
let folp_mb_vds = @m.xchan.xfolp.xmb.msky130_fd_pr__nfet_01v8[vds]
let folp_mb_vdsat = @m.xchan.xfolp.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let folp_mb_vth = @m.xchan.xfolp.xmb.msky130_fd_pr__nfet_01v8[vth]
let folp_mb_id = @m.xchan.xfolp.xmb.msky130_fd_pr__nfet_01v8[id]
let folp_mb_gm = @m.xchan.xfolp.xmb.msky130_fd_pr__nfet_01v8[gm]
echo "op folp_mb $&folp_mb_vgs $&folp_mb_vds $&folp_mb_vdsat $&folp_mb_vth $&folp_mb_id $&folp_mb_gm"
let folp_mt_vgs = @m.xchan.xfolp.xmt.msky130_fd_pr__nfet_01v8[vgs]
let folp_mt_vds = @m.xchan.xfolp.xmt.msky130_fd_pr__nfet_01v8[vds]
let folp_mt_vdsat = @m.xchan.xfolp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let folp_mt_vth = @m.xchan.xfolp.xmt.msky130_fd_pr__nfet_01v8[vth]
let folp_mt_id = @m.xchan.xfolp.xmt.msky130_fd_pr__nfet_01v8[id]
let folp_mt_gm = @m.xchan.xfolp.xmt.msky130_fd_pr__nfet_01v8[gm]
echo "op folp_mt $&folp_mt_vgs $&folp_mt_vds $&folp_mt_vdsat $&folp_mt_vth $&folp_mt_id $&folp_mt_gm"
let folp_ms_vgs = @m.xchan.xfolp.xms.msky130_fd_pr__nfet_01v8[vgs]
let folp_ms_vds = @m.xchan.xfolp.xms.msky130_fd_pr__nfet_01v8[vds]
let folp_ms_vdsat = @m.xchan.xfolp.xms.msky130_fd_pr__nfet_01v8[vdsat]
let folp_ms_vth = @m.xchan.xfolp.xms.msky130_fd_pr__nfet_01v8[vth]
let folp_ms_id = @m.xchan.xfolp.xms.msky130_fd_pr__nfet_01v8[id]
let folp_ms_gm = @m.xchan.xfolp.xms.msky130_fd_pr__nfet_01v8[gm]
echo "op folp_ms $&folp_ms_vgs $&folp_ms_vds $&folp_ms_vdsat $&folp_ms_vth $&folp_ms_id $&folp_ms_gm"
let folp_mi_vgs = @m.xchan.xfolp.xmi.msky130_fd_pr__nfet_01v8[vgs]
let folp_mi_vds = @m.xchan.xfolp.xmi.msky130_fd_pr__nfet_01v8[vds]
let folp_mi_vdsat = @m.xchan.xfolp.xmi.msky130_fd_pr__nfet_01v8[vdsat]
let folp_mi_vth = @m.xchan.xfolp.xmi.msky130_fd_pr__nfet_01v8[vth]
let folp_mi_id = @m.xchan.xfolp.xmi.msky130_fd_pr__nfet_01v8[id]
let folp_mi_gm = @m.xchan.xfolp.xmi.msky130_fd_pr__nfet_01v8[gm]
echo "op folp_mi $&folp_mi_vgs $&folp_mi_vds $&folp_mi_vdsat $&folp_mi_vth $&folp_mi_id $&folp_mi_gm"
let folp_mf_vgs = @m.xchan.xfolp.xmf.msky130_fd_pr__nfet_01v8[vgs]
let folp_mf_vds = @m.xchan.xfolp.xmf.msky130_fd_pr__nfet_01v8[vds]
let folp_mf_vdsat = @m.xchan.xfolp.xmf.msky130_fd_pr__nfet_01v8[vdsat]
let folp_mf_vth = @m.xchan.xfolp.xmf.msky130_fd_pr__nfet_01v8[vth]
let folp_mf_id = @m.xchan.xfolp.xmf.msky130_fd_pr__nfet_01v8[id]
let folp_mf_gm = @m.xchan.xfolp.xmf.msky130_fd_pr__nfet_01v8[gm]
echo "op folp_mf $&folp_mf_vgs $&folp_mf_vds $&folp_mf_vdsat $&folp_mf_vth $&folp_mf_id $&folp_mf_gm"
let folp_mpl_vgs = @m.xchan.xfolp.xmpl.msky130_fd_pr__pfet_01v8_lvt[vgs]
let folp_mpl_vds = @m.xchan.xfolp.xmpl.msky130_fd_pr__pfet_01v8_lvt[vds]
let folp_mpl_vdsat = @m.xchan.xfolp.xmpl.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let folp_mpl_vth = @m.xchan.xfolp.xmpl.msky130_fd_pr__pfet_01v8_lvt[vth]
let folp_mpl_id = @m.xchan.xfolp.xmpl.msky130_fd_pr__pfet_01v8_lvt[id]
let folp_mpl_gm = @m.xchan.xfolp.xmpl.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op folp_mpl $&folp_mpl_vgs $&folp_mpl_vds $&folp_mpl_vdsat $&folp_mpl_vth $&folp_mpl_id $&folp_mpl_gm"
let folp_mo_vgs = @m.xchan.xfolp.xmo.msky130_fd_pr__pfet_01v8_lvt[vgs]
let folp_mo_vds = @m.xchan.xfolp.xmo.msky130_fd_pr__pfet_01v8_lvt[vds]
let folp_mo_vdsat = @m.xchan.xfolp.xmo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let folp_mo_vth = @m.xchan.xfolp.xmo.msky130_fd_pr__pfet_01v8_lvt[vth]
let folp_mo_id = @m.xchan.xfolp.xmo.msky130_fd_pr__pfet_01v8_lvt[id]
let folp_mo_gm = @m.xchan.xfolp.xmo.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op folp_mo $&folp_mo_vgs $&folp_mo_vds $&folp_mo_vdsat $&folp_mo_vth $&folp_mo_id $&folp_mo_gm"
* rebar_follower as xfoln
let foln_mb_vgs = @m.xchan.xfoln.xmb.msky130_fd_pr__nfet_01v8[vgs]
let foln_mb_vds = @m.xchan.xfoln.xmb.msky130_fd_pr__nfet_01v8[vds]
let foln_mb_vdsat = @m.xchan.xfoln.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let foln_mb_vth = @m.xchan.xfoln.xmb.msky130_fd_pr__nfet_01v8[vth]
let foln_mb_id = @m.xchan.xfoln.xmb.msky130_fd_pr__nfet_01v8[id]
let foln_mb_gm = @m.xchan.xfoln.xmb.msky130_fd_pr__nfet_01v8[gm]
echo "op foln_mb $&foln_mb_vgs $&foln_mb_vds $&foln_mb_vdsat $&foln_mb_vth $&foln_mb_id $&foln_mb_gm"
let foln_mt_vgs = @m.xchan.xfoln.xmt.msky130_fd_pr__nfet_01v8[vgs]
let foln_mt_vds = @m.xchan.xfoln.xmt.msky130_fd_pr__nfet_01v8[vds]
let foln_mt_vdsat = @m.xchan.xfoln.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let foln_mt_vth = @m.xchan.xfoln.xmt.msky130_fd_pr__nfet_01v8[vth]
let foln_mt_id = @m.xchan.xfoln.xmt.msky130_fd_pr__nfet_01v8[id]
let foln_mt_gm = @m.xchan.xfoln.xmt.msky130_fd_pr__nfet_01v8[gm]
echo "op foln_mt $&foln_mt_vgs $&foln_mt_vds $&foln_mt_vdsat $&foln_mt_vth $&foln_mt_id $&foln_mt_gm"
let foln_ms_vgs = @m.xchan.xfoln.xms.msky130_fd_pr__nfet_01v8[vgs]
let foln_ms_vds = @m.xchan.xfoln.xms.msky130_fd_pr__nfet_01v8[vds]
let foln_ms_vdsat = @m.xchan.xfoln.xms.msky130_fd_pr__nfet_01v8[vdsat]
let foln_ms_vth = @m.xchan.xfoln.xms.msky130_fd_pr__nfet_01v8[vth]
let foln_ms_id = @m.xchan.xfoln.xms.msky130_fd_pr__nfet_01v8[id]
let foln_ms_gm = @m.xchan.xfoln.xms.msky130_fd_pr__nfet_01v8[gm]
echo "op foln_ms $&foln_ms_vgs $&foln_ms_vds $&foln_ms_vdsat $&foln_ms_vth $&foln_ms_id $&foln_ms_gm"
let foln_mi_vgs = @m.xchan.xfoln.xmi.msky130_fd_pr__nfet_01v8[vgs]
let foln_mi_vds = @m.xchan.xfoln.xmi.msky130_fd_pr__nfet_01v8[vds]
let foln_mi_vdsat = @m.xchan.xfoln.xmi.msky130_fd_pr__nfet_01v8[vdsat]
let foln_mi_vth = @m.xchan.xfoln.xmi.msky130_fd_pr__nfet_01v8[vth]
let foln_mi_id = @m.xchan.xfoln.xmi.msky130_fd_pr__nfet_01v8[id]
let foln_mi_gm = @m.xchan.xfoln.xmi.msky130_fd_pr__nfet_01v8[gm]
echo "op foln_mi $&foln_mi_vgs $&foln_mi_vds $&foln_mi_vdsat $&foln_mi_vth $&foln_mi_id $&foln_mi_gm"
let foln_mf_vgs = @m.xchan.xfoln.xmf.msky130_fd_pr__nfet_01v8[vgs]
let foln_mf_vds = @m.xchan.xfoln.xmf.msky130_fd_pr__nfet_01v8[vds]
let foln_mf_vdsat = @m.xchan.xfoln.xmf.msky130_fd_pr__nfet_01v8[vdsat]
let foln_mf_vth = @m.xchan.xfoln.xmf.msky130_fd_pr__nfet_01v8[vth]
let foln_mf_id = @m.xchan.xfoln.xmf.msky130_fd_pr__nfet_01v8[id]
let foln_mf_gm = @m.xchan.xfoln.xmf.msky130_fd_pr__nfet_01v8[gm]
echo "op foln_mf $&foln_mf_vgs $&foln_mf_vds $&foln_mf_vdsat $&foln_mf_vth $&foln_mf_id $&foln_mf_gm"
let foln_mpl_vgs = @m.xchan.xfoln.xmpl.msky130_fd_pr__pfet_01v8_lvt[vgs]
let foln_mpl_vds = @m.xchan.xfoln.xmpl.msky130_fd_pr__pfet_01v8_lvt[vds]
let foln_mpl_vdsat = @m.xchan.xfoln.xmpl.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let foln_mpl_vth = @m.xchan.xfoln.xmpl.msky130_fd_pr__pfet_01v8_lvt[vth]
let foln_mpl_id = @m.xchan.xfoln.xmpl.msky130_fd_pr__pfet_01v8_lvt[id]
let foln_mpl_gm = @m.xchan.xfoln.xmpl.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op foln_mpl $&foln_mpl_vgs $&foln_mpl_vds $&foln_mpl_vdsat $&foln_mpl_vth $&foln_mpl_id $&foln_mpl_gm"
let foln_mo_vgs = @m.xchan.xfoln.xmo.msky130_fd_pr__pfet_01v8_lvt[vgs]
let foln_mo_vds = @m.xchan.xfoln.xmo.msky130_fd_pr__pfet_01v8_lvt[vds]
let foln_mo_vdsat = @m.xchan.xfoln.xmo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let foln_mo_vth = @m.xchan.xfoln.xmo.msky130_fd_pr__pfet_01v8_lvt[vth]
let foln_mo_id = @m.xchan.xfoln.xmo.msky130_fd_pr__pfet_01v8_lvt[id]
let foln_mo_gm = @m.xchan.xfoln.xmo.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "op foln_mo $&foln_mo_vgs $&foln_mo_vds $&foln_mo_vdsat $&foln_mo_vth $&foln_mo_id $&foln_mo_gm"
echo "node gp $&v(xchan.gp)"
echo "node gn $&v(xchan.gn)"
echo "node xgain.lsn $&v(xchan.xgain.lsn)"
echo "node xgain.xcore.m3n $&v(xchan.xgain.xcore.m3n)"
echo "node xgain.xcore.m5n $&v(xchan.xgain.xcore.m5n)"
echo "node xgain.foldn $&v(xchan.xgain.foldn)"
echo "node xgain.tail $&v(xchan.xgain.tail)"
echo "node xfolp.drive $&v(xchan.xfolp.drive)"
echo "node iref $&v(iref)"
echo "node bolo_act $&v(bolo_act)"
echo "node bolo_blind $&v(bolo_blind)"
echo "node outp $&v(outp)"
echo "node outn $&v(outn)"
let vin_cm = (v(bolo_act) + v(bolo_blind))/2
echo "node vin_cm $&vin_cm"
let isup_ua = -1e6*i(vsup)
echo "isup_ua = $&isup_ua"
.endc
.end
