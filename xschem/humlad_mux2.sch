v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {S low passes A, S high passes B} -300 -140 0 0 0.3 0.3 {}
T {2.5/0.45 NMOS, 1 kOhm gate at mid-rail} -130 -60 0 0 0.15 0.15 {}
T {8/0.45 PMOS, fills the NMOS fade above 2 V} 240 -60 0 0 0.15 0.15 {}
T {same as MNA} -130 140 0 0 0.15 0.15 {}
T {same as MPA} 240 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNA l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPA l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=S}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNB l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=B}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=S}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MPB l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=B}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=SB}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=B}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=S}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=SB}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p7 lab=VSS}
