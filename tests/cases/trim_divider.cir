* trim divider for the ngspice reader
.param trim0=0 trim1=0 trim2=0 trim3=0
.param code={trim0 + 2*trim1 + 4*trim2 + 8*trim3}
.param spread=0
.param mismatch={spread*agauss(0, 1, 1)}
vin in 0 dc 1
eamp mid 0 in 0 6
r1 mid out 1000 tc1=0.002
r2 out 0 {(500 + 100*code)*(1 + mismatch)}
.end
