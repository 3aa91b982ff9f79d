* rebar_bolo_bias: 20 uA cascoded PMOS sources for the active and blind bolometers

.subckt rebar_bolo_bias vdd vss ibolo act blind

* The source devices (L=2.5) and the cascodes (L=0.5) share one gate line, which is also
* the ibolo pin. The long lvt device needs about 0.2 V more source-gate voltage than the
* short one at every corner, and that difference is the Vds of the source device. This
* lets the whole replica run on the 10 uA from ibolo and keeps the pin above 0.25 V.
* Every PMOS has its own well tied to its source, to avoid body effect on the gate line.

* replica at 10 uA
* two resistor units in series give 2R, so the heads scale with the body
XR1 vdd rep1 vss sky130_fd_pr__res_high_po W=2.85 L=265
XR2 rep1 srep vss sky130_fd_pr__res_high_po W=2.85 L=265
* one finger of the output device
XM1 drep ibolo srep srep sky130_fd_pr__pfet_01v8_lvt W=62.5 L=2.5 nf=1 ad=18.12 as=18.12 pd=125.6 ps=125.6
* half the output cascode, diode-connected through the pin
XM2 ibolo ibolo drep drep sky130_fd_pr__pfet_01v8_lvt W=120 L=0.5 nf=2 ad=34.8 as=34.8 pd=241.2 ps=241.2

* active source
* 30 kohm drops 0.61 V at tt and gives 0.66 pA/rtHz at ss_hot; W=2.85 for 0.13% matching
XR3 vdd sact vss sky130_fd_pr__res_high_po W=2.85 L=265
* 312 um2 for flicker, W/L=50 so the gate stays at 0.29 V or more at ss_cold
XM3 dact ibolo sact sact sky130_fd_pr__pfet_01v8_lvt W=125 L=2.5 nf=2 ad=36.25 as=36.25 pd=251.2 ps=251.2
* short and wide for low Vsg, which sets the Vds of XM3
XM4 act ibolo dact dact sky130_fd_pr__pfet_01v8_lvt W=240 L=0.5 nf=4 ad=69.6 as=69.6 pd=482.3 ps=482.3

* blind source
* same sizes as the active source
XR4 vdd sblind vss sky130_fd_pr__res_high_po W=2.85 L=265
XM5 dblind ibolo sblind sblind sky130_fd_pr__pfet_01v8_lvt W=125 L=2.5 nf=2 ad=36.25 as=36.25 pd=251.2 ps=251.2
XM6 blind ibolo dblind dblind sky130_fd_pr__pfet_01v8_lvt W=240 L=0.5 nf=4 ad=69.6 as=69.6 pd=482.3 ps=482.3

* We put no filter capacitor on the gate line. Its noise is common to both sources and
* cancels in act - blind, and 10 pF of MIM took only 13% off it at 100 kHz.

.ends rebar_bolo_bias
