* rebar_channel: one readout channel, the four leaf blocks and estimated wire loads
* The leaves come from their own files (circuit/rebar_*.spice), which every deck includes.

.subckt rebar_channel vdd vss iref bolo_act bolo_blind outp outn

Xbias vdd vss iref vbp vbpc vbn vbnc ibolo ifolp ifoln rebar_bias
Xbolo vdd vss ibolo bolo_act bolo_blind rebar_bolo_bias
Xgain vdd vss bolo_act bolo_blind gp gn vbp vbpc vbn vbnc rebar_gain
Xfolp vdd vss gp outp sensep ifolp rebar_follower
Xfoln vdd vss gn outn sensen ifoln rebar_follower

* follower loops closed through Tian probes
* Each probe is a 0 V source in the loop and a 0 A source into sense, so in every analysis but
* the loop bench, which sets their AC magnitudes, they are a wire and an open.
Vtianp outp sensep dc 0 ac 0
Itianp vss sensep dc 0 ac 0
Vtiann outn sensen dc 0 ac 0
Itiann vss sensen dc 0 ac 0

* estimated wire loads between the blocks; the drawn blocks' own wiring comes from their extraction
Cw_gp gp vss 30f
Cw_gn gn vss 30f
Cw_vbp vbp vss 50f
Cw_vbpc vbpc vss 50f
Cw_vbn vbn vss 50f
Cw_vbnc vbnc vss 50f

.ends rebar_channel
