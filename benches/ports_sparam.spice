* 50 ohm ports behind 1 nF dc blocks, because the pins are not at 0 V
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 p1 pin 1n
cblock2 rfout p2 1n
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
