* Gamma references of the benches, each through its 1 kOhm source resistance

vr0 r0 0 2.7
vr1 r1 0 2.425
vr2 r2 0 2.075
vr3 r3 0 1.775
vr4 r4 0 1.2
vr5 r5 0 0.9
vr6 r6 0 0.55
vr7 r7 0 0.3
rin0 r0 vin0 1k
rin1 r1 vin1 1k
rin2 r2 vin2 1k
rin3 r3 vin3 1k
rin4 r4 vin4 1k
rin5 r5 vin5 1k
rin6 r6 vin6 1k
rin7 r7 vin7 1k
