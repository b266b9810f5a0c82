# sizes of aruwa_dac, read by tools/gen_dac.tcl and layout/aruwa_dac.tcl
# a cell is the unit of the array; the LSB is two cells, so the base is 9 LSB
set base_cells 18
set bit_cells {2 4 8 16}

# micrometres
set cell_finger 1.5
set cell_fingers 4
set cell_length 0.13
set reference_fingers 2
set filter_width 0.5
set filter_length 19.0
set decouple_side 20.0
set decouple_vbn_units 8
set inverter_n_width 0.5
set inverter_p_width 1.0
set pass_width 1.0
set pulldown_width 0.5
set switch_length 0.13

# layout only
set dummy_fingers 4
# percent of the finger width under contacts; two contacts still fit at 30
set cell_contact_cover 30
set rfout_bus_width 4.0
