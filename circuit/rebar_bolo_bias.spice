* rebar_bolo_bias: 20 uA cascoded PMOS sources for the active and blind bolometers

.subckt rebar_bolo_bias vdd vss ibolo act blind

* The source devices (L=2.5) and the cascodes (L=0.5) share one gate line, which is also
* the ibolo pin. The pin sits one source-gate voltage and one degeneration drop below vdd,
* so every millivolt taken off the source device's Vsg goes into the resistor, where it
* lowers the noise. The cascode needs about 0.15 V less Vsg than the source device at every
* corner, and that difference (0.15 to 0.2 V) is the Vds of the source device.
* The replica carries its own half-size cascode, so XM1 sees the Vds of XM3 at every corner
* and the 1:2 ratio holds within 0.25 %.
* Every PMOS has its own well tied to its source, to avoid body effect on the gate line.

* replica at 10 uA
* two resistor units in series give 2R, so the heads scale with the body
XR1 vdd rep1 vss sky130_fd_pr__res_high_po W=2.85 L=311
XR2 rep1 srep vss sky130_fd_pr__res_high_po W=2.85 L=311
* half of XM3
XM1 drep ibolo srep srep sky130_fd_pr__pfet_01v8_lvt W=250 L=2.5 nf=4 ad=72.5 as=72.5 pd=502.32 ps=502.32
* half of XM4, diode-connected through the pin
XM2 ibolo ibolo drep drep sky130_fd_pr__pfet_01v8_lvt W=240 L=0.5 nf=4 ad=69.6 as=69.6 pd=482.32 ps=482.32

* active source
* 36 kohm drops 0.79 V at ss_cold with the pin at 0.27 V, and gives 0.69 pA/rtHz at ss_hot
XR3 vdd sact vss sky130_fd_pr__res_high_po W=2.85 L=311
* W/L=200 keeps Vsg at 0.66 V at ss_cold. A wider device would leave too little Vsg at
* ff_hot for XM1 and XM2 in series. 1250 um2 for flicker and matching.
XM3 dact ibolo sact sact sky130_fd_pr__pfet_01v8_lvt W=500 L=2.5 nf=8 ad=145 as=145 pd=1004.64 ps=1004.64
* short and wide for low Vsg, which sets the Vds of XM3. At ff_hot its Vsg is near 0.1 V,
* and L=0.5 keeps XM2 there 65 mV above Vdsat, where L=0.35 would not.
XM4 act ibolo dact dact sky130_fd_pr__pfet_01v8_lvt W=480 L=0.5 nf=8 ad=139.2 as=139.2 pd=964.64 ps=964.64

* blind source
* same sizes as the active source
XR4 vdd sblind vss sky130_fd_pr__res_high_po W=2.85 L=311
XM5 dblind ibolo sblind sblind sky130_fd_pr__pfet_01v8_lvt W=500 L=2.5 nf=8 ad=145 as=145 pd=1004.64 ps=1004.64
XM6 blind ibolo dblind dblind sky130_fd_pr__pfet_01v8_lvt W=480 L=0.5 nf=8 ad=139.2 as=139.2 pd=964.64 ps=964.64

* We put no filter capacitor on the gate line. Its noise is common to both sources and
* cancels in act - blind, and 10 pF of MIM took only 13% off it at 100 kHz.

.ends rebar_bolo_bias
