v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Humlad level shifter} -160 -340 0 0 0.4 0.4 {}
T {Ratioed latch. The pull-downs see only VDDL on their gates,
so they are sized against weak long PMOS loads.} -160 -300 0 0 0.25 0.25 {}
T {on at VDDL 1.08 V, ss_cold} 50 -40 0 0 0.15 0.15 {}
T {input inverter on VDDL} 50 130 0 0 0.15 0.15 {}
T {weak, so the pull-down wins} 340 -140 0 0 0.15 0.15 {}
T {4x the latch PMOS at ss_cold} 340 130 0 0 0.15 0.15 {}
T {same as MP1} 620 -140 0 0 0.15 0.15 {}
T {same as MN1} 620 130 0 0 0.15 0.15 {}
T {small, light latch load} 840 -40 0 0 0.15 0.15 {}
T {predriver} 840 130 0 0 0.15 0.15 {}
T {0.36 pF line in 1.5 ns} 1080 -40 0 0 0.15 0.15 {}
T {output pull-down} 1080 130 0 0 0.15 0.15 {}
T {same as MP3} 840 520 0 0 0.15 0.15 {}
T {same as MN3} 840 690 0 0 0.15 0.15 {}
T {same as MP4} 1080 520 0 0 0.15 0.15 {}
T {same as MN4} 1080 690 0 0 0.15 0.15 {}
N -160 -160 20 -160 {lab=VDDL}
N 20 -160 20 -110 {lab=VDDL}
N -160 -200 320 -200 {lab=VDD}
N 320 -200 600 -200 {lab=VDD}
N 600 -200 820 -200 {lab=VDD}
N 820 -200 1060 -200 {lab=VDD}
N -160 200 20 200 {lab=VSS}
N 20 200 320 200 {lab=VSS}
N 320 200 600 200 {lab=VSS}
N 600 200 820 200 {lab=VSS}
N 820 200 1060 200 {lab=VSS}
N -160 20 -40 20 {lab=IN}
N -20 -80 -40 -80 {lab=IN}
N -40 -80 -40 20 {lab=IN}
N -40 20 -40 80 {lab=IN}
N -40 80 -20 80 {lab=IN}
N 20 -50 20 20 {lab=INB}
N 20 20 20 50 {lab=INB}
N 20 20 120 20 {lab=INB}
N 20 110 20 200 {lab=VSS}
N 320 -110 320 -200 {lab=VDD}
N 320 -50 320 -20 {lab=QB}
N 320 -20 320 50 {lab=QB}
N 320 110 320 200 {lab=VSS}
N 280 80 240 80 {lab=IN}
N 600 -110 600 -200 {lab=VDD}
N 600 -50 600 20 {lab=Q}
N 600 20 600 50 {lab=Q}
N 600 110 600 200 {lab=VSS}
N 560 80 520 80 {lab=INB}
N 360 -80 460 -80 {lab=Q}
N 460 -80 460 20 {lab=Q}
N 460 20 600 20 {lab=Q}
N 560 -80 500 -80 {lab=QB}
N 500 -80 500 -20 {lab=QB}
N 500 -20 320 -20 {lab=QB}
N 600 20 760 20 {lab=Q}
N 780 -80 760 -80 {lab=Q}
N 760 -80 760 20 {lab=Q}
N 760 20 760 80 {lab=Q}
N 760 80 780 80 {lab=Q}
N 820 -110 820 -200 {lab=VDD}
N 820 -50 820 20 {lab=NQ}
N 820 20 820 50 {lab=NQ}
N 820 110 820 200 {lab=VSS}
N 820 20 1000 20 {lab=NQ}
N 1020 -80 1000 -80 {lab=NQ}
N 1000 -80 1000 20 {lab=NQ}
N 1000 20 1000 80 {lab=NQ}
N 1000 80 1020 80 {lab=NQ}
N 1060 -110 1060 -200 {lab=VDD}
N 1060 -50 1060 20 {lab=OUT}
N 1060 20 1060 50 {lab=OUT}
N 1060 110 1060 200 {lab=VSS}
N 1060 20 1180 20 {lab=OUT}
N 780 360 820 360 {lab=VDD}
N 820 360 1060 360 {lab=VDD}
N 780 760 820 760 {lab=VSS}
N 820 760 1060 760 {lab=VSS}
N 700 580 760 580 {lab=QB}
N 780 480 760 480 {lab=QB}
N 760 480 760 580 {lab=QB}
N 760 580 760 640 {lab=QB}
N 760 640 780 640 {lab=QB}
N 820 450 820 360 {lab=VDD}
N 820 510 820 580 {lab=NQB}
N 820 580 820 610 {lab=NQB}
N 820 670 820 760 {lab=VSS}
N 820 580 1000 580 {lab=NQB}
N 1020 480 1000 480 {lab=NQB}
N 1000 480 1000 580 {lab=NQB}
N 1000 580 1000 640 {lab=NQB}
N 1000 640 1020 640 {lab=NQB}
N 1060 450 1060 360 {lab=VDD}
N 1060 510 1060 580 {lab=OUTB}
N 1060 580 1060 610 {lab=OUTB}
N 1060 670 1060 760 {lab=VSS}
N 1060 580 1180 580 {lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -80 0 1 {name=MP1 l=1.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -80 0 0 {name=MP2 l=1.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 80 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -80 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -80 0 0 {name=MP4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 80 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 480 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 480 0 0 {name=MP6 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 640 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l15 lab=INB}
C {lab_pin.sym} 240 80 0 0 {name=l16 lab=IN}
C {lab_pin.sym} 520 80 0 0 {name=l17 lab=INB}
C {lab_pin.sym} 700 580 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 780 360 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 780 760 0 0 {name=l20 lab=VSS}
C {iopin.sym} -160 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 -160 0 1 {name=p2 lab=VDDL}
C {iopin.sym} -160 200 0 1 {name=p3 lab=VSS}
C {iopin.sym} -160 20 0 1 {name=p4 lab=IN}
C {iopin.sym} 1180 20 0 0 {name=p5 lab=OUT}
C {iopin.sym} 1180 580 0 0 {name=p6 lab=OUTB}
C {lab_wire.sym} 500 -20 0 0 {name=l21 lab=QB}
C {lab_wire.sym} 740 20 0 0 {name=l22 lab=Q}
C {lab_wire.sym} 980 20 0 0 {name=l23 lab=NQ}
C {lab_wire.sym} 980 580 0 0 {name=l24 lab=NQB}
N 20 -80 20 -110 {lab=VDDL}
N 20 80 20 110 {lab=VSS}
N 320 -80 320 -110 {lab=VDD}
N 320 80 320 110 {lab=VSS}
N 600 -80 600 -110 {lab=VDD}
N 600 80 600 110 {lab=VSS}
N 820 -80 820 -110 {lab=VDD}
N 820 80 820 110 {lab=VSS}
N 1060 -80 1060 -110 {lab=VDD}
N 1060 80 1060 110 {lab=VSS}
N 820 480 820 450 {lab=VDD}
N 820 640 820 670 {lab=VSS}
N 1060 480 1060 450 {lab=VDD}
N 1060 640 1060 670 {lab=VSS}
