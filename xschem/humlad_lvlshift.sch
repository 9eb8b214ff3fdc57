v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ratioed latch: the pull-downs see only VDDL on their gates, so they are sized against weak long PMOS loads} -300 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
T {2/0.45, on at VDDL 1.08 V ss_cold} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {input inverter on VDDL} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=1.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VDD}
T {0.6/1.5, weak so the pull-down wins} 340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=VSS}
T {4/0.45, 4x the latch PMOS at ss_cold} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 l=1.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=VDD}
T {same as MP1} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=VSS}
T {same as MN1} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=NQ}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=VDD}
T {small predriver, light latch load} 940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=NQ}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
T {predriver} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=NQ}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=VDD}
T {6/0.45, 0.36 pF line in 1.5 ns} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=NQ}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=VSS}
T {2/0.45 output pull-down} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l42 lab=QB}
C {lab_pin.sym} 920 430 0 0 {name=l43 lab=NQB}
C {lab_pin.sym} 920 400 0 0 {name=l44 lab=VDD}
T {same as MP3} 940 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l45 lab=NQB}
C {lab_pin.sym} 880 600 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 920 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l48 lab=VSS}
T {same as MN3} 940 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP6 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l50 lab=NQB}
C {lab_pin.sym} 1220 430 0 0 {name=l51 lab=OUTB}
C {lab_pin.sym} 1220 400 0 0 {name=l52 lab=VDD}
T {same as MP4} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=OUTB}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=NQB}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=VSS}
T {same as MN4} 1240 640 0 0 0.15 0.15 {}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=VSS}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=IN}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=OUTB}
