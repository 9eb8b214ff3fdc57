v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -81 -6 0 0 0.3 0.3 {}
T {@name} 135 -192 0 0 0.2 0.2 {}
P 4 5 130 -180 -130 -180 -130 180 130 180 130 -180 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=VDD dir=inout}
L 7 -150 -150 -130 -150 {}
T {VDD} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=VSS dir=inout}
L 7 -150 -110 -130 -110 {}
T {VSS} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=FAST dir=inout}
L 7 -150 -70 -130 -70 {}
T {FAST} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=IBN0 dir=inout}
L 7 130 -170 150 -170 {}
T {IBN0} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=IBN1 dir=inout}
L 7 130 -150 150 -150 {}
T {IBN1} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=IBN2 dir=inout}
L 7 130 -130 150 -130 {}
T {IBN2} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=IBN3 dir=inout}
L 7 130 -110 150 -110 {}
T {IBN3} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=IBN4 dir=inout}
L 7 130 -90 150 -90 {}
T {IBN4} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=IBN5 dir=inout}
L 7 130 -70 150 -70 {}
T {IBN5} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=IBP0 dir=inout}
L 7 130 -30 150 -30 {}
T {IBP0} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=IBP1 dir=inout}
L 7 130 -10 150 -10 {}
T {IBP1} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=IBP2 dir=inout}
L 7 130 10 150 10 {}
T {IBP2} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=IBP3 dir=inout}
L 7 130 30 150 30 {}
T {IBP3} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=IBP4 dir=inout}
L 7 130 50 150 50 {}
T {IBP4} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=IBP5 dir=inout}
L 7 130 70 150 70 {}
T {IBP5} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=IBP6 dir=inout}
L 7 130 90 150 90 {}
T {IBP6} 125 86 0 1 0.2 0.2 {}
