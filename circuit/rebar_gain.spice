* rebar_gain: the gain stage, drawn core and schematic bias leaf wired together (not a cell)

.subckt rebar_gain vdd vss inp inn gp gn vbp vbpc vbn vbnc
Xcore vdd vss inp inn tail foldn foldp gn gp lsn lsp lsr rebar_gain_core
Xgbias vdd vss tail foldn foldp gn gp lsn lsp lsr vbp vbpc vbn vbnc rebar_gain_bias

* The core's own wiring comes from its extracted layout, so its nets carry no estimated loads.
.ends rebar_gain
