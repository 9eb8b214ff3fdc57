v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Humlad NMOS-input buffer} -200 -640 0 0 0.4 0.4 {}
T {Miller buffer with a floating class-AB output. IB is sourced into the cell.
Mirror unit is 0.5 uA at IB = 2.5 uA, 4/4 for NMOS and 8/4 for PMOS.} -200 -590 0 0 0.25 0.25 {}
T {Every device of a translinear loop (MNO, MNS1, MNS2, MNF and the PMOS set) has the same finger width,
because narrow fingers shift the threshold and the 40 uA quiescent current is exponential in it.} -200 -530 0 0 0.2 0.2 {}
T {Any mismatch between the source into gp and the sink from gn flows in the first stage and is divided
only by gm1, so MTOP, MBOT and their references are large. Those mirrored from the IB diode keep its W/L
per unit, and the others are long.} -200 -490 0 0 0.2 0.2 {}
T {cascode bias, 5 units} -150 60 0 0 0.15 0.15 {}
T {IB diode, 5 units of 0.5 uA} -150 300 0 0 0.15 0.15 {}
T {keeps MTOP equal to MBOT} 270 160 0 0 0.15 0.15 {}
T {768 um2, matches MBOT} 270 300 0 0 0.15 0.15 {}
T {mirror diode, long for low gm/Id} 60 -250 0 0 0.15 0.15 {}
T {same as MTOP} 510 -280 0 0 0.15 0.15 {}
T {twice MNF} 400 150 0 0 0.15 0.15 {}
T {MNO density at 1.5 uA} 380 300 0 0 0.15 0.15 {}
T {MPO density at 1.5 uA} 570 -262 0 0 0.15 0.15 {}
T {twice MPF} 640 -160 0 0 0.15 0.15 {}
T {cascode} 750 150 0 0 0.15 0.15 {}
T {P stack, same as MBOT} 750 300 0 0 0.15 0.15 {}
T {200 um2 load, its mismatch
divided by gm1 only} 860 -280 0 0 0.15 0.15 {}
T {same as M3} 1170 -280 0 0 0.15 0.15 {}
T {179 um2 for 0.75 mV sigma,
low gm/Id sets gm1} 780 -20 0 0 0.15 0.15 {}
T {same as M1} 1170 -20 0 0 0.15 0.15 {}
T {tail 4 uA, 8 units} 1080 300 0 0 0.15 0.15 {}
T {floating pair source,
long for low gm/Id} 1410 -280 0 0 0.15 0.15 {}
T {floating class-AB control} 1410 -20 0 0 0.15 0.15 {}
T {same as MNF} 1650 -15 0 0 0.15 0.15 {}
T {floating pair sink, 768 um2} 1410 300 0 0 0.15 0.15 {}
T {weak inversion at 40 uA,
2 mA peak} 1950 -280 0 0 0.15 0.15 {}
T {same as MPO} 1950 300 0 0 0.15 0.15 {}
T {half of Cc, 4.5 pF} 1860 -200 0 0 0.15 0.15 {}
T {half of Cc, 4.5 pF} 1860 70 0 0 0.15 0.15 {}
N -200 -400 260 -400 {lab=VDD}
N 260 -400 500 -400 {lab=VDD}
N 500 -400 740 -400 {lab=VDD}
N 740 -400 980 -400 {lab=VDD}
N 980 -400 1160 -400 {lab=VDD}
N 1160 -400 1400 -400 {lab=VDD}
N 1400 -400 1940 -400 {lab=VDD}
N 260 -350 260 -400 {lab=VDD}
N 500 -350 500 -400 {lab=VDD}
N 740 -350 740 -400 {lab=VDD}
N 980 -350 980 -400 {lab=VDD}
N 1160 -350 1160 -400 {lab=VDD}
N 1400 -350 1400 -400 {lab=VDD}
N 1940 -350 1940 -400 {lab=VDD}
N 260 -320 260 -350 {lab=VDD}
N 500 -320 500 -350 {lab=VDD}
N 740 -320 740 -350 {lab=VDD}
N 980 -320 980 -350 {lab=VDD}
N 1160 -320 1160 -350 {lab=VDD}
N 1400 -320 1400 -350 {lab=VDD}
N 1940 -320 1940 -350 {lab=VDD}
N -200 360 20 360 {lab=VSS}
N 20 360 260 360 {lab=VSS}
N 260 360 500 360 {lab=VSS}
N 500 360 740 360 {lab=VSS}
N 740 360 1070 360 {lab=VSS}
N 1070 360 1400 360 {lab=VSS}
N 1400 360 1940 360 {lab=VSS}
N 20 290 20 360 {lab=VSS}
N 260 290 260 360 {lab=VSS}
N 500 290 500 360 {lab=VSS}
N 740 290 740 360 {lab=VSS}
N 1070 290 1070 360 {lab=VSS}
N 1400 290 1400 360 {lab=VSS}
N 1940 290 1940 360 {lab=VSS}
N 20 260 20 290 {lab=VSS}
N 260 260 260 290 {lab=VSS}
N 500 260 500 290 {lab=VSS}
N 740 260 740 290 {lab=VSS}
N 1070 260 1070 290 {lab=VSS}
N 1400 260 1400 290 {lab=VSS}
N 1940 260 1940 290 {lab=VSS}
N -200 40 20 40 {lab=IB}
N 20 40 20 90 {lab=IB}
N 20 40 80 40 {lab=IB}
N 80 40 80 120 {lab=IB}
N 80 120 60 120 {lab=IB}
N 80 40 200 40 {lab=IB}
N 200 40 200 120 {lab=IB}
N 200 120 220 120 {lab=IB}
N 700 120 680 120 {lab=IB}
N 20 150 20 190 {lab=nbias}
N 20 190 20 230 {lab=nbias}
N 20 190 80 190 {lab=nbias}
N 80 190 80 260 {lab=nbias}
N 60 260 80 260 {lab=nbias}
N 80 260 220 260 {lab=nbias}
N 700 260 680 260 {lab=nbias}
N 1030 260 1010 260 {lab=nbias}
N 1360 260 1340 260 {lab=nbias}
N 260 150 260 230 {lab=refc}
N 260 -290 260 -260 {lab=pref}
N 260 -260 260 90 {lab=pref}
N 300 -320 320 -320 {lab=pref}
N 320 -320 320 -260 {lab=pref}
N 320 -260 260 -260 {lab=pref}
N 320 -320 460 -320 {lab=pref}
N 1360 -320 1340 -320 {lab=pref}
N 500 -290 500 60 {lab=vbn}
N 500 60 500 90 {lab=vbn}
N 540 120 560 120 {lab=vbn}
N 560 120 560 60 {lab=vbn}
N 560 60 500 60 {lab=vbn}
N 1360 -60 1340 -60 {lab=vbn}
N 500 150 500 190 {lab=nb1}
N 500 190 500 230 {lab=nb1}
N 540 260 560 260 {lab=nb1}
N 560 260 560 190 {lab=nb1}
N 560 190 500 190 {lab=nb1}
N 740 -290 740 -250 {lab=pb1}
N 740 -250 740 -230 {lab=pb1}
N 780 -320 800 -320 {lab=pb1}
N 800 -320 800 -250 {lab=pb1}
N 800 -250 740 -250 {lab=pb1}
N 740 -170 740 -130 {lab=vbp}
N 740 -130 740 90 {lab=vbp}
N 780 -200 800 -200 {lab=vbp}
N 800 -200 800 -130 {lab=vbp}
N 800 -130 740 -130 {lab=vbp}
N 1680 -60 1700 -60 {lab=vbp}
N 740 150 740 230 {lab=sinkc}
N 980 -290 980 -260 {lab=mir}
N 980 -260 980 -90 {lab=mir}
N 1020 -320 1070 -320 {lab=mir}
N 1070 -320 1120 -320 {lab=mir}
N 1070 -320 1070 -260 {lab=mir}
N 1070 -260 980 -260 {lab=mir}
N 940 -60 900 -60 {lab=INN}
N 1200 -60 1240 -60 {lab=INP}
N 980 -30 980 0 {lab=tail}
N 980 0 1070 0 {lab=tail}
N 1070 0 1160 0 {lab=tail}
N 1160 -30 1160 0 {lab=tail}
N 1070 0 1070 230 {lab=tail}
N 1160 -290 1160 -200 {lab=gp}
N 1160 -200 1160 -90 {lab=gp}
N 1160 -200 1400 -200 {lab=gp}
N 1400 -290 1400 -200 {lab=gp}
N 1400 -200 1400 -150 {lab=gp}
N 1400 -150 1400 -90 {lab=gp}
N 1400 -150 1640 -150 {lab=gp}
N 1640 -150 1640 -90 {lab=gp}
N 1640 -150 1740 -150 {lab=gp}
N 1740 -150 1740 -320 {lab=gp}
N 1740 -320 1900 -320 {lab=gp}
N 1740 -150 1780 -150 {lab=gp}
N 1400 -30 1400 30 {lab=gn}
N 1400 30 1400 230 {lab=gn}
N 1400 30 1640 30 {lab=gn}
N 1640 -30 1640 30 {lab=gn}
N 1640 30 1740 30 {lab=gn}
N 1740 30 1740 260 {lab=gn}
N 1740 260 1900 260 {lab=gn}
N 1740 30 1780 30 {lab=gn}
N 1940 -290 1940 -150 {lab=OUT}
N 1940 -150 1940 -60 {lab=OUT}
N 1940 -60 1940 30 {lab=OUT}
N 1940 30 1940 230 {lab=OUT}
N 1840 -150 1940 -150 {lab=OUT}
N 1840 30 1940 30 {lab=OUT}
N 1940 -60 2060 -60 {lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 120 0 1 {name=MIBC l=4e-6 w=20e-6 ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 260 0 1 {name=MIB l=4e-6 w=20e-6 ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 120 0 0 {name=MREFC l=4e-6 w=12e-6 ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 260 0 0 {name=MREF l=16e-6 w=48e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -320 0 1 {name=MPREF l=24e-6 w=12e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -320 0 0 {name=MSRCN l=24e-6 w=12e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 120 0 1 {name=MNS2 l=1e-6 w=15e-6 ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 1 {name=MNS1 l=1e-6 w=15e-6 ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -320 0 1 {name=MPS1 l=0.5e-6 w=15e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -200 0 1 {name=MPS2 l=0.5e-6 w=15e-6 ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 120 0 0 {name=MSINKPC l=4e-6 w=12e-6 ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=MSINKP l=16e-6 w=48e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -320 0 1 {name=M3 l=10e-6 w=20e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -320 0 0 {name=M4 l=10e-6 w=20e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -60 0 0 {name=M1 l=28e-6 w=6.4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -60 0 1 {name=M2 l=28e-6 w=6.4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 260 0 0 {name=MTAIL l=4e-6 w=32e-6 ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -320 0 0 {name=MTOP l=24e-6 w=12e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -60 0 0 {name=MNF l=1e-6 w=5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -60 0 1 {name=MPF l=0.5e-6 w=5e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 260 0 0 {name=MBOT l=16e-6 w=48e-6 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -320 0 0 {name=MPO l=0.5e-6 w=400e-6 ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=MNO l=1e-6 w=400e-6 ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1810 -150 3 0 {name=CCP model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1810 30 3 0 {name=CCN model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 260 120 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 500 120 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 740 -200 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 740 120 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 980 -60 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 1160 -60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 1400 -60 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1640 -60 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 680 120 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 680 260 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 1010 260 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} 1340 260 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 1340 -320 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 1340 -60 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 1700 -60 0 1 {name=l16 lab=vbp}
C {lab_pin.sym} 900 -60 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 1240 -60 0 1 {name=l18 lab=INP}
C {lab_wire.sym} 200 260 0 0 {name=l19 lab=nbias}
C {lab_wire.sym} 260 190 3 0 {name=l20 lab=refc}
C {lab_wire.sym} 440 -320 0 0 {name=l21 lab=pref}
C {lab_wire.sym} 550 60 0 0 {name=l22 lab=vbn}
C {lab_wire.sym} 550 190 0 0 {name=l23 lab=nb1}
C {lab_wire.sym} 790 -250 0 0 {name=l24 lab=pb1}
C {lab_wire.sym} 790 -130 0 0 {name=l25 lab=vbp}
C {lab_wire.sym} 740 190 3 0 {name=l26 lab=sinkc}
C {lab_wire.sym} 1060 -260 0 0 {name=l27 lab=mir}
C {lab_wire.sym} 1060 0 0 0 {name=l28 lab=tail}
C {lab_wire.sym} 1380 -200 0 0 {name=l29 lab=gp}
C {lab_wire.sym} 1620 30 0 0 {name=l30 lab=gn}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 360 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 -100 0 1 {name=p3 lab=INP}
C {iopin.sym} -200 -60 0 1 {name=p4 lab=INN}
C {iopin.sym} 2060 -60 0 0 {name=p5 lab=OUT}
C {iopin.sym} -200 40 0 1 {name=p6 lab=IB}
