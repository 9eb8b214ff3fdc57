v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Humlad transmission gate} 100 -580 0 0 0.4 0.4 {}
T {EN high joins A and B} 100 -540 0 0 0.25 0.25 {}
T {the tree gate's PMOS, so the last level
and the share switch match the rest of the tree} 340 -440 0 0 0.15 0.15 {}
T {the tree gate's NMOS, about 1.5 kOhm at worst,
a tenth of the 15 kOhm line} 340 -70 0 0 0.15 0.15 {}
N 300 -400 300 -440 {lab=ENB}
N 300 -440 120 -440 {lab=ENB}
N 270 -360 270 -240 {lab=A}
N 270 -240 270 -120 {lab=A}
N 120 -240 270 -240 {lab=A}
N 330 -360 330 -240 {lab=B}
N 330 -240 330 -120 {lab=B}
N 330 -240 540 -240 {lab=B}
N 300 -80 300 0 {lab=EN}
N 120 0 300 0 {lab=EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -380 3 1 {name=MP l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 3 0 {name=MN l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -360 3 0 {name=l1 lab=VDD}
C {lab_pin.sym} 300 -120 1 0 {name=l2 lab=VSS}
C {iopin.sym} 120 -240 0 1 {name=p1 lab=A}
C {iopin.sym} 540 -240 0 0 {name=p2 lab=B}
C {iopin.sym} 120 0 0 1 {name=p3 lab=EN}
C {iopin.sym} 120 -440 0 1 {name=p4 lab=ENB}
C {iopin.sym} 120 -480 0 1 {name=p5 lab=VDD}
C {iopin.sym} 120 40 0 1 {name=p6 lab=VSS}
