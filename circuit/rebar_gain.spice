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

* folding sinks, 14.7 bias units each, L = 2 for flicker area
XMSN foldn vbn ssn vss sky130_fd_pr__nfet_01v8 W=235.5 L=2 nf=16 ad=68.30 as=68.30 pd=480.28 ps=480.28
XRSN ssn vss vss sky130_fd_pr__res_high_po W=5.73 L=34.72
* 2 kohm, 0.3 V, cuts the sinks' flicker and thermal noise, limited by MD's drain at ff_hot
XMSP foldp vbn ssp vss sky130_fd_pr__nfet_01v8 W=235.5 L=2 nf=16 ad=68.30 as=68.30 pd=480.28 ps=480.28
XRSP ssp vss vss sky130_fd_pr__res_high_po W=5.73 L=34.72

* NMOS cascodes, weak inversion for the most gm, L = 1 for flicker
XMCN gn vbnc foldn vss sky130_fd_pr__nfet_01v8 W=25.6 L=1 nf=2 ad=7.42 as=7.42 pd=52.36 ps=52.36
XMCP gp vbnc foldp vss sky130_fd_pr__nfet_01v8 W=25.6 L=1 nf=2 ad=7.42 as=7.42 pd=52.36 ps=52.36

* level-shift sink bias, 4 uA
* lsn sits only 0.34 V above vss at ss_cold, so the level-shift sinks cannot take the 0.3 V
* degeneration of vbn. They get their own 0.1 V mirror, fed from a 0.4-unit PMOS copy.
XMKB kc vbp kbs vdd sky130_fd_pr__pfet_01v8_lvt W=6.4 L=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
XRKB vdd kbs vss sky130_fd_pr__res_high_po W=1 L=150
XMKBC kg vbpc kc vdd sky130_fd_pr__pfet_01v8_lvt W=6.4 L=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMKD kg kg skd vss sky130_fd_pr__nfet_01v8 W=25.6 L=2 nf=2 ad=7.42 as=7.42 pd=52.36 ps=52.36
XRKD skd vss vss sky130_fd_pr__res_high_po W=1 L=75

* composite load, side n
XM2n m3n lsn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gm/ID 2.8 to 3.5 over the corners for HD3, L = 4 like MD's regime as far as HD3 allows
XM3n m3n m3n s3n vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=23.20 as=23.20 pd=164.64 ps=164.64
* low-threshold NMOS, 0.2 V less under M2 than nfet_01v8, which M2 needs at 1.71 V
XR3n s3n vss vss sky130_fd_pr__res_high_po W=1 L=20
* a1 = 1, 6.7 kohm or 0.16 V, the most M2's drain can spare on the swing at ss_cold
XM4n m5n m3n s4n vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=23.20 as=23.20 pd=164.64 ps=164.64
XR4n s4n vss vss sky130_fd_pr__res_high_po W=1 L=20
XM5n m5n m5n s5n vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=8 ad=27.84 as=27.84 pd=196.64 ps=196.64
XR5n vdd s5n vss sky130_fd_pr__res_high_po W=2 L=55
XM1n gn m5n s1n vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=8 ad=27.84 as=27.84 pd=196.64 ps=196.64
XR1n vdd s1n vss sky130_fd_pr__res_high_po W=2 L=55
* a2 = 1, 9.2 kohm or 0.21 V against flicker, W/L = 48 for 0.1 V of margin on M1 at ss_cold
XMLn lsn lsn gn gn sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* level shift in its own well, puts the output at 1.1 to 1.3 V, inside the follower's input range
XMKn lsn kg skn vss sky130_fd_pr__nfet_01v8 W=25.6 L=2 nf=2 ad=7.42 as=7.42 pd=52.36 ps=52.36
XRKn skn vss vss sky130_fd_pr__res_high_po W=1 L=75
XCN gn vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40
* output pole near 4 MHz keeps the composite loop clear of its inner poles

* composite load, side p
XM2p m3p lsp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3p m3p m3p s3p vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=23.20 as=23.20 pd=164.64 ps=164.64
XR3p s3p vss vss sky130_fd_pr__res_high_po W=1 L=20
XM4p m5p m3p s4p vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=23.20 as=23.20 pd=164.64 ps=164.64
XR4p s4p vss vss sky130_fd_pr__res_high_po W=1 L=20
XM5p m5p m5p s5p vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=8 ad=27.84 as=27.84 pd=196.64 ps=196.64
XR5p vdd s5p vss sky130_fd_pr__res_high_po W=2 L=55
XM1p gp m5p s1p vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=8 ad=27.84 as=27.84 pd=196.64 ps=196.64
XR1p vdd s1p vss sky130_fd_pr__res_high_po W=2 L=55
XMLp lsp lsp gp gp sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMKp lsp kg skp vss sky130_fd_pr__nfet_01v8 W=25.6 L=2 nf=2 ad=7.42 as=7.42 pd=52.36 ps=52.36
XRKp skp vss vss sky130_fd_pr__res_high_po W=1 L=75
XCP gp vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40

.ends rebar_gain
