unit_flicker: gate-referred noise of single nfet_01v8 and pfet_01v8_lvt devices

.param vds_hold=0.9

Vdd vdd 0 {vdd}

* nfet 10/2 at 5 uA
* A slow VCVS loop moves the gate until the drain sits at vds_hold. The 1e12 ohm and 1 F
* filter opens the loop above a microhertz, and its parts are noiseless, so inoise_spectrum
* holds the device alone.
XMN1 dn1 gn1 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
In1 vdd dn1 5u
En1 fbn1 0 dn1 refn 100
Rn1 fbn1 gn1 1e12 noisy=0
Cn1 gn1 inn1 1
Vinn1 inn1 0 dc 0 ac 1

* pfet 10/2 at 5 uA
XMP1 dp1 gp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Ip1 dp1 0 5u
Ep1 fbp1 0 dp1 refp 100
Rp1 fbp1 gp1 1e12 noisy=0
Cp1 gp1 inp1 1
Vinp1 inp1 0 dc 0 ac 1

* nfet 40/4 at 20 uA
XMN2 dn2 gn2 0 0 sky130_fd_pr__nfet_01v8 W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
In2 vdd dn2 20u
En2 fbn2 0 dn2 refn 100
Rn2 fbn2 gn2 1e12 noisy=0
Cn2 gn2 inn2 1
Vinn2 inn2 0 dc 0 ac 1

* pfet 40/4 at 20 uA
XMP2 dp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ip2 dp2 0 20u
Ep2 fbp2 0 dp2 refp 100
Rp2 fbp2 gp2 1e12 noisy=0
Cp2 gp2 inp2 1
Vinp2 inp2 0 dc 0 ac 1

* drain targets
Vrefn refn 0 {vds_hold}
Vrefp refp 0 {vdd-vds_hold}

.control
set num_threads=1

op
let nfet_gm_us = @m.xmn1.msky130_fd_pr__nfet_01v8[gm]*1e6
let pfet_gm_us = @m.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let nfet_w40_gm_us = @m.xmn2.msky130_fd_pr__nfet_01v8[gm]*1e6
let pfet_w40_gm_us = @m.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let nfet_id_ua = @m.xmn1.msky130_fd_pr__nfet_01v8[id]*1e6
let pfet_id_ua = @m.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let nfet_vds = v(dn1)
let pfet_vsd = v(vdd) - v(dp1)
print nfet_gm_us pfet_gm_us nfet_w40_gm_us pfet_w40_gm_us nfet_id_ua pfet_id_ua nfet_vds pfet_vsd

* 10 points a decade from 100 Hz, so index 10 is 1 kHz and index 30 is 100 kHz
noise v(dn1) Vinn1 dec 10 100 1meg
setplot noise1
let nfet_vn_1k_nv = inoise_spectrum[10]*1e9
let nfet_vn_100k_nv = inoise_spectrum[30]*1e9
let nfet_k_v2um2 = inoise_spectrum[10]^2*10*2*1e3
print nfet_vn_1k_nv nfet_vn_100k_nv nfet_k_v2um2

noise v(dp1) Vinp1 dec 10 100 1meg
setplot noise3
let pfet_vn_1k_nv = inoise_spectrum[10]*1e9
let pfet_vn_100k_nv = inoise_spectrum[30]*1e9
let pfet_k_v2um2 = inoise_spectrum[10]^2*10*2*1e3
print pfet_vn_1k_nv pfet_vn_100k_nv pfet_k_v2um2

noise v(dn2) Vinn2 dec 10 100 1meg
setplot noise5
let nfet_w40_vn_1k_nv = inoise_spectrum[10]*1e9
let nfet_w40_vn_100k_nv = inoise_spectrum[30]*1e9
let nfet_w40_k_v2um2 = inoise_spectrum[10]^2*40*4*1e3
print nfet_w40_vn_1k_nv nfet_w40_vn_100k_nv nfet_w40_k_v2um2

noise v(dp2) Vinp2 dec 10 100 1meg
setplot noise7
let pfet_w40_vn_1k_nv = inoise_spectrum[10]*1e9
let pfet_w40_vn_100k_nv = inoise_spectrum[30]*1e9
let pfet_w40_k_v2um2 = inoise_spectrum[10]^2*40*4*1e3
print pfet_w40_vn_1k_nv pfet_w40_vn_100k_nv pfet_w40_k_v2um2
.endc

.end
