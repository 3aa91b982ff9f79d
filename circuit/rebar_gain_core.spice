* rebar_gain_core: input pair and composite PMOS loads of the gain stage (drawn)
* G = (gm/I of MD) / (gm/I of M2) * (ID / I2), after V. Michal, "Design of CMOS analog integrated
* circuits as readout electronics for High-TC superconductor and semiconductor terahertz bolometric
* sensors", sections 5.3.4 and 5.5. Side p (output gp) is driven by inn, side n by inp.

.subckt rebar_gain_core vdd vss inp inn tail foldn foldp gn gp lsn lsp lsr

* input pair
XMDN foldn inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=16 ad=116 as=116 pd=809.28 ps=809.28
* gm/ID near 12 at 130 uA, L = 2 halves gds against the cascode, Cgg near 4 pF (4 MHz with 10 kohm)
XMDP foldp inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=16 ad=116 as=116 pd=809.28 ps=809.28

* composite load, side n
XM2n m3n lsn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L = 3, near enough to MD's inversion level that the process term of r goes, since the
* common-mode servo keeps HD3 low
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

* composite load, side p
XM2p m3p lsp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica of M2 for the common-mode servo, placed between M2n and M2p
XM2r lsr lsr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3p m3p m3p s3p vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=23.20 as=23.20 pd=164.64 ps=164.64
XR3p s3p vss vss sky130_fd_pr__res_high_po W=1 L=20
XM4p m5p m3p s4p vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=23.20 as=23.20 pd=164.64 ps=164.64
XR4p s4p vss vss sky130_fd_pr__res_high_po W=1 L=20
XM5p m5p m5p s5p vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=8 ad=27.84 as=27.84 pd=196.64 ps=196.64
XR5p vdd s5p vss sky130_fd_pr__res_high_po W=2 L=55
XM1p gp m5p s1p vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=8 ad=27.84 as=27.84 pd=196.64 ps=196.64
XR1p vdd s1p vss sky130_fd_pr__res_high_po W=2 L=55

.ends rebar_gain_core
