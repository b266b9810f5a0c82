* well junctions for the well check's tests
.subckt aruwa_well_y y vss
xjunction y y vss isolbox w=21.22u l=7.94u
.ends aruwa_well_y

.subckt aruwa_well_rfout rfout vss
xjunction rfout rfout vss isolbox w=10u l=6u
.ends aruwa_well_rfout
