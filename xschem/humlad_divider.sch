v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname ntop=@ntop nbot=@nbot"
template="name=x1 ntop=1 nbot=1"
}
V {}
S {}
E {}
T {Humlad ratio divider} -360 -320 0 0 0.4 0.4 {}
T {Ratio unit is 2 um x 64 um of rhigh (44 kOhm at typ).} -360 -280 0 0 0.25 0.25 {}
T {192 um per 3 units keeps the short side above 100 kOhm at bcs and -20 C,
and a resistor matches to 0.26 % or better.} -360 -250 0 0 0.2 0.2 {}
T {The 80 Ohm head term moves a ratio by under 1e-4.} -360 280 0 0 0.2 0.2 {}
T {ntop ratio units} -170 -110 0 0 0.2 0.2 {}
T {nbot ratio units} -170 90 0 0 0.2 0.2 {}
T {body of R1 and R2} -120 233 0 0 0.2 0.2 {}
N 0 -130 0 -180 {lab=TOP}
N 0 -180 -160 -180 {lab=TOP}
N 0 -70 0 0 {lab=MID}
N 0 0 0 70 {lab=MID}
N 0 0 160 0 {lab=MID}
N 0 130 0 180 {lab=BOT}
N 0 180 -160 180 {lab=BOT}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R1 w=2e-6 l="ntop*64e-6" model=rhigh body=SUB spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R2 w=2e-6 l="nbot*64e-6" model=rhigh body=SUB spiceprefix=X b=0 m=1}
C {iopin.sym} -160 -180 0 1 {name=p1 lab=TOP}
C {iopin.sym} -160 180 0 1 {name=p2 lab=BOT}
C {iopin.sym} 160 0 0 0 {name=p3 lab=MID}
C {iopin.sym} -160 240 0 1 {name=p4 lab=SUB}
