v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname ntop=@ntop nbot=@nbot"
template="name=x1 ntop=1 nbot=1"
}
V {}
S {}
E {}
T {Ratio unit is 2 um x 64 um of rhigh (44 kOhm at typ).} -200 -260 0 0 0.25 0.25 {}
T {192 um per 3 units keeps the short side above 100 kOhm at bcs and -20 C,
and a resistor matches to 0.26 % or better.} 40 -120 0 0 0.2 0.2 {}
T {The 80 Ohm head term moves a ratio by under 1e-4.} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R1 w=2e-6 l="ntop*64e-6" model=rhigh body=SUB spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R2 w=2e-6 l="nbot*64e-6" model=rhigh body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=MID}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=BOT}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=TOP}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=BOT}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=MID}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=SUB}
