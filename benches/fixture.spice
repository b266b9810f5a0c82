.include benches/pins.spice

* macro, double-bonded input, 100 fF mixer load
.param wire_l=0.5n wire_r=0.1
xbond pin rfin 0 bondwire l={wire_l} r={wire_r}
xdut rfin rfout trim3 trim2 trim1 trim0 vdd 0 aruwa
cmixer rfout 0 100f
