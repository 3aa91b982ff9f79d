* rebar_follower: low-offset unity follower, feedback through a diode-connected twin of the input device

.subckt rebar_follower vdd vss in out sense ibias

* bias mirror
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN pbias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS out ibias vss vss sky130_fd_pr__nfet_01v8 W=24 L=8 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48

* load of the input device
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=10 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMPL drive pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=10 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* input and feedback pair
XMI drive in tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMF sense sense tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* output stage
XMO out drive vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

* compensation
XRZ drive zero vss sky130_fd_pr__res_high_po W=0.69 L=56
XCC zero out sky130_fd_pr__cap_mim_m3_1 W=15 L=15

.ends
