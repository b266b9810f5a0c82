.subckt aruwa rfin rfout trim3 trim2 trim1 trim0 vdd vss
xcore rfin x y rfout trim3 trim2 trim1 trim0 vdd vss aruwa_core

* coils
xls rfin vss coil l=10n
xlc vdd x coil l=20n
xle x y coil l=8n
.ends aruwa
