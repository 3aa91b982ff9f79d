* rebar_gain_core: input pair and composite PMOS loads of the gain stage (drawn)
* G = (gm/I of MD) / (gm/I of M2) * (ID / I2), after V. Michal, "Design of CMOS analog integrated
* circuits as readout electronics for High-TC superconductor and semiconductor terahertz bolometric
* sensors", sections 5.3.4 and 5.5. Side p (output gp) is driven by inn, side n by inp.

.subckt rebar_gain_core vdd vss inp inn tail foldn foldp gn gp lsn lsp lsr

* input pair
XMDN foldn inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=16 ad=116 as=116 pd=809.28 ps=809.28
* gm/ID near 12 at 126 uA, L = 2 halves gds against the cascode, Cgg near 4 pF (4 MHz with 10 kohm)
XMDP foldp inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=16 ad=116 as=116 pd=809.28 ps=809.28

* sense devices and the servo's replica, one row
XM2n m3n lsn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* W/L = 2.5. Closer to MD's inversion level than 1.5, so the process term of r shrinks, and the
* common-mode servo keeps HD3 low. W/L = 3 lowers I2 and the cascode's gm so far that the
* folding node's loss grows more at 85 C than r gains.
XM2r lsr lsr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* full size, between M2n and M2p, so its Vsg matches theirs
XM2p m3p lsp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* composite load, side n
XM3n m3n m3n s3n vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=4 ad=23.20 as=23.20 pd=162.32 ps=162.32
* low-threshold NMOS, 0.2 V less under M2 than nfet_01v8, which M2 needs at 1.71 V
XR3n s3n vss vss sky130_fd_pr__res_high_po W=2 L=40
* a1 = 1, 6.7 kohm. W = 2 halves the resistors' share of the gain's sigma.
XM4n m5n m3n s4n vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=4 ad=23.20 as=23.20 pd=162.32 ps=162.32
XR4n s4n vss vss sky130_fd_pr__res_high_po W=2 L=40
XM5n m5n m5n s5n vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32
XR5n vdd s5n vss sky130_fd_pr__res_high_po W=4 L=110
* a2 = 1, 9.2 kohm against flicker, W = 4 for matching
XM1n gn m5n s1n vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32
* W/L = 48 for M1's drain room at ss_cold. L = 4 would put the m5n pole under the output pole.
XR1n vdd s1n vss sky130_fd_pr__res_high_po W=4 L=110

* composite load, side p
XM3p m3p m3p s3p vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=4 ad=23.20 as=23.20 pd=162.32 ps=162.32
XR3p s3p vss vss sky130_fd_pr__res_high_po W=2 L=40
XM4p m5p m3p s4p vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=4 ad=23.20 as=23.20 pd=162.32 ps=162.32
XR4p s4p vss vss sky130_fd_pr__res_high_po W=2 L=40
XM5p m5p m5p s5p vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32
XR5p vdd s5p vss sky130_fd_pr__res_high_po W=4 L=110
XM1p gp m5p s1p vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32
XR1p vdd s1p vss sky130_fd_pr__res_high_po W=4 L=110

.ends rebar_gain_core
