.subckt aruwa_core rfin x y rfout trim3 trim2 trim1 trim0 vdd vss
xstage rfin x y z vg1 vg2 vss aruwa_stage
xbuffer z rfout vdd vss aruwa_buffer
xdac rfout iref trim3 trim2 trim1 trim0 vdd vss aruwa_dac
xbias x vg1 vg2 iref vdd vss aruwa_bias
xwell_y y vss aruwa_well_y
xwell_rfout rfout vss aruwa_well_rfout

* wire loads, plain capacitors that estimate the routing to the bias cell until
* it is drawn; the drawn cells bring their own from extraction
cw_vg1 vg1 vss 5f
cw_vg2 vg2 vss 5f
cw_iref iref vss 5f
.ends aruwa_core

* junctions of the wells to the substrate, which the extraction leaves out.
* the kit has no model of an n-well alone, so its isolbox model, with both
* inner terminals on the well's net, stands in for each. w and l are the
* outer edge of the n-well (w along x), which tools/well_check.py holds to
* the drawing

* n-well of M2, its bulk on y
.subckt aruwa_well_y y vss
xjunction y y vss isolbox w=21.22u l=7.94u
.ends aruwa_well_y

* deep n-well of M3, tied to rfout with the p-well inside it
.subckt aruwa_well_rfout rfout vss
xjunction rfout rfout vss isolbox w=25.1u l=7.78u
.ends aruwa_well_rfout
