# sizes of aruwa_dac, read by tools/gen_dac.tcl and layout/aruwa_dac.tcl
set base_units 6
set bit_units {1 2 4 8}

# micrometres
set unit_finger 0.55
set unit_fingers 30
set unit_length 0.13
set cascode_finger 5.0
set cascode_fingers 2
set cascode_length 1.0
set filter_width 0.5
set filter_length 19.0
set decouple_side 20.0
