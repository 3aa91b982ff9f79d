* rebar_gain: folded cascode with low-gm composite PMOS loads
* Gain is set by G = (gm/I of MD) / (gm/I of M2) * (ID / IL), see V. Michal, "Design of CMOS analog
* integrated circuits as readout electronics for High-TC superconductor and semiconductor terahertz
* bolometric sensors", sections 5.3.4 and 5.5. Side p (output gp) is driven by inn, side n by inp.

.subckt rebar_gain vdd vss inp inn gp gn vbp vbpc vbn vbnc

* tail, 26 bias units
XRT vdd st vss sky130_fd_pr__res_high_po W=5.73 L=12.8
* 0.77 kohm, 0.2 V at 260 uA, the most the tail cascode can spare at ss_cold
XMT tc vbp st vdd sky130_fd_pr__pfet_01v8_lvt W=416 L=1 nf=16 ad=120.64 as=120.64 pd=841.28 ps=841.28
* 26 x the 16/1 bias unit, gm/ID near 11 for Vdsat near 0.15 V
XMTC tail vbpc tc vdd sky130_fd_pr__pfet_01v8_lvt W=416 L=1 nf=16 ad=120.64 as=120.64 pd=841.28 ps=841.28
* cascode keeps ID flat against the input common mode

* input pair
XMDN foldn inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=16 ad=116 as=116 pd=809.28 ps=809.28
* gm/ID near 12 at 130 uA, L = 2 halves gds against the cascode, Cgg near 4 pF (4 MHz with 10 kohm)
XMDP foldp inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=16 ad=116 as=116 pd=809.28 ps=809.28

* folding sinks, 14.2 bias units each, L = 2 for flicker area
XMSN foldn vbn ssn vss sky130_fd_pr__nfet_01v8 W=227.2 L=2 nf=16 ad=65.89 as=65.89 pd=463.68 ps=463.68
XRSN ssn vss vss sky130_fd_pr__res_high_po W=5.73 L=36
* 2.05 kohm, 0.3 V, cuts the sinks' flicker and thermal noise, limited by MD's drain at ff_hot
XMSP foldp vbn ssp vss sky130_fd_pr__nfet_01v8 W=227.2 L=2 nf=16 ad=65.89 as=65.89 pd=463.68 ps=463.68
XRSP ssp vss vss sky130_fd_pr__res_high_po W=5.73 L=36

* NMOS cascodes, weak inversion for the most gm, L = 1 for flicker
XMCN gn vbnc foldn vss sky130_fd_pr__nfet_01v8 W=25.6 L=1 nf=2 ad=7.42 as=7.42 pd=52.36 ps=52.36
XMCP gp vbnc foldp vss sky130_fd_pr__nfet_01v8 W=25.6 L=1 nf=2 ad=7.42 as=7.42 pd=52.36 ps=52.36

* composite load, side n
XM2n m3n lsn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=17.6 L=4 nf=2 ad=5.1 as=5.1 pd=21.16 ps=21.16
* sense device at 2 IL, overdrive near 0.6 V for the HD3 budget
XM3n m3n m3n s3n vss sky130_fd_pr__nfet_01v8 W=80 L=4 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64
XR3An s3n vss vss sky130_fd_pr__res_high_po W=1 L=50
XR3Bn s3n vss vss sky130_fd_pr__res_high_po W=1 L=50
* two 16.7 kohm units in parallel against one for M4, so a1 = 1/2 in resistors as in devices
XM4n m5n m3n s4n vss sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
XR4n s4n vss vss sky130_fd_pr__res_high_po W=1 L=50
* 0.2 V across the mirror resistors against flicker, as much as M2's drain can take
XM5n m5n m5n s5n vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XR5n vdd s5n vss sky130_fd_pr__res_high_po W=2 L=60
XM1n gn m5n s1n vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XR1n vdd s1n vss sky130_fd_pr__res_high_po W=2 L=60
* a2 = 1, L = 1 keeps the M5 gate pole near 12 MHz
XMLn lsn lsn gn gn sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32
* level shift in its own well, lifts the output by Vov2 - Vov(ML)
XMKn lsn vbn skn vss sky130_fd_pr__nfet_01v8 W=6.4 L=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XRKn skn vss vss sky130_fd_pr__res_high_po W=1 L=230
* 0.4 bias unit, 4 uA for a level-shift pole above 60 MHz
XCN gn vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40
* output pole near 4 MHz keeps the composite loop clear of its inner poles

* composite load, side p
XM2p m3p lsp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=17.6 L=4 nf=2 ad=5.1 as=5.1 pd=21.16 ps=21.16
XM3p m3p m3p s3p vss sky130_fd_pr__nfet_01v8 W=80 L=4 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64
XR3Ap s3p vss vss sky130_fd_pr__res_high_po W=1 L=50
XR3Bp s3p vss vss sky130_fd_pr__res_high_po W=1 L=50
XM4p m5p m3p s4p vss sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
XR4p s4p vss vss sky130_fd_pr__res_high_po W=1 L=50
XM5p m5p m5p s5p vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XR5p vdd s5p vss sky130_fd_pr__res_high_po W=2 L=60
XM1p gp m5p s1p vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XR1p vdd s1p vss sky130_fd_pr__res_high_po W=2 L=60
XMLp lsp lsp gp gp sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32
XMKp lsp vbn skp vss sky130_fd_pr__nfet_01v8 W=6.4 L=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XRKp skp vss vss sky130_fd_pr__res_high_po W=1 L=230
XCP gp vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40


.ends rebar_gain
