* noiseless 50 ohm source and load, so that nf is referred to 290 K in the bench
vsource ps 0 dc 0 ac 1
rsource ps p1 50 noisy=0
cblock1 p1 pin 1n
cblock2 rfout p2 1n
rload p2 0 50 noisy=0
