* coil with a Q of 10 at 6 GHz, which also gives its dc resistance
.subckt coil a b l=1n
lcoil a mid {l}
rcoil mid b {6.283185e9*6*l/10}
.ends coil

* double-bonded rf input: 0.5 nH and 0.1 ohm, with the pad's 50 fF at the die side
.subckt bondwire pin pad vss l=0.5n r=0.1
lwire pin mid {l}
rwire mid pad {r}
cpad pad vss 50f
.ends bondwire
