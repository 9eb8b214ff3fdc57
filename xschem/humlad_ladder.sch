v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Humlad tap ladder} -560 -400 0 0 0.4 0.4 {}
T {Each rsil unit is 2 um x 16.59 um, 62.0 Ohm at typ (3.465 Ohm per um and 4.5 Ohm of heads in the kit's model).
62 Ohm puts 372 Ohm behind T26, which lets the fast range settle in 15 us at ss_hot, for 202 uA of string current.
The 2 um head holds five contacts (1.5 mA) for a drive point step, and the unit matches to 0.21 %.} -560 -350 0 0 0.2 0.2 {}
T {T0 to T1, 22 units} -560 -110 0 0 0.25 0.25 {}
T {T1 to T8, 4 units per step} -560 90 0 0 0.25 0.25 {}
T {T8 to T55, 2 units per step} -560 290 0 0 0.25 0.25 {}
T {T55 to T62, 4 units per step} -560 490 0 0 0.25 0.25 {}
T {T62 to T63, 20 units} -560 690 0 0 0.25 0.25 {}
T {Inner nodes of a step from Tk to Tk+1 are upk, halfk and dnk.
SUB is the body of every unit.} -560 860 0 0 0.2 0.2 {}
N 300 -130 300 -160 {lab=T0,top[1..21]
bus=true}
N 300 -70 300 -40 {lab=top[1..21],T1
bus=true}
N 300 70 300 40 {lab=T[1..7],up[1..7],half[1..7],dn[1..7]
bus=true}
N 300 130 300 160 {lab=up[1..7],half[1..7],dn[1..7],T[2..8]
bus=true}
N 300 270 300 240 {lab=T[8..54],half[8..54]
bus=true}
N 300 330 300 360 {lab=half[8..54],T[9..55]
bus=true}
N 300 470 300 440 {lab=T[55..61],up[55..61],half[55..61],dn[55..61]
bus=true}
N 300 530 300 560 {lab=up[55..61],half[55..61],dn[55..61],T[56..62]
bus=true}
N 300 670 300 640 {lab=T62,bot[1..19]
bus=true}
N 300 730 300 760 {lab=bot[1..19],T63
bus=true}
C {sg13g2_pr/rsil.sym} 300 -100 0 0 {name=R[1..22] w=2e-6 l=16.59e-6 model=rsil body=SUB spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 300 100 0 0 {name=R[23..50] w=2e-6 l=16.59e-6 model=rsil body=SUB spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 300 300 0 0 {name=R[51..144] w=2e-6 l=16.59e-6 model=rsil body=SUB spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 300 500 0 0 {name=R[145..172] w=2e-6 l=16.59e-6 model=rsil body=SUB spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 300 700 0 0 {name=R[173..192] w=2e-6 l=16.59e-6 model=rsil body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -160 0 0 {name=l1 lab=T0,top[1..21]}
C {lab_pin.sym} 300 -40 0 0 {name=l2 lab=top[1..21],T1}
C {lab_pin.sym} 300 40 0 0 {name=l3 lab=T[1..7],up[1..7],half[1..7],dn[1..7]}
C {lab_pin.sym} 300 160 0 0 {name=l4 lab=up[1..7],half[1..7],dn[1..7],T[2..8]}
C {lab_pin.sym} 300 240 0 0 {name=l5 lab=T[8..54],half[8..54]}
C {lab_pin.sym} 300 360 0 0 {name=l6 lab=half[8..54],T[9..55]}
C {lab_pin.sym} 300 440 0 0 {name=l7 lab=T[55..61],up[55..61],half[55..61],dn[55..61]}
C {lab_pin.sym} 300 560 0 0 {name=l8 lab=up[55..61],half[55..61],dn[55..61],T[56..62]}
C {lab_pin.sym} 300 640 0 0 {name=l9 lab=T62,bot[1..19]}
C {lab_pin.sym} 300 760 0 0 {name=l10 lab=bot[1..19],T63}
C {iopin.sym} 1000 -160 0 0 {name=p1 lab=T0}
C {iopin.sym} 1000 -140 0 0 {name=p2 lab=T1}
C {iopin.sym} 1000 -120 0 0 {name=p3 lab=T2}
C {iopin.sym} 1000 -100 0 0 {name=p4 lab=T3}
C {iopin.sym} 1000 -80 0 0 {name=p5 lab=T4}
C {iopin.sym} 1000 -60 0 0 {name=p6 lab=T5}
C {iopin.sym} 1000 -40 0 0 {name=p7 lab=T6}
C {iopin.sym} 1000 -20 0 0 {name=p8 lab=T7}
C {iopin.sym} 1000 0 0 0 {name=p9 lab=T8}
C {iopin.sym} 1000 20 0 0 {name=p10 lab=T9}
C {iopin.sym} 1000 40 0 0 {name=p11 lab=T10}
C {iopin.sym} 1000 60 0 0 {name=p12 lab=T11}
C {iopin.sym} 1000 80 0 0 {name=p13 lab=T12}
C {iopin.sym} 1000 100 0 0 {name=p14 lab=T13}
C {iopin.sym} 1000 120 0 0 {name=p15 lab=T14}
C {iopin.sym} 1000 140 0 0 {name=p16 lab=T15}
C {iopin.sym} 1000 160 0 0 {name=p17 lab=T16}
C {iopin.sym} 1000 180 0 0 {name=p18 lab=T17}
C {iopin.sym} 1000 200 0 0 {name=p19 lab=T18}
C {iopin.sym} 1000 220 0 0 {name=p20 lab=T19}
C {iopin.sym} 1000 240 0 0 {name=p21 lab=T20}
C {iopin.sym} 1000 260 0 0 {name=p22 lab=T21}
C {iopin.sym} 1000 280 0 0 {name=p23 lab=T22}
C {iopin.sym} 1000 300 0 0 {name=p24 lab=T23}
C {iopin.sym} 1000 320 0 0 {name=p25 lab=T24}
C {iopin.sym} 1000 340 0 0 {name=p26 lab=T25}
C {iopin.sym} 1000 360 0 0 {name=p27 lab=T26}
C {iopin.sym} 1000 380 0 0 {name=p28 lab=T27}
C {iopin.sym} 1000 400 0 0 {name=p29 lab=T28}
C {iopin.sym} 1000 420 0 0 {name=p30 lab=T29}
C {iopin.sym} 1000 440 0 0 {name=p31 lab=T30}
C {iopin.sym} 1000 460 0 0 {name=p32 lab=T31}
C {iopin.sym} 1120 -160 0 0 {name=p33 lab=T32}
C {iopin.sym} 1120 -140 0 0 {name=p34 lab=T33}
C {iopin.sym} 1120 -120 0 0 {name=p35 lab=T34}
C {iopin.sym} 1120 -100 0 0 {name=p36 lab=T35}
C {iopin.sym} 1120 -80 0 0 {name=p37 lab=T36}
C {iopin.sym} 1120 -60 0 0 {name=p38 lab=T37}
C {iopin.sym} 1120 -40 0 0 {name=p39 lab=T38}
C {iopin.sym} 1120 -20 0 0 {name=p40 lab=T39}
C {iopin.sym} 1120 0 0 0 {name=p41 lab=T40}
C {iopin.sym} 1120 20 0 0 {name=p42 lab=T41}
C {iopin.sym} 1120 40 0 0 {name=p43 lab=T42}
C {iopin.sym} 1120 60 0 0 {name=p44 lab=T43}
C {iopin.sym} 1120 80 0 0 {name=p45 lab=T44}
C {iopin.sym} 1120 100 0 0 {name=p46 lab=T45}
C {iopin.sym} 1120 120 0 0 {name=p47 lab=T46}
C {iopin.sym} 1120 140 0 0 {name=p48 lab=T47}
C {iopin.sym} 1120 160 0 0 {name=p49 lab=T48}
C {iopin.sym} 1120 180 0 0 {name=p50 lab=T49}
C {iopin.sym} 1120 200 0 0 {name=p51 lab=T50}
C {iopin.sym} 1120 220 0 0 {name=p52 lab=T51}
C {iopin.sym} 1120 240 0 0 {name=p53 lab=T52}
C {iopin.sym} 1120 260 0 0 {name=p54 lab=T53}
C {iopin.sym} 1120 280 0 0 {name=p55 lab=T54}
C {iopin.sym} 1120 300 0 0 {name=p56 lab=T55}
C {iopin.sym} 1120 320 0 0 {name=p57 lab=T56}
C {iopin.sym} 1120 340 0 0 {name=p58 lab=T57}
C {iopin.sym} 1120 360 0 0 {name=p59 lab=T58}
C {iopin.sym} 1120 380 0 0 {name=p60 lab=T59}
C {iopin.sym} 1120 400 0 0 {name=p61 lab=T60}
C {iopin.sym} 1120 420 0 0 {name=p62 lab=T61}
C {iopin.sym} 1120 440 0 0 {name=p63 lab=T62}
C {iopin.sym} 1120 460 0 0 {name=p64 lab=T63}
C {iopin.sym} 1000 520 0 0 {name=p65 lab=SUB}
