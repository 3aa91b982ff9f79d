* rebar_bias: cascode bias from the 10 uA reference, no self-biased loop
.subckt rebar_bias vdd vss iref vbp vbpc vbn vbnc ibolo ifolp ifoln

* NMOS reference, wide-swing cascode in one branch
XRB iref vbn vss sky130_fd_pr__res_high_po W=1 L=66
* 22 kohm, puts the sink drains about 0.15 V above their degeneration plus Vdsat
XMNC vbn iref cn vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* wide, so its low Vgs leaves XMN 66 mV over Vdsat at ff_hot
XMN cn vbn sn vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bias unit, 10 uA, gm/ID near 16
XRN sn vss vss sky130_fd_pr__res_high_po W=1 L=60
* 20 kohm, 0.2 V like the folding sinks

* NMOS unit feeding the PMOS reference
XMN2 cn2 vbn sn2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRN2 sn2 vss vss sky130_fd_pr__res_high_po W=1 L=60
XMNC2 vbp iref cn2 vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* drains into vbp, not vbpc, so the cascode keeps 0.13 V over Vdsat at ss_cold

* PMOS reference, cascode diode
XRP vdd sp vss sky130_fd_pr__res_high_po W=1 L=60
* 20 kohm, 0.2 V like the tail
XMP cp vbp sp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPC vbp vbpc cp vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
* three units wide for a low Vdsat. Vsd of XMP and XMPC add up to Vsg of XMP, which leaves
* only about 0.2 V for both at ff_hot.

* PMOS cascode gate from its own diode, 5 uA
XRPB vdd spb vss sky130_fd_pr__res_high_po W=1 L=90
XMPB vbpc vbpc spb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A narrow diode alone sat vbpc too low at ff_hot and a degenerated wide one too high at
* ss_cold. Half of each keeps XMP and XMPC at least 57 mV over Vdsat at every corner.
XMN3 vbpc vbn sn3 vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN3 sn3 vss vss sky130_fd_pr__res_high_po W=1 L=120

* NMOS cascode gate, 2.5 uA
* vbnc serves the cascodes of the tail feed and the bolometer replica sink, which sit over 0.2 V
* of degeneration like the sinks. XRFD copies that drop and XMFD adds one gate-source voltage at a
* high density. The folding cascodes have boosters of their own in rebar_gain_bias.
XRFS vdd sfs vss sky130_fd_pr__res_high_po W=1 L=240
XMFS vbnc vbp sfs vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a quarter of XMP, with no cascode because vbnc reaches 1.2 V at ss_hot. A few percent of current
* moves the diode's Vgs by millivolts only.
XMFD vbnc vbnc sfd vss sky130_fd_pr__nfet_01v8 W=0.8 L=2 ad=0.23 as=0.23 pd=2.18 ps=2.18
XRFD sfd vss vss sky130_fd_pr__res_high_po W=1 L=240
* 80 kohm, 0.2 V at 2.5 uA

* follower bias, 2.5 uA each
* A quarter of the PMOS unit with four times its resistor. The followers cancel this current's noise.
XRF1 vdd sf1 vss sky130_fd_pr__res_high_po W=1 L=240
XMF1 cf1 vbp sf1 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFC1 ifolp vbpc cf1 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascodes scaled with XMPC, so every copy sees the Vsd of XMP
XRF2 vdd sf2 vss sky130_fd_pr__res_high_po W=1 L=240
XMF2 cf2 vbp sf2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFC2 ifoln vbpc cf2 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bolometer replica sink, 10 uA
* The sink copies the NMOS reference at half current and turns it around twice. It takes
* nothing from vbp and vbpc, so errors of the PMOS reference stay out of the bolometer
* currents. Every mirror has a cascode on both sides with matched Vds, because the pin moves
* from 0.27 V (ss_cold) to 0.96 V (ff_hot).

* NMOS copy, 5 uA
XMNO cno vbn sno vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half of XMN
XMNCO pdo vbnc cno vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wide for a low Vgs under vbnc, which leaves XMNO at least 84 mV above Vdsat
XRNO1 sno rno vss sky130_fd_pr__res_high_po W=1 L=60
XRNO2 rno vss vss sky130_fd_pr__res_high_po W=1 L=60
* two units of XRN in series, 0.2 V at 5 uA

* PMOS diode and its copy, 5 uA
XRPD vdd spd vss sky130_fd_pr__res_high_po W=1 L=30
XRO vdd so vss sky130_fd_pr__res_high_po W=1 L=30
* 10 kohm, only 0.05 V, so pdo stays high enough for XMNCO at ss_cold
XMPD dpd pdo spd spd sky130_fd_pr__pfet_01v8_lvt W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMO co pdo so so sky130_fd_pr__pfet_01v8_lvt W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* strong inversion, so Vsg is still 0.75 V at ff_hot and the cascode fits under the same gate
XMPDC pdo pdo dpd dpd sky130_fd_pr__pfet_01v8_lvt W=64 L=1 nf=2 ad=18.56 as=18.56 pd=129.16 ps=129.16
XMOC vbc pdo co co sky130_fd_pr__pfet_01v8_lvt W=64 L=1 nf=2 ad=18.56 as=18.56 pd=129.16 ps=129.16
* low Vsg sets 0.4 V across XMPD and XMO; L=1 keeps their currents within 0.15 %

* NMOS diode at 5 uA and the sink at 10 uA
XRZ vbc vbo vss sky130_fd_pr__res_high_po W=1 L=90
* 30 kohm lifts the cascode gates 0.15 V above vbo, for 0.16 V across XMBD and XMB
XMBDC vbo vbc dbd vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=2 ad=18.56 as=18.56 pd=129.16 ps=129.16
XMBC ibolo vbc nb vss sky130_fd_pr__nfet_01v8 W=128 L=0.5 nf=4 ad=37.12 as=37.12 pd=258.32 ps=258.32
* wide for low Vdsat, so the cascoded sink keeps 50 mV of margin down to 0.25 V at the pin
XMBD dbd vbo vss vss sky130_fd_pr__nfet_01v8 W=64 L=8 nf=2 ad=18.56 as=18.56 pd=129.16 ps=129.16
XMB nb vbo vss vss sky130_fd_pr__nfet_01v8 W=128 L=8 nf=4 ad=37.12 as=37.12 pd=258.32 ps=258.32
* long, so its Vgs stays above that of the short cascode by the reverse short-channel effect

.ends rebar_bias
