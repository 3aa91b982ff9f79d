* rebar_gain: the gain stage, drawn core and schematic bias leaf wired together (not a cell)

.subckt rebar_gain vdd vss inp inn gp gn vbp vbpc vbn vbnc
Xcore vdd vss inp inn tail foldn foldp gn gp lsn lsp lsr rebar_gain_core
Xgbias vdd vss tail foldn foldp gn gp lsn lsp lsr vbp vbpc vbn vbnc bgn bgp rebar_gain_bias

* booster loops closed through Tian probes, a wire and an open but in the boost bench
Vtianbn foldn bgn dc 0 ac 0
Itianbn vss bgn dc 0 ac 0
Vtianbp foldp bgp dc 0 ac 0
Itianbp vss bgp dc 0 ac 0

* The core's own wiring comes from its extracted layout, so its nets carry no estimated loads.
.ends rebar_gain
