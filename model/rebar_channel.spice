* rebar_channel as its Verilog-A model, pin for pin with the transistor channel
* Load build/osdi/rebar.osdi first; the .model card rebar_model comes from the model bench.

.subckt rebar_channel vdd vss iref bolo_act bolo_blind outp outn
Nchan vdd vss iref bolo_act bolo_blind outp outn rebar_model
.ends rebar_channel
