# The DAC generator swapped PMOS drain and source

The kit's PMOS symbol has its source at the top, and the first version of tools/gen_dac.tcl labelled the top
pin as drain, so every PMOS in the inverters and transmission gates came out reversed. The generator's MOS
routine now places the labels by device type.

The figures come from block runs of the cell alone, with ideal stand-ins for its neighbours, made while it was designed and not kept in the project.
