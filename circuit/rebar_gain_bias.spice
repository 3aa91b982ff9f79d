* rebar_gain_bias: tail, folding sinks, boosted cascodes, level shifters and output capacitors of the gain stage

.subckt rebar_gain_bias vdd vss tail foldn foldp gn gp lsn lsp lsr vbp vbpc vbn vbnc bgn bgp

* tail reference, 10 uA from an NMOS copy of vbn
* The tail has its own reference unit because at 512 mV in and ss_cold only 33 mV of
* degeneration fits above the tail, where the vbp copies keep 0.2 V. The unit is 64/2, eight
* times the area of the 16/1 bias unit, which makes up for the lost degeneration in matching.
XMNT ntc vbn nts vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRNT nts vss vss sky130_fd_pr__res_high_po W=1 L=60
XMNTC vbpt vbnc ntc vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XRPT vdd spt vss sky130_fd_pr__res_high_po W=1 L=10
* 3.3 kohm, 33 mV
XMPT cpt vbpt spt vdd sky130_fd_pr__pfet_01v8_lvt W=64 L=2 nf=2 ad=18.56 as=18.56 pd=129.16 ps=129.16
XMPTC vbpt vbptc cpt vdd sky130_fd_pr__pfet_01v8_lvt W=144 L=3 nf=2 ad=41.76 as=41.76 pd=291.48 ps=291.48
* W/L of XMTC's units, but long, so its higher Vsg leaves itself room at ff_hot. XMPT then sits
* about 15 mV under XMT's Vsd, which costs 0.2 % of tail current.

* tail cascode gate, 2.5 uA
* XMPTB sits one tail Vdsat and a margin above XMTC's own Vsg, both from vdd less the
* degeneration, so XMT keeps its room at every corner.
XMNTB vbptc vbn ntbs vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNTB ntbs vss vss sky130_fd_pr__res_high_po W=1 L=240
XRPTB vdd sptb vss sky130_fd_pr__res_high_po W=1 L=40
XMPTB vbptc vbptc sptb vdd sky130_fd_pr__pfet_01v8_lvt W=4.6 L=4 ad=1.33 as=1.33 pd=9.78 ps=9.78
* W=4.6 leaves XMT 53 mV and XMTC 65 mV at ss_cold with 512 mV in, and XMPTC 50 mV at ff_hot

* tail, 24 reference units
* The boosted cascodes lose nothing at the folding nodes, so two units fewer than the 26 of the
* unboosted stage set ID / I2 back to 26 dB.
XRT vdd st vss sky130_fd_pr__res_high_po W=24 L=10
* 139 ohm, 33 mV at 240 uA
XMT tc vbpt st vdd sky130_fd_pr__pfet_01v8_lvt W=1536 L=2 nf=64 ad=445.44 as=445.44 pd=3109.12 ps=3109.12
XMTC tail vbptc tc vdd sky130_fd_pr__pfet_01v8_lvt W=1152 L=1 nf=48 ad=334.08 as=334.08 pd=2331.84 ps=2331.84
* cascode keeps ID flat against the input common mode, 24 units of 48/1

* folding sinks, L = 2 for flicker area
XMSN foldn vbn ssn vss sky130_fd_pr__nfet_01v8 W=213 L=2 nf=16 ad=61.77 as=61.77 pd=435.28 ps=435.28
* 13.3 units, ID plus IL less the injectors' 6 uA, so the injectors stand in the middle of their range
XRSN ssn tapn vss sky130_fd_pr__res_high_po W=5.33 L=8.77
XRSN2 tapn vss vss sky130_fd_pr__res_high_po W=5.33 L=13.79
* 0.2 V in two parts, tapped at 0.6 of the drop for the booster. Each part has its own head
* resistance, so the bodies are 1.3 um shorter than one resistor of the same value.
XMSP foldp vbn ssp vss sky130_fd_pr__nfet_01v8 W=213 L=2 nf=16 ad=61.77 as=61.77 pd=435.28 ps=435.28
XRSP ssp tapp vss sky130_fd_pr__res_high_po W=5.33 L=8.77
XRSP2 tapp vss vss sky130_fd_pr__res_high_po W=5.33 L=13.79

* NMOS cascodes, weak inversion for the most gm, L = 1 for flicker
* Low threshold, so that the booster's output sits low enough for its load at ss_cold with 512 mV in.
XMCN gn vbcn foldn vss sky130_fd_pr__nfet_01v8_lvt W=51.2 L=1 nf=4 ad=14.85 as=14.85 pd=104.72 ps=104.72
XMCP gp vbcp foldp vss sky130_fd_pr__nfet_01v8_lvt W=51.2 L=1 nf=4 ad=14.85 as=14.85 pd=104.72 ps=104.72

* cascode boosters, about 1.3 uA each
* With 63 mV in, the folding node has little room at 85 C and 1.71 V, and MD's gds there took
* up to 0.75 dB of the gain at high passives. Each booster holds its folding node one Vgs over
* the tap of its sink's resistor, so MD's gds and the sink's no longer reach the output, and the
* node follows the sink's own drop at every resistor corner. Its gate comes out as bgn so that
* the boost bench can break the loop there.
XMBn vbcn bgn tapn vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1 nf=4 ad=29 as=29 pd=202.32 ps=202.32
* weak inversion, Vgs 0.3 to 0.45 V, leaves the sink 84 mV over Vdsat and MD 87 mV at ff,
* 1.71 V, 85 C with high passives. 100 um2 keeps its flicker under 1 % of the output noise.
XMBp vbcp bgp tapp vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1 nf=4 ad=29 as=29 pd=202.32 ps=202.32
XMBLn vbcn vbp sbln vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* an eighth of XMP with eight times its resistor
XRBLn vdd sbln vss sky130_fd_pr__res_high_po W=0.5 L=240
XMBLp vbcp vbp sblp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBLp vdd sblp vss sky130_fd_pr__res_high_po W=0.5 L=240
XCBn vbcn vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14
* 0.4 pF, the booster's dominant pole: 5.9 to 11.2 MHz and 65 deg or more at every corner. With none,
* the pole at the folding node came first and the loop oscillated near 6 MHz. More capacitance
* slows the booster's recovery after a folding node has been pulled away.
XCBp vbcp vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* level-shift sink bias, 4 uA
* The level-shift sinks get their own 0.1 V mirror, fed from a 0.4-unit PMOS copy, because
* vbn's degeneration would put them in triode on the swing at ss_cold.
XMKB kc vbp kbs vdd sky130_fd_pr__pfet_01v8_lvt W=6.4 L=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
XRKB vdd kbs vss sky130_fd_pr__res_high_po W=1 L=150
XMKBC kg vbpc kc vdd sky130_fd_pr__pfet_01v8_lvt W=19.2 L=1 ad=5.57 as=5.57 pd=39.18 ps=39.18
XMKD kg kg skd vss sky130_fd_pr__nfet_01v8 W=25.6 L=2 nf=2 ad=7.42 as=7.42 pd=52.36 ps=52.36
XRKD skd vss vss sky130_fd_pr__res_high_po W=1 L=75

* level shifters, each in its own well, 1.33 uA
XMLn lsn lsn gn gn sky130_fd_pr__pfet_01v8_lvt W=64 L=4 nf=2 ad=18.56 as=18.56 pd=129.16 ps=129.16
* weak inversion, so gn sits at 1.1 to 1.45 V with M2 at W/L 2.5 and M1 keeps 0.17 V of room
XMKn lsn kg skn vss sky130_fd_pr__nfet_01v8 W=8.5 L=2 ad=2.47 as=2.47 pd=17.58 ps=17.58
* a third of XMKD. This current comes out of the NMOS cascode, so we keep it small. Less than
* this costs noise and lsn's pole.
XRKn skn vss vss sky130_fd_pr__res_high_po W=1 L=225
XMLp lsp lsp gp gp sky130_fd_pr__pfet_01v8_lvt W=64 L=4 nf=2 ad=18.56 as=18.56 pd=129.16 ps=129.16
XMKp lsp kg skp vss sky130_fd_pr__nfet_01v8 W=8.5 L=2 ad=2.47 as=2.47 pd=17.58 ps=17.58
XRKp skp vss vss sky130_fd_pr__res_high_po W=1 L=225

* output capacitors
XCN gn vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40
* output pole near 4 MHz keeps the composite loop clear of its inner poles
XCP gp vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* common-mode load servo
* The loop holds the mean of lsn and lsp at lsr, the gate of a replica of M2 that carries a
* fixed share of the tail current. M2's square law then gives a differential current that is
* linear in the output, and IL no longer sets the gain.

* replica current, 1.8 NMOS bias units like the folding sinks
XMRS lsr vbn srs vss sky130_fd_pr__nfet_01v8 W=28.8 L=2 nf=2 ad=8.35 as=8.35 pd=58.76 ps=58.76
* sets I2 and so the gain, centred by simulation over the corners and both supply ends
XRRS srs vss vss sky130_fd_pr__res_high_po W=1 L=33.2
* Centred between two limits: the step error at tt with 1.89 V and low passives above, and the
* gain with mismatch at ff_cold with 1.71 V and high passives below.

* common-mode sense, 1 Mohm from each gate of M2
* Sensing at M2's gates needs no replica of the level shifter. The resistors load lsn by 3 %.
XRCn lsn cm vss sky130_fd_pr__res_high_po W=0.35 L=1077
XRCp lsp cm vss sky130_fd_pr__res_high_po W=0.35 L=1077

* sense pair, PMOS for the 0.75 V of lsr at ss_cold
XRAT vdd sat vss sky130_fd_pr__res_high_po W=1 L=75
* half the degeneration of a 0.4-unit copy, for the tail's room at ss_cold, about 6.5 uA
XMAT sa vbp sat vdd sky130_fd_pr__pfet_01v8_lvt W=6.4 L=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMAa xa cm sa sa sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
* wells on the source for headroom, 320 um2 against offset
XMAb vy lsr sa sa sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
XMAm xa xa vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAo vy xa vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC vy vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70
* 9.8 pF, the servo's dominant pole, far enough under the 4 MHz output pole that a common-mode step
* overshoots by about 9 % at most with the 22 kohm injectors. 7.2 pF gave 16.5 % at ff_hot.

* injectors, class A near 5 uA each
XMJn foldn vy sjn vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
* wide for a low Vdsat under the folding node at ff_hot, long for flicker
XRJn sjn vss vss sky130_fd_pr__res_high_po W=1 L=66
* 22 kohm. A large differential output draws more common-mode current from the square-law loads,
* which the injectors supply, so their room under the folding node sets the linear output range
* (30 kohm stopped it near 470 mV at tt).
XMJp foldp vy sjp vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XRJp sjp vss vss sky130_fd_pr__res_high_po W=1 L=66

.ends rebar_gain_bias
