.subckt aruwa_core rfin x y rfout trim3 trim2 trim1 trim0 vdd vss
xstage rfin x y z vg1 vg2 vss aruwa_stage
xbuffer z rfout vdd vss aruwa_buffer
xdac rfout iref trim3 trim2 trim1 trim0 vdd vss aruwa_dac
xbias x vg1 vg2 iref vdd vss aruwa_bias

* wire loads, plain capacitors that estimate the routing between the cells and out
* to the coil pads until that routing is drawn; what lies inside a drawn cell comes
* from its extraction
cw_rfin rfin vss 10f
cw_x x vss 15f
cw_y y vss 8f
cw_z z vss 5f
cw_rfout rfout vss 15f
cw_vg1 vg1 vss 5f
cw_vg2 vg2 vss 5f
cw_iref iref vss 5f
.ends aruwa_core
