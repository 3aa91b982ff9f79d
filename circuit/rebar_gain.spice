* rebar_gain: the gain stage, drawn core and schematic bias leaf wired together (not a cell)

.subckt rebar_gain vdd vss inp inn gp gn vbp vbpc vbn vbnc
Xcore vdd vss inp inn tail foldn foldp gn gp lsn lsp lsr rebar_gain_core
Xgbias vdd vss tail foldn foldp gn gp lsn lsp lsr vbp vbpc vbn vbnc rebar_gain_bias

* estimated loads of the routes between the core and the bias leaf
Cw_tail tail vss 40f
Cw_foldn foldn vss 30f
Cw_foldp foldp vss 30f
Cw_lsn lsn vss 20f
Cw_lsp lsp vss 20f
Cw_lsr lsr vss 20f
.ends rebar_gain
