* rebar_bias: cascode bias from the 10 uA reference, no self-biased loop
.subckt rebar_bias vdd vss iref vbp vbpc vbn vbnc ibolo ifolp ifoln

* NMOS reference, wide-swing cascode in one branch
XRC iref vbnc vss sky130_fd_pr__res_high_po W=1 L=3
* cascode gates draw no current, so this only filters
XRB iref vbn vss sky130_fd_pr__res_high_po W=1 L=66
* 22 kohm, puts the sink drains about 0.15 V above their degeneration plus Vdsat
XMNC vbn iref cn vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN cn vbn sn vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bias unit, 10 uA, gm/ID near 16
XRN sn vss vss sky130_fd_pr__res_high_po W=1 L=90
* 30 kohm, 0.3 V like the folding sinks

* NMOS unit feeding the PMOS reference
XMN2 cn2 vbn sn2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRN2 sn2 vss vss sky130_fd_pr__res_high_po W=1 L=90
XMNC2 vbpc iref cn2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS reference, wide-swing cascode
XRP vdd sp vss sky130_fd_pr__res_high_po W=1 L=60
* 20 kohm, 0.2 V like the tail
XMP cp vbp sp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPC vbp vbpc cp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRBP vbp vbpc vss sky130_fd_pr__res_high_po W=1 L=60
* 20 kohm, keeps the tail source out of triode under its cascode

* follower bias, 5 uA each
XRF1 vdd sf1 vss sky130_fd_pr__res_high_po W=1 L=120
XMF1 cf1 vbp sf1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFC1 ifolp vbpc cf1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRF2 vdd sf2 vss sky130_fd_pr__res_high_po W=1 L=120
XMF2 cf2 vbp sf2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFC2 ifoln vbpc cf2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bolometer replica sink, 10 uA
* The ibolo pin sits at 0.29 V at ss_cold, so the sink has its own low-degeneration mirror
* instead of a share of vbn, whose 0.3 V degeneration would leave it in triode.
XRO vdd so vss sky130_fd_pr__res_high_po W=1 L=60
XMO co vbp so vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOC vbo vbpc co vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS unit, 10 uA like the reference
XMBD vbo vbo sbd vss sky130_fd_pr__nfet_01v8 W=64 L=4 nf=4 ad=18.56 as=18.56 pd=133.28 ps=133.28
XRBD sbd vss vss sky130_fd_pr__res_high_po W=1 L=30
* weak inversion and 0.1 V of degeneration, so the sink needs only 0.2 V at its drain
XMB ibolo vbo sb vss sky130_fd_pr__nfet_01v8 W=64 L=4 nf=4 ad=18.56 as=18.56 pd=133.28 ps=133.28
XRBO sb vss vss sky130_fd_pr__res_high_po W=1 L=30
* L = 4 keeps the error from the drain voltage below 1 %

.ends rebar_bias
