.subckt aruwa_core rfin x y rfout trim3 trim2 trim1 trim0 vdd vss
xstage rfin x y z vg1 vg2 vss aruwa_stage
xbuffer z rfout vdd vss aruwa_buffer
xdac rfout iref trim3 trim2 trim1 trim0 vdd vss aruwa_dac
xbias x vg1 vg2 iref vdd vss aruwa_bias

* wire loads, plain capacitors that estimate the routing to the bias cell until
* it is drawn; the drawn cells bring their own from extraction
cw_vg1 vg1 vss 5f
cw_vg2 vg2 vss 5f
cw_iref iref vss 5f
.ends aruwa_core
