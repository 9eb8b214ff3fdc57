v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Humlad PMOS-input buffer} -200 -680 0 0 0.4 0.4 {}
T {Miller buffer with a floating class-AB output. IB is sunk from the cell.
Mirror unit is 0.5 uA at IB = 2.5 uA, 4/4 for NMOS and 8/4 for PMOS.} -200 -630 0 0 0.25 0.25 {}
T {Every device of a translinear loop (MNO, MNS1, MNS2, MNF and the PMOS set) has the same finger width,
because narrow fingers shift the threshold and the 40 uA quiescent current is exponential in it.} -200 -570 0 0 0.2 0.2 {}
T {Any mismatch between the source into gp and the sink from gn flows in the first stage and is divided
only by gm1, so MTOP, MBOT and their references are large.
MTOP, MSRCN and MREF stay at three plain units. A 48/8 version lowered their share of the offset,
but the macro then lost its operating point in an ss_cold sample that converges with plain units.} -200 -530 0 0 0.2 0.2 {}
T {IB diode, 5 units of 0.5 uA} -150 -280 0 0 0.15 0.15 {}
T {cascode bias, 5 units} -150 -140 0 0 0.15 0.15 {}
T {NMOS reference 1.5 uA} 270 -280 0 0 0.15 0.15 {}
T {keeps MBOT equal to MTOP} 270 -140 0 0 0.15 0.15 {}
T {mirror diode,
long for low gm/Id} 150 300 0 0 0.15 0.15 {}
T {MPO density at 1.5 uA} 390 -262 0 0 0.15 0.15 {}
T {twice MPF} 400 -160 0 0 0.15 0.15 {}
T {P stack, same as MBOT} 510 300 0 0 0.15 0.15 {}
T {N stack 1.5 uA} 750 -280 0 0 0.15 0.15 {}
T {twice MNF} 640 160 0 0 0.15 0.15 {}
T {MNO density at 1.5 uA} 620 300 0 0 0.15 0.15 {}
T {tail 4 uA, 8 units} 1080 -280 0 0 0.15 0.15 {}
T {80 um2 for 0.7 mV sigma, bulk at
source for headroom at 1.475 V} 780 -20 0 0 0.15 0.15 {}
T {same as M1} 1170 -20 0 0 0.15 0.15 {}
T {576 um2 load, its mismatch
divided by gm1 only} 830 300 0 0 0.15 0.15 {}
T {same as M3} 1170 300 0 0 0.15 0.15 {}
T {floating pair source 1.5 uA} 1410 -280 0 0 0.15 0.15 {}
T {floating class-AB control} 1410 -20 0 0 0.15 0.15 {}
T {same as MNF} 1650 -15 0 0 0.15 0.15 {}
T {floating pair sink,
long for low gm/Id} 1410 300 0 0 0.15 0.15 {}
T {weak inversion at 40 uA,
2 mA peak} 1950 -280 0 0 0.15 0.15 {}
T {same as MPO} 1950 300 0 0 0.15 0.15 {}
T {half of Cc, 4.5 pF} 1860 -200 0 0 0.15 0.15 {}
T {half of Cc, 4.5 pF} 1860 70 0 0 0.15 0.15 {}
N -200 -400 20 -400 {lab=VDD}
N 20 -400 260 -400 {lab=VDD}
N 260 -400 500 -400 {lab=VDD}
N 500 -400 740 -400 {lab=VDD}
N 740 -400 1070 -400 {lab=VDD}
N 1070 -400 1400 -400 {lab=VDD}
N 1400 -400 1940 -400 {lab=VDD}
N 20 -350 20 -400 {lab=VDD}
N 260 -350 260 -400 {lab=VDD}
N 500 -350 500 -400 {lab=VDD}
N 740 -350 740 -400 {lab=VDD}
N 1070 -350 1070 -400 {lab=VDD}
N 1400 -350 1400 -400 {lab=VDD}
N 1940 -350 1940 -400 {lab=VDD}
N 20 -320 20 -350 {lab=VDD}
N 260 -320 260 -350 {lab=VDD}
N 500 -320 500 -350 {lab=VDD}
N 740 -320 740 -350 {lab=VDD}
N 1070 -320 1070 -350 {lab=VDD}
N 1400 -320 1400 -350 {lab=VDD}
N 1940 -320 1940 -350 {lab=VDD}
N -200 360 260 360 {lab=VSS}
N 260 360 500 360 {lab=VSS}
N 500 360 740 360 {lab=VSS}
N 740 360 980 360 {lab=VSS}
N 980 360 1160 360 {lab=VSS}
N 1160 360 1400 360 {lab=VSS}
N 1400 360 1940 360 {lab=VSS}
N 260 290 260 360 {lab=VSS}
N 500 290 500 360 {lab=VSS}
N 740 290 740 360 {lab=VSS}
N 980 290 980 360 {lab=VSS}
N 1160 290 1160 360 {lab=VSS}
N 1400 290 1400 360 {lab=VSS}
N 1940 290 1940 360 {lab=VSS}
N 260 260 260 290 {lab=VSS}
N 500 260 500 290 {lab=VSS}
N 740 260 740 290 {lab=VSS}
N 980 260 980 290 {lab=VSS}
N 1160 260 1160 290 {lab=VSS}
N 1400 260 1400 290 {lab=VSS}
N 1940 260 1940 290 {lab=VSS}
N 20 -290 20 -250 {lab=pbias}
N 20 -250 20 -210 {lab=pbias}
N 60 -320 80 -320 {lab=pbias}
N 80 -320 80 -250 {lab=pbias}
N 80 -250 20 -250 {lab=pbias}
N 80 -320 220 -320 {lab=pbias}
N 700 -320 680 -320 {lab=pbias}
N 1030 -320 1010 -320 {lab=pbias}
N 1360 -320 1340 -320 {lab=pbias}
N -200 -100 20 -100 {lab=IB}
N 20 -150 20 -100 {lab=IB}
N 20 -100 80 -100 {lab=IB}
N 60 -180 80 -180 {lab=IB}
N 80 -180 80 -100 {lab=IB}
N 80 -100 200 -100 {lab=IB}
N 200 -100 200 -180 {lab=IB}
N 200 -180 220 -180 {lab=IB}
N 260 -290 260 -210 {lab=refc}
N 260 -150 260 200 {lab=nref}
N 260 200 260 230 {lab=nref}
N 300 260 320 260 {lab=nref}
N 320 260 320 200 {lab=nref}
N 320 200 260 200 {lab=nref}
N 320 260 460 260 {lab=nref}
N 1360 260 1340 260 {lab=nref}
N 500 -290 500 -250 {lab=pb1}
N 500 -250 500 -230 {lab=pb1}
N 540 -320 560 -320 {lab=pb1}
N 560 -320 560 -250 {lab=pb1}
N 560 -250 500 -250 {lab=pb1}
N 500 -170 500 -130 {lab=vbp}
N 500 -130 500 230 {lab=vbp}
N 540 -200 560 -200 {lab=vbp}
N 560 -200 560 -130 {lab=vbp}
N 560 -130 500 -130 {lab=vbp}
N 1680 -60 1700 -60 {lab=vbp}
N 740 -290 740 60 {lab=vbn}
N 740 60 740 90 {lab=vbn}
N 780 120 800 120 {lab=vbn}
N 800 120 800 60 {lab=vbn}
N 800 60 740 60 {lab=vbn}
N 1360 -60 1340 -60 {lab=vbn}
N 740 150 740 190 {lab=nb1}
N 740 190 740 230 {lab=nb1}
N 780 260 800 260 {lab=nb1}
N 800 260 800 190 {lab=nb1}
N 800 190 740 190 {lab=nb1}
N 1070 -290 1070 -120 {lab=tail}
N 980 -90 980 -120 {lab=tail}
N 980 -120 1070 -120 {lab=tail}
N 1070 -120 1160 -120 {lab=tail}
N 1160 -120 1160 -90 {lab=tail}
N 980 -60 980 -90 {lab=tail}
N 1160 -60 1160 -90 {lab=tail}
N 940 -60 900 -60 {lab=INN}
N 1200 -60 1240 -60 {lab=INP}
N 980 -30 980 200 {lab=mir}
N 980 200 980 230 {lab=mir}
N 1020 260 1070 260 {lab=mir}
N 1070 260 1120 260 {lab=mir}
N 1070 260 1070 200 {lab=mir}
N 1070 200 980 200 {lab=mir}
N 1160 -30 1160 100 {lab=gn}
N 1160 100 1160 230 {lab=gn}
N 1160 100 1400 100 {lab=gn}
N 1400 -30 1400 30 {lab=gn}
N 1400 30 1400 100 {lab=gn}
N 1400 100 1400 230 {lab=gn}
N 1400 30 1640 30 {lab=gn}
N 1640 -30 1640 30 {lab=gn}
N 1640 30 1740 30 {lab=gn}
N 1740 30 1740 260 {lab=gn}
N 1740 260 1900 260 {lab=gn}
N 1740 30 1780 30 {lab=gn}
N 1400 -290 1400 -150 {lab=gp}
N 1400 -150 1400 -90 {lab=gp}
N 1400 -150 1640 -150 {lab=gp}
N 1640 -150 1640 -90 {lab=gp}
N 1640 -150 1740 -150 {lab=gp}
N 1740 -150 1740 -320 {lab=gp}
N 1740 -320 1900 -320 {lab=gp}
N 1740 -150 1780 -150 {lab=gp}
N 1940 -290 1940 -150 {lab=OUT}
N 1940 -150 1940 -60 {lab=OUT}
N 1940 -60 1940 30 {lab=OUT}
N 1940 30 1940 230 {lab=OUT}
N 1840 -150 1940 -150 {lab=OUT}
N 1840 30 1940 30 {lab=OUT}
N 1940 -60 2060 -60 {lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -180 0 1 {name=MIBC l=4e-6 w=40e-6 ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -320 0 1 {name=MIB l=4e-6 w=40e-6 ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -320 0 0 {name=MTAIL l=4e-6 w=64e-6 ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -320 0 0 {name=MTOP l=4e-6 w=24e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -320 0 0 {name=MSRCN l=4e-6 w=24e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -320 0 0 {name=MREF l=4e-6 w=24e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -180 0 0 {name=MREFC l=4e-6 w=24e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 260 0 1 {name=MNREF l=24e-6 w=12e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 260 0 0 {name=MBOT l=24e-6 w=12e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 260 0 0 {name=MSINKP l=24e-6 w=12e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -60 0 0 {name=M1 l=10e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -60 0 1 {name=M2 l=10e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 1 {name=M3 l=24e-6 w=24e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 260 0 0 {name=M4 l=24e-6 w=24e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=MNO l=1e-6 w=400e-6 ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -320 0 0 {name=MPO l=0.5e-6 w=400e-6 ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 260 0 1 {name=MNS1 l=1e-6 w=15e-6 ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 120 0 1 {name=MNS2 l=1e-6 w=15e-6 ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -60 0 0 {name=MNF l=1e-6 w=5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -320 0 1 {name=MPS1 l=0.5e-6 w=15e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -200 0 1 {name=MPS2 l=0.5e-6 w=15e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -60 0 1 {name=MPF l=0.5e-6 w=5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1810 -150 3 0 {name=CCP model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1810 30 3 0 {name=CCN model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 260 -180 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 500 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 740 120 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 1400 -60 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1640 -60 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 680 -320 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 1010 -320 0 0 {name=l8 lab=pbias}
C {lab_pin.sym} 1340 -320 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 1340 260 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 1340 -60 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 1700 -60 0 1 {name=l12 lab=vbp}
C {lab_pin.sym} 900 -60 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 1240 -60 0 1 {name=l14 lab=INP}
C {lab_wire.sym} 200 -320 0 0 {name=l15 lab=pbias}
C {lab_wire.sym} 260 -250 3 0 {name=l16 lab=refc}
C {lab_wire.sym} 310 200 0 0 {name=l17 lab=nref}
C {lab_wire.sym} 550 -250 0 0 {name=l18 lab=pb1}
C {lab_wire.sym} 550 -130 0 0 {name=l19 lab=vbp}
C {lab_wire.sym} 790 60 0 0 {name=l20 lab=vbn}
C {lab_wire.sym} 790 190 0 0 {name=l21 lab=nb1}
C {lab_wire.sym} 1060 -120 0 0 {name=l22 lab=tail}
C {lab_wire.sym} 1060 200 0 0 {name=l23 lab=mir}
C {lab_wire.sym} 1620 -150 0 0 {name=l24 lab=gp}
C {lab_wire.sym} 1380 100 0 0 {name=l25 lab=gn}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 360 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 20 0 1 {name=p3 lab=INP}
C {iopin.sym} -200 60 0 1 {name=p4 lab=INN}
C {iopin.sym} 2060 -60 0 0 {name=p5 lab=OUT}
C {iopin.sym} -200 -100 0 1 {name=p6 lab=IB}
