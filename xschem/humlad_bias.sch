v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Humlad bias reference} -400 -400 0 0 0.4 0.4 {}
T {The core current is Vgs(MN1)/R1, 1.25 uA. FAST switches in the second half of the master, which doubles every leg and leaves the core unchanged.} -400 -340 0 0 0.2 0.2 {}
T {MCOMP is needed because the cascoded drive node gives the core loop 80 dB of gain. Without it the core oscillates and falls back to zero current.} -400 -310 0 0 0.2 0.2 {}
T {CSU is needed because the channel charge of MSU_PULL pulls kick below VSS during a 1 us ramp. The coupling keeps the kick on while the supply rises.} -400 -280 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 40 0 0 {name=p3 lab=FAST}
C {iopin.sym} -400 60 0 0 {name=p4 lab=IBN0}
C {iopin.sym} -400 80 0 0 {name=p5 lab=IBN1}
C {iopin.sym} -400 100 0 0 {name=p6 lab=IBN2}
C {iopin.sym} -400 120 0 0 {name=p7 lab=IBN3}
C {iopin.sym} -400 140 0 0 {name=p8 lab=IBN4}
C {iopin.sym} -400 160 0 0 {name=p9 lab=IBN5}
C {iopin.sym} -400 180 0 0 {name=p10 lab=IBP0}
C {iopin.sym} -400 200 0 0 {name=p11 lab=IBP1}
C {iopin.sym} -400 220 0 0 {name=p12 lab=IBP2}
C {iopin.sym} -400 240 0 0 {name=p13 lab=IBP3}
C {iopin.sym} -400 260 0 0 {name=p14 lab=IBP4}
C {iopin.sym} -400 280 0 0 {name=p15 lab=IBP5}
C {iopin.sym} -400 300 0 0 {name=p16 lab=IBP6}
T {Core, Vgs(MN1)/R1 with cascoded mirror} -40 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=core1}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {2 units of 4/4 at 0.625 uA} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP1C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=drive}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=pcasc}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=core1}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=core1}
T {cascode, bulk at source for headroom} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MP2 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=core2}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=pgate}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
T {diode side, matches MP1} 880 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP2C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 1240 0 0 1 {name=l14 lab=pcasc}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=core2}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=core2}
T {cascode, bulk at source for headroom} 1300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN1C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=drive}
C {lab_pin.sym} 1660 0 0 1 {name=l18 lab=ncasc}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=sense}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {holds MN1 at the master's Vds} 1720 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN1 l=10e-6 w=2e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=sense}
C {lab_pin.sym} 2080 0 0 1 {name=l22 lab=vref}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {2 units of 1/10, strong inversion keeps Vgs/R flat over corners} 2140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN2 l=2e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} -20 250 0 1 {name=l26 lab=drive}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=vref}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=VSS}
T {wide follower keeps drive low for 2.7 V headroom} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 250 0 0 {name=R1 w=0.5e-6 l=102e-6 model=rppd body=VSS spiceprefix=X b=14 m=1}
C {lab_pin.sym} 420 220 0 0 {name=l29 lab=vref}
C {lab_pin.sym} 420 280 0 0 {name=l30 lab=VSS}
T {1530 um of rppd, 0.77 MOhm sets 1.25 uA, near-zero TC} 460 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 250 0 0 {name=MCOMP l=20e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 220 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l32 lab=drive}
C {lab_pin.sym} 860 280 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 860 250 0 0 {name=l34 lab=VSS}
T {1 pF dominant pole, 80 deg margin} 880 290 0 0 0.15 0.15 {}
T {Cascode gate bias} -40 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MCASCP_SINK l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l35 lab=pcasc}
C {lab_pin.sym} -20 700 0 1 {name=l36 lab=vref}
C {lab_pin.sym} 20 730 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l38 lab=VSS}
T {1 unit, 0.625 uA} 40 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 700 0 0 {name=MCASCP l=8e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 730 0 0 {name=l39 lab=pcasc}
C {lab_pin.sym} 400 700 0 1 {name=l40 lab=pcasc}
C {lab_pin.sym} 440 670 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 440 700 0 0 {name=l42 lab=VDD}
T {strong inversion, 0.3 V over cascode Vsg} 460 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 700 0 0 {name=MCASCN_SRC l=4e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 730 0 0 {name=l43 lab=ncasc_src}
C {lab_pin.sym} 820 700 0 1 {name=l44 lab=pgate}
C {lab_pin.sym} 860 670 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 860 700 0 0 {name=l46 lab=VDD}
T {1 unit, 0.625 uA} 880 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 700 0 0 {name=MCASCN_SRCC l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 730 0 0 {name=l47 lab=ncasc}
C {lab_pin.sym} 1240 700 0 1 {name=l48 lab=pcasc}
C {lab_pin.sym} 1280 670 0 0 {name=l49 lab=ncasc_src}
C {lab_pin.sym} 1280 700 0 0 {name=l50 lab=ncasc_src}
T {cascode} 1300 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 700 0 0 {name=MCASCN l=30e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l51 lab=ncasc}
C {lab_pin.sym} 1660 700 0 1 {name=l52 lab=ncasc}
C {lab_pin.sym} 1700 730 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1700 700 0 0 {name=l54 lab=VSS}
T {long, leaves 0.45 V across NMOS mirrors} 1720 740 0 0 0.15 0.15 {}
T {Master with switched half, PMOS and NMOS banks} -40 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1150 0 0 {name=MMASTER l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 0 {name=l55 lab=master}
C {lab_pin.sym} -20 1150 0 1 {name=l56 lab=vref}
C {lab_pin.sym} 20 1180 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 20 1150 0 0 {name=l58 lab=VSS}
T {1 unit, 0.625 uA in both ranges} 40 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1150 0 0 {name=MMASTER_HALF l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1120 0 0 {name=l59 lab=half}
C {lab_pin.sym} 400 1150 0 1 {name=l60 lab=vref}
C {lab_pin.sym} 440 1180 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 440 1150 0 0 {name=l62 lab=VSS}
T {1 unit, added in the fast range} 460 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1150 0 0 {name=MSWITCH l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1120 0 0 {name=l63 lab=master}
C {lab_pin.sym} 820 1150 0 1 {name=l64 lab=FAST}
C {lab_pin.sym} 860 1180 0 0 {name=l65 lab=half}
C {lab_pin.sym} 860 1150 0 0 {name=l66 lab=VSS}
T {short, drops a few mV} 880 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1150 0 0 {name=MMASTER_C l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1120 0 0 {name=l67 lab=pbank}
C {lab_pin.sym} 1240 1150 0 1 {name=l68 lab=ncasc}
C {lab_pin.sym} 1280 1180 0 0 {name=l69 lab=master}
C {lab_pin.sym} 1280 1150 0 0 {name=l70 lab=VSS}
T {cascode} 1300 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1150 0 0 {name=MPBANK l=4e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1180 0 0 {name=l71 lab=pbank_src}
C {lab_pin.sym} 1660 1150 0 1 {name=l72 lab=pbank}
C {lab_pin.sym} 1700 1120 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1700 1150 0 0 {name=l74 lab=VDD}
T {diode, 1 unit} 1720 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1150 0 0 {name=MPBANK_C l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1180 0 0 {name=l75 lab=pbank}
C {lab_pin.sym} 2080 1150 0 1 {name=l76 lab=pcasc}
C {lab_pin.sym} 2120 1120 0 0 {name=l77 lab=pbank_src}
C {lab_pin.sym} 2120 1150 0 0 {name=l78 lab=pbank_src}
T {cascode} 2140 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MFEED l=4e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l79 lab=feed_src}
C {lab_pin.sym} -20 1400 0 1 {name=l80 lab=pbank}
C {lab_pin.sym} 20 1370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l82 lab=VDD}
T {1 unit feeds the NMOS bank} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=MFEED_C l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1430 0 0 {name=l83 lab=nbank}
C {lab_pin.sym} 400 1400 0 1 {name=l84 lab=pcasc}
C {lab_pin.sym} 440 1370 0 0 {name=l85 lab=feed_src}
C {lab_pin.sym} 440 1400 0 0 {name=l86 lab=feed_src}
T {cascode} 460 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MNBANK_C l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l87 lab=nbank}
C {lab_pin.sym} 820 1400 0 1 {name=l88 lab=ncasc}
C {lab_pin.sym} 860 1430 0 0 {name=l89 lab=nbank_src}
C {lab_pin.sym} 860 1400 0 0 {name=l90 lab=VSS}
T {cascode} 880 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1400 0 0 {name=MNBANK l=4e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 0 {name=l91 lab=nbank_src}
C {lab_pin.sym} 1240 1400 0 1 {name=l92 lab=nbank}
C {lab_pin.sym} 1280 1430 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1280 1400 0 0 {name=l94 lab=VSS}
T {diode, 1 unit} 1300 1440 0 0 0.15 0.15 {}
T {Output legs} -40 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1850 0 0 {name=MPLEG0 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1880 0 0 {name=l95 lab=psrc0}
C {lab_pin.sym} -20 1850 0 1 {name=l96 lab=pbank}
C {lab_pin.sym} 20 1820 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 20 1850 0 0 {name=l98 lab=VDD}
T {2 units, 2.5 or 1.25 uA} 40 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1850 0 0 {name=MPLEG0C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1880 0 0 {name=l99 lab=IBN0}
C {lab_pin.sym} 400 1850 0 1 {name=l100 lab=pcasc}
C {lab_pin.sym} 440 1820 0 0 {name=l101 lab=psrc0}
C {lab_pin.sym} 440 1850 0 0 {name=l102 lab=psrc0}
T {cascode, bulk at source} 460 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1850 0 0 {name=MPLEG1 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1880 0 0 {name=l103 lab=psrc1}
C {lab_pin.sym} 820 1850 0 1 {name=l104 lab=pbank}
C {lab_pin.sym} 860 1820 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 860 1850 0 0 {name=l106 lab=VDD}
T {2 units, 2.5 or 1.25 uA} 880 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1850 0 0 {name=MPLEG1C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1880 0 0 {name=l107 lab=IBN1}
C {lab_pin.sym} 1240 1850 0 1 {name=l108 lab=pcasc}
C {lab_pin.sym} 1280 1820 0 0 {name=l109 lab=psrc1}
C {lab_pin.sym} 1280 1850 0 0 {name=l110 lab=psrc1}
T {cascode, bulk at source} 1300 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1850 0 0 {name=MPLEG2 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1880 0 0 {name=l111 lab=psrc2}
C {lab_pin.sym} 1660 1850 0 1 {name=l112 lab=pbank}
C {lab_pin.sym} 1700 1820 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1700 1850 0 0 {name=l114 lab=VDD}
T {2 units, 2.5 or 1.25 uA} 1720 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1850 0 0 {name=MPLEG2C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1880 0 0 {name=l115 lab=IBN2}
C {lab_pin.sym} 2080 1850 0 1 {name=l116 lab=pcasc}
C {lab_pin.sym} 2120 1820 0 0 {name=l117 lab=psrc2}
C {lab_pin.sym} 2120 1850 0 0 {name=l118 lab=psrc2}
T {cascode, bulk at source} 2140 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MPLEG3 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l119 lab=psrc3}
C {lab_pin.sym} -20 2100 0 1 {name=l120 lab=pbank}
C {lab_pin.sym} 20 2070 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 20 2100 0 0 {name=l122 lab=VDD}
T {2 units, 2.5 or 1.25 uA} 40 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2100 0 0 {name=MPLEG3C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2130 0 0 {name=l123 lab=IBN3}
C {lab_pin.sym} 400 2100 0 1 {name=l124 lab=pcasc}
C {lab_pin.sym} 440 2070 0 0 {name=l125 lab=psrc3}
C {lab_pin.sym} 440 2100 0 0 {name=l126 lab=psrc3}
T {cascode, bulk at source} 460 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2100 0 0 {name=MPLEG4 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2130 0 0 {name=l127 lab=psrc4}
C {lab_pin.sym} 820 2100 0 1 {name=l128 lab=pbank}
C {lab_pin.sym} 860 2070 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 860 2100 0 0 {name=l130 lab=VDD}
T {2 units, 2.5 or 1.25 uA} 880 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2100 0 0 {name=MPLEG4C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 0 {name=l131 lab=IBN4}
C {lab_pin.sym} 1240 2100 0 1 {name=l132 lab=pcasc}
C {lab_pin.sym} 1280 2070 0 0 {name=l133 lab=psrc4}
C {lab_pin.sym} 1280 2100 0 0 {name=l134 lab=psrc4}
T {cascode, bulk at source} 1300 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2100 0 0 {name=MPLEG5 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 0 {name=l135 lab=psrc5}
C {lab_pin.sym} 1660 2100 0 1 {name=l136 lab=pbank}
C {lab_pin.sym} 1700 2070 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1700 2100 0 0 {name=l138 lab=VDD}
T {2 units, 2.5 or 1.25 uA} 1720 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2100 0 0 {name=MPLEG5C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 0 {name=l139 lab=IBN5}
C {lab_pin.sym} 2080 2100 0 1 {name=l140 lab=pcasc}
C {lab_pin.sym} 2120 2070 0 0 {name=l141 lab=psrc5}
C {lab_pin.sym} 2120 2100 0 0 {name=l142 lab=psrc5}
T {cascode, bulk at source} 2140 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2350 0 0 {name=MNLEG0 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2320 0 0 {name=l143 lab=nsrc0}
C {lab_pin.sym} -20 2350 0 1 {name=l144 lab=nbank}
C {lab_pin.sym} 20 2380 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 20 2350 0 0 {name=l146 lab=VSS}
T {2 units, 2.5 or 1.25 uA} 40 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2350 0 0 {name=MNLEG0C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2320 0 0 {name=l147 lab=IBP0}
C {lab_pin.sym} 400 2350 0 1 {name=l148 lab=ncasc}
C {lab_pin.sym} 440 2380 0 0 {name=l149 lab=nsrc0}
C {lab_pin.sym} 440 2350 0 0 {name=l150 lab=VSS}
T {cascode} 460 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2350 0 0 {name=MNLEG1 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2320 0 0 {name=l151 lab=nsrc1}
C {lab_pin.sym} 820 2350 0 1 {name=l152 lab=nbank}
C {lab_pin.sym} 860 2380 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 860 2350 0 0 {name=l154 lab=VSS}
T {2 units, 2.5 or 1.25 uA} 880 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2350 0 0 {name=MNLEG1C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2320 0 0 {name=l155 lab=IBP1}
C {lab_pin.sym} 1240 2350 0 1 {name=l156 lab=ncasc}
C {lab_pin.sym} 1280 2380 0 0 {name=l157 lab=nsrc1}
C {lab_pin.sym} 1280 2350 0 0 {name=l158 lab=VSS}
T {cascode} 1300 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2350 0 0 {name=MNLEG2 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2320 0 0 {name=l159 lab=nsrc2}
C {lab_pin.sym} 1660 2350 0 1 {name=l160 lab=nbank}
C {lab_pin.sym} 1700 2380 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1700 2350 0 0 {name=l162 lab=VSS}
T {2 units, 2.5 or 1.25 uA} 1720 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2350 0 0 {name=MNLEG2C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2320 0 0 {name=l163 lab=IBP2}
C {lab_pin.sym} 2080 2350 0 1 {name=l164 lab=ncasc}
C {lab_pin.sym} 2120 2380 0 0 {name=l165 lab=nsrc2}
C {lab_pin.sym} 2120 2350 0 0 {name=l166 lab=VSS}
T {cascode} 2140 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MNLEG3 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l167 lab=nsrc3}
C {lab_pin.sym} -20 2600 0 1 {name=l168 lab=nbank}
C {lab_pin.sym} 20 2630 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l170 lab=VSS}
T {2 units, 2.5 or 1.25 uA} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2600 0 0 {name=MNLEG3C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 0 {name=l171 lab=IBP3}
C {lab_pin.sym} 400 2600 0 1 {name=l172 lab=ncasc}
C {lab_pin.sym} 440 2630 0 0 {name=l173 lab=nsrc3}
C {lab_pin.sym} 440 2600 0 0 {name=l174 lab=VSS}
T {cascode} 460 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2600 0 0 {name=MNLEG4 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2570 0 0 {name=l175 lab=nsrc4}
C {lab_pin.sym} 820 2600 0 1 {name=l176 lab=nbank}
C {lab_pin.sym} 860 2630 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 860 2600 0 0 {name=l178 lab=VSS}
T {2 units, 2.5 or 1.25 uA} 880 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2600 0 0 {name=MNLEG4C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 0 {name=l179 lab=IBP4}
C {lab_pin.sym} 1240 2600 0 1 {name=l180 lab=ncasc}
C {lab_pin.sym} 1280 2630 0 0 {name=l181 lab=nsrc4}
C {lab_pin.sym} 1280 2600 0 0 {name=l182 lab=VSS}
T {cascode} 1300 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2600 0 0 {name=MNLEG5 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 0 {name=l183 lab=nsrc5}
C {lab_pin.sym} 1660 2600 0 1 {name=l184 lab=nbank}
C {lab_pin.sym} 1700 2630 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1700 2600 0 0 {name=l186 lab=VSS}
T {2 units, 2.5 or 1.25 uA} 1720 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2600 0 0 {name=MNLEG5C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 0 {name=l187 lab=IBP5}
C {lab_pin.sym} 2080 2600 0 1 {name=l188 lab=ncasc}
C {lab_pin.sym} 2120 2630 0 0 {name=l189 lab=nsrc5}
C {lab_pin.sym} 2120 2600 0 0 {name=l190 lab=VSS}
T {cascode} 2140 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2850 0 0 {name=MNLEG6 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2820 0 0 {name=l191 lab=nsrc6}
C {lab_pin.sym} -20 2850 0 1 {name=l192 lab=nbank}
C {lab_pin.sym} 20 2880 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 20 2850 0 0 {name=l194 lab=VSS}
T {2 units, 2.5 or 1.25 uA} 40 2890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2850 0 0 {name=MNLEG6C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2820 0 0 {name=l195 lab=IBP6}
C {lab_pin.sym} 400 2850 0 1 {name=l196 lab=ncasc}
C {lab_pin.sym} 440 2880 0 0 {name=l197 lab=nsrc6}
C {lab_pin.sym} 440 2850 0 0 {name=l198 lab=VSS}
T {cascode} 460 2890 0 0 0.15 0.15 {}
T {Start-up} -40 3190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=MSU_PULL l=150e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l199 lab=kick}
C {lab_pin.sym} -20 3300 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 20 3270 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 20 3300 0 0 {name=l202 lab=VDD}
T {0.2 uA, about the only static cost} 40 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 3300 0 0 {name=CSU model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 3270 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 420 3330 0 0 {name=l204 lab=kick}
T {0.2 pF lifts kick during a fast ramp} 460 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3300 0 0 {name=MSU_SENSE l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3270 0 0 {name=l205 lab=kick}
C {lab_pin.sym} 820 3300 0 1 {name=l206 lab=vref}
C {lab_pin.sym} 860 3330 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 860 3300 0 0 {name=l208 lab=VSS}
T {1 unit, 0.6 uA beats the pull-up} 880 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3300 0 0 {name=MKICK1 l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3270 0 0 {name=l209 lab=pgate}
C {lab_pin.sym} 1240 3300 0 1 {name=l210 lab=kick}
C {lab_pin.sym} 1280 3330 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1280 3300 0 0 {name=l212 lab=VSS}
T {long, limits the kick to a few uA} 1300 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3300 0 0 {name=MKICK2 l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3270 0 0 {name=l213 lab=pcasc}
C {lab_pin.sym} 1660 3300 0 1 {name=l214 lab=kick}
C {lab_pin.sym} 1700 3330 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1700 3300 0 0 {name=l216 lab=VSS}
T {long, limits the kick to a few uA} 1720 3340 0 0 0.15 0.15 {}
