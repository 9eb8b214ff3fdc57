v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Humlad 2:1 analog mux} 100 -580 0 0 0.4 0.4 {}
T {S low passes A, S high passes B} 100 -540 0 0 0.25 0.25 {}
T {covers the NMOS fade above 2 V,
two fingers for 15 us at ss_hot} 340 -440 0 0 0.15 0.15 {}
T {0.48 kOhm with MPA at mid-rail,
2.9 kOhm through six levels} 340 -70 0 0 0.15 0.15 {}
T {same as MPA} 340 60 0 0 0.15 0.15 {}
T {same as MNA} 340 410 0 0 0.15 0.15 {}
N 300 -400 300 -440 {lab=S}
N 300 -440 120 -440 {lab=S}
N 270 -360 270 -240 {lab=A}
N 270 -240 270 -120 {lab=A}
N 120 -240 270 -240 {lab=A}
N 330 -360 330 -240 {lab=OUT}
N 330 -240 330 -120 {lab=OUT}
N 330 -240 420 -240 {lab=OUT}
N 300 -80 300 0 {lab=SB}
N 300 0 300 80 {lab=SB}
N 120 0 300 0 {lab=SB}
N 270 120 270 240 {lab=B}
N 270 240 270 360 {lab=B}
N 120 240 270 240 {lab=B}
N 330 120 330 240 {lab=OUT}
N 330 240 330 360 {lab=OUT}
N 330 240 420 240 {lab=OUT}
N 420 -240 420 0 {lab=OUT}
N 420 0 420 240 {lab=OUT}
N 420 0 540 0 {lab=OUT}
N 300 400 300 440 {lab=S}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -380 3 1 {name=MPA l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 3 0 {name=MNA l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 3 1 {name=MPB l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 380 3 0 {name=MNB l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -360 3 0 {name=l1 lab=VDD}
C {lab_pin.sym} 300 -120 1 0 {name=l2 lab=VSS}
C {lab_pin.sym} 300 120 3 0 {name=l3 lab=VDD}
C {lab_pin.sym} 300 360 1 0 {name=l4 lab=VSS}
C {lab_pin.sym} 300 440 0 0 {name=l5 lab=S}
C {iopin.sym} 120 -240 0 1 {name=p1 lab=A}
C {iopin.sym} 120 240 0 1 {name=p2 lab=B}
C {iopin.sym} 540 0 0 0 {name=p3 lab=OUT}
C {iopin.sym} 120 -440 0 1 {name=p4 lab=S}
C {iopin.sym} 120 0 0 1 {name=p5 lab=SB}
C {iopin.sym} 120 -480 0 1 {name=p6 lab=VDD}
C {iopin.sym} 120 480 0 1 {name=p7 lab=VSS}
