* coil with a Q of 10 at 3.1 and 8 GHz: rs sets the dc resistance (1.40 ohm
* for each nH) and rp stands for the substrate loss and its noise
.param coil_w1={6.283185e9*3.1} coil_w2={6.283185e9*8}
.subckt coil a b l=1n
lcoil a mid {l}
rs mid b {0.1*l*coil_w1*coil_w2/(coil_w1 + coil_w2)}
rp a b {l*(coil_w1 + coil_w2)/0.1}
.ends coil

* double-bonded rf input: 0.5 nH and 0.1 ohm, with the pad's 50 fF at the die side
.subckt bondwire pin pad vss l=0.5n r=0.1
lwire pin mid {l}
rwire mid pad {r}
cpad pad vss 50f
.ends bondwire
