RC divider and RC step for the ngspice session test
vin in 0 dc 1.0
r1 in mid 30k
r2 mid 0 10k
vstep step 0 pulse(0 1 10n 1p 1p 1u 2u)
r3 step out 1k
c1 out 0 1p
.end
