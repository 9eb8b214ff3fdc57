v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Humlad bias reference} -200 -720 0 0 0.4 0.4 {}
T {The core current is Vgs(MN1)/R1, 1.25 uA. FAST switches in the second part of the master,
which raises every leg 2.2 times and leaves the core unchanged.} -200 -670 0 0 0.25 0.25 {}
T {MCOMP is needed because the cascoded drive node gives the core loop 80 dB of gain.
Without it the core oscillates and falls back to zero current.} -200 -610 0 0 0.2 0.2 {}
T {CSU is needed because the channel charge of MSU_PULL pulls kick below VSS during a 1 us ramp.
The coupling keeps the kick on while the supply rises.} -200 -560 0 0 0.2 0.2 {}
T {Start-up} -40 -470 0 0 0.3 0.3 {}
T {Core, Vgs(MN1)/R1 with cascoded mirror} 600 -470 0 0 0.3 0.3 {}
T {Cascode gate bias} 1080 -470 0 0 0.3 0.3 {}
T {Master with switched half, PMOS and NMOS banks} 1560 -470 0 0 0.3 0.3 {}
T {Output legs, 2.75 uA each in the fast range and 1.25 uA otherwise} 2160 -470 0 0 0.3 0.3 {}
T {0.2 uA, about the
only static cost} -120 -280 0 0 0.15 0.15 {}
T {0.2 pF lifts kick
during a fast ramp} 140 -260 0 0 0.15 0.15 {}
T {1 unit, 0.6 uA
beats the pull-up} -100 300 0 0 0.15 0.15 {}
T {long, limits the kick
to a few uA} 230 310 0 0 0.15 0.15 {}
T {same as MKICK1} 390 310 0 0 0.15 0.15 {}
T {2 units of 4/4 at 0.625 uA} 520 -285 0 0 0.15 0.15 {}
T {cascode, bulk at source
for headroom} 670 -160 0 0 0.15 0.15 {}
T {diode side, matches MP1} 975 -252 0 0 0.15 0.15 {}
T {same as MP1C} 970 -165 0 0 0.15 0.15 {}
T {holds MN1 at the
master's Vds} 670 160 0 0 0.15 0.15 {}
T {2 units of 1/10, strong inversion
keeps Vgs/R flat over corners} 670 300 0 0 0.15 0.15 {}
T {1 pF dominant pole,
80 deg margin} 830 300 0 0 0.15 0.15 {}
T {wide follower keeps drive
low for 2.7 V headroom} 970 160 0 0 0.15 0.15 {}
T {1530 um of rppd, 0.77 MOhm
sets 1.25 uA, near-zero TC} 970 310 0 0 0.15 0.15 {}
T {strong inversion, 0.3 V
over cascode Vsg} 1190 -290 0 0 0.15 0.15 {}
T {1 unit, 0.625 uA} 1130 300 0 0 0.15 0.15 {}
T {1 unit, 0.625 uA} 1330 -285 0 0 0.15 0.15 {}
T {cascode} 1330 -165 0 0 0.15 0.15 {}
T {long, leaves 0.45 V
across NMOS mirrors} 1330 300 0 0 0.15 0.15 {}
T {diode, 1 unit} 1500 -285 0 0 0.15 0.15 {}
T {cascode} 1630 -165 0 0 0.15 0.15 {}
T {cascode} 1630 160 0 0 0.15 0.15 {}
T {1 unit, 0.625 uA
in both ranges} 1500 300 0 0 0.15 0.15 {}
T {short, drops a few mV} 1765 140 0 0 0.15 0.15 {}
T {1.2 units, added in the fast range,
shorten the drive points' recovery} 1850 300 0 0 0.15 0.15 {}
T {1 unit feeds
the NMOS bank} 1930 -285 0 0 0.15 0.15 {}
T {cascode} 1930 -165 0 0 0.15 0.15 {}
T {cascode} 2030 160 0 0 0.15 0.15 {}
T {diode, 1 unit} 1940 310 0 0 0.15 0.15 {}
T {2 units} 2230 -285 0 0 0.15 0.15 {}
T {cascode, bulk at source} 2230 -165 0 0 0.15 0.15 {}
T {2 units} 2230 300 0 0 0.15 0.15 {}
T {cascode} 2230 160 0 0 0.15 0.15 {}
T {Legs 1 to 6 are copies of leg 0.} 2160 -40 0 0 0.2 0.2 {}
N -200 -400 20 -400 {lab=VDD}
N 20 -400 120 -400 {lab=VDD}
N 120 -400 660 -400 {lab=VDD}
N 660 -400 960 -400 {lab=VDD}
N 960 -400 1120 -400 {lab=VDD}
N 1120 -400 1320 -400 {lab=VDD}
N 1320 -400 1620 -400 {lab=VDD}
N 1620 -400 1920 -400 {lab=VDD}
N 1920 -400 2220 -400 {lab=VDD}
N 2220 -400 2440 -400 {lab=VDD}
N 2440 -400 2660 -400 {lab=VDD}
N 2660 -400 2880 -400 {lab=VDD}
N 2880 -400 3100 -400 {lab=VDD}
N 3100 -400 3320 -400 {lab=VDD}
N -200 360 20 360 {lab=VSS}
N 20 360 280 360 {lab=VSS}
N 280 360 400 360 {lab=VSS}
N 400 360 660 360 {lab=VSS}
N 660 360 820 360 {lab=VSS}
N 820 360 960 360 {lab=VSS}
N 960 360 1120 360 {lab=VSS}
N 1120 360 1320 360 {lab=VSS}
N 1320 360 1620 360 {lab=VSS}
N 1620 360 1840 360 {lab=VSS}
N 1840 360 2020 360 {lab=VSS}
N 2020 360 2220 360 {lab=VSS}
N 2220 360 2440 360 {lab=VSS}
N 2440 360 2660 360 {lab=VSS}
N 2660 360 2880 360 {lab=VSS}
N 2880 360 3100 360 {lab=VSS}
N 3100 360 3320 360 {lab=VSS}
N 3320 360 3540 360 {lab=VSS}
N 20 -320 20 -350 {lab=VDD}
N 20 -350 20 -400 {lab=VDD}
N -20 -320 -40 -320 {lab=VSS}
N 120 -350 120 -400 {lab=VDD}
N 20 -290 20 120 {lab=kick}
N 20 120 20 230 {lab=kick}
N 120 -290 120 120 {lab=kick}
N 20 120 120 120 {lab=kick}
N 120 120 240 120 {lab=kick}
N 240 120 360 120 {lab=kick}
N 240 120 240 260 {lab=kick}
N 360 120 360 260 {lab=kick}
N -20 260 -40 260 {lab=vref}
N 20 260 20 290 {lab=VSS}
N 20 290 20 360 {lab=VSS}
N 280 230 280 170 {lab=pgate}
N 280 260 280 290 {lab=VSS}
N 280 290 280 360 {lab=VSS}
N 400 230 400 170 {lab=pcasc}
N 400 260 400 290 {lab=VSS}
N 400 290 400 360 {lab=VSS}
N 660 -320 660 -350 {lab=VDD}
N 660 -350 660 -400 {lab=VDD}
N 960 -320 960 -350 {lab=VDD}
N 960 -350 960 -400 {lab=VDD}
N 700 -320 800 -320 {lab=pgate}
N 800 -320 920 -320 {lab=pgate}
N 800 -320 800 -120 {lab=pgate}
N 800 -120 960 -120 {lab=pgate}
N 960 -170 960 -120 {lab=pgate}
N 960 -120 960 90 {lab=pgate}
N 660 -290 660 -230 {lab=core1}
N 660 -200 660 -230 {lab=core1}
N 960 -290 960 -230 {lab=core2}
N 960 -200 960 -230 {lab=core2}
N 620 -200 600 -200 {lab=pcasc}
N 920 -200 900 -200 {lab=pcasc}
N 660 -170 660 0 {lab=drive}
N 660 0 660 90 {lab=drive}
N 660 0 780 0 {lab=drive}
N 780 0 900 0 {lab=drive}
N 900 0 900 120 {lab=drive}
N 900 120 920 120 {lab=drive}
N 780 0 780 260 {lab=drive}
N 620 120 600 120 {lab=ncasc}
N 660 150 660 230 {lab=sense}
N 620 260 600 260 {lab=vref}
N 660 260 660 290 {lab=VSS}
N 660 290 660 360 {lab=VSS}
N 820 230 820 260 {lab=VSS}
N 820 260 820 290 {lab=VSS}
N 820 290 820 360 {lab=VSS}
N 960 150 960 230 {lab=vref}
N 960 290 960 360 {lab=VSS}
N 1120 -320 1120 -350 {lab=VDD}
N 1120 -350 1120 -400 {lab=VDD}
N 1160 -320 1180 -320 {lab=pcasc}
N 1180 -320 1180 -260 {lab=pcasc}
N 1180 -260 1120 -260 {lab=pcasc}
N 1120 -290 1120 -260 {lab=pcasc}
N 1120 -260 1120 -200 {lab=pcasc}
N 1120 -200 1120 230 {lab=pcasc}
N 1120 -200 1280 -200 {lab=pcasc}
N 1160 260 1180 260 {lab=vref}
N 1120 260 1120 290 {lab=VSS}
N 1120 290 1120 360 {lab=VSS}
N 1320 -320 1320 -350 {lab=VDD}
N 1320 -350 1320 -400 {lab=VDD}
N 1280 -320 1260 -320 {lab=pgate}
N 1320 -290 1320 -230 {lab=ncasc_src}
N 1320 -200 1320 -230 {lab=ncasc_src}
N 1320 -170 1320 200 {lab=ncasc}
N 1320 200 1320 230 {lab=ncasc}
N 1360 260 1380 260 {lab=ncasc}
N 1380 260 1380 200 {lab=ncasc}
N 1380 200 1320 200 {lab=ncasc}
N 1320 260 1320 290 {lab=VSS}
N 1320 290 1320 360 {lab=VSS}
N 1620 -320 1620 -350 {lab=VDD}
N 1620 -350 1620 -400 {lab=VDD}
N 1620 -290 1620 -230 {lab=pbank_src}
N 1620 -200 1620 -230 {lab=pbank_src}
N 1580 -200 1560 -200 {lab=pcasc}
N 1620 -170 1620 -120 {lab=pbank}
N 1620 -120 1620 90 {lab=pbank}
N 1660 -320 1680 -320 {lab=pbank}
N 1680 -320 1680 -120 {lab=pbank}
N 1680 -120 1620 -120 {lab=pbank}
N 1680 -320 1880 -320 {lab=pbank}
N 1580 120 1560 120 {lab=ncasc}
N 1620 150 1620 190 {lab=master}
N 1620 190 1620 230 {lab=master}
N 1620 190 1700 190 {lab=master}
N 1730 150 1730 110 {lab=FAST}
N 1760 190 1840 190 {lab=half}
N 1840 190 1840 230 {lab=half}
N 1660 260 1800 260 {lab=vref}
N 1620 260 1620 290 {lab=VSS}
N 1620 290 1620 360 {lab=VSS}
N 1840 260 1840 290 {lab=VSS}
N 1840 290 1840 360 {lab=VSS}
N 1920 -320 1920 -350 {lab=VDD}
N 1920 -350 1920 -400 {lab=VDD}
N 1920 -290 1920 -230 {lab=feed_src}
N 1920 -200 1920 -230 {lab=feed_src}
N 1880 -200 1860 -200 {lab=pcasc}
N 1920 -170 1920 0 {lab=nbank}
N 1920 0 2020 0 {lab=nbank}
N 2020 0 2080 0 {lab=nbank}
N 2080 0 2080 260 {lab=nbank}
N 2080 260 2060 260 {lab=nbank}
N 2020 0 2020 90 {lab=nbank}
N 1980 120 1960 120 {lab=ncasc}
N 2020 150 2020 230 {lab=nbank_src}
N 2020 260 2020 290 {lab=VSS}
N 2020 290 2020 360 {lab=VSS}
N 2220 -320 2220 -350 {lab=VDD}
N 2220 -350 2220 -400 {lab=VDD}
N 2220 -290 2220 -230 {lab=psrc0}
N 2220 -200 2220 -230 {lab=psrc0}
N 2220 -170 2220 -120 {lab=IBN0}
N 2180 -320 2160 -320 {lab=pbank}
N 2180 -200 2160 -200 {lab=pcasc}
N 2440 -320 2440 -350 {lab=VDD}
N 2440 -350 2440 -400 {lab=VDD}
N 2440 -290 2440 -230 {lab=psrc1}
N 2440 -200 2440 -230 {lab=psrc1}
N 2440 -170 2440 -120 {lab=IBN1}
N 2400 -320 2380 -320 {lab=pbank}
N 2400 -200 2380 -200 {lab=pcasc}
N 2660 -320 2660 -350 {lab=VDD}
N 2660 -350 2660 -400 {lab=VDD}
N 2660 -290 2660 -230 {lab=psrc2}
N 2660 -200 2660 -230 {lab=psrc2}
N 2660 -170 2660 -120 {lab=IBN2}
N 2620 -320 2600 -320 {lab=pbank}
N 2620 -200 2600 -200 {lab=pcasc}
N 2880 -320 2880 -350 {lab=VDD}
N 2880 -350 2880 -400 {lab=VDD}
N 2880 -290 2880 -230 {lab=psrc3}
N 2880 -200 2880 -230 {lab=psrc3}
N 2880 -170 2880 -120 {lab=IBN3}
N 2840 -320 2820 -320 {lab=pbank}
N 2840 -200 2820 -200 {lab=pcasc}
N 3100 -320 3100 -350 {lab=VDD}
N 3100 -350 3100 -400 {lab=VDD}
N 3100 -290 3100 -230 {lab=psrc4}
N 3100 -200 3100 -230 {lab=psrc4}
N 3100 -170 3100 -120 {lab=IBN4}
N 3060 -320 3040 -320 {lab=pbank}
N 3060 -200 3040 -200 {lab=pcasc}
N 3320 -320 3320 -350 {lab=VDD}
N 3320 -350 3320 -400 {lab=VDD}
N 3320 -290 3320 -230 {lab=psrc5}
N 3320 -200 3320 -230 {lab=psrc5}
N 3320 -170 3320 -120 {lab=IBN5}
N 3280 -320 3260 -320 {lab=pbank}
N 3280 -200 3260 -200 {lab=pcasc}
N 2220 260 2220 290 {lab=VSS}
N 2220 290 2220 360 {lab=VSS}
N 2220 150 2220 230 {lab=nsrc0}
N 2220 90 2220 40 {lab=IBP0}
N 2180 260 2160 260 {lab=nbank}
N 2180 120 2160 120 {lab=ncasc}
N 2440 260 2440 290 {lab=VSS}
N 2440 290 2440 360 {lab=VSS}
N 2440 150 2440 230 {lab=nsrc1}
N 2440 90 2440 40 {lab=IBP1}
N 2400 260 2380 260 {lab=nbank}
N 2400 120 2380 120 {lab=ncasc}
N 2660 260 2660 290 {lab=VSS}
N 2660 290 2660 360 {lab=VSS}
N 2660 150 2660 230 {lab=nsrc2}
N 2660 90 2660 40 {lab=IBP2}
N 2620 260 2600 260 {lab=nbank}
N 2620 120 2600 120 {lab=ncasc}
N 2880 260 2880 290 {lab=VSS}
N 2880 290 2880 360 {lab=VSS}
N 2880 150 2880 230 {lab=nsrc3}
N 2880 90 2880 40 {lab=IBP3}
N 2840 260 2820 260 {lab=nbank}
N 2840 120 2820 120 {lab=ncasc}
N 3100 260 3100 290 {lab=VSS}
N 3100 290 3100 360 {lab=VSS}
N 3100 150 3100 230 {lab=nsrc4}
N 3100 90 3100 40 {lab=IBP4}
N 3060 260 3040 260 {lab=nbank}
N 3060 120 3040 120 {lab=ncasc}
N 3320 260 3320 290 {lab=VSS}
N 3320 290 3320 360 {lab=VSS}
N 3320 150 3320 230 {lab=nsrc5}
N 3320 90 3320 40 {lab=IBP5}
N 3280 260 3260 260 {lab=nbank}
N 3280 120 3260 120 {lab=ncasc}
N 3540 260 3540 290 {lab=VSS}
N 3540 290 3540 360 {lab=VSS}
N 3540 150 3540 230 {lab=nsrc6}
N 3540 90 3540 40 {lab=IBP6}
N 3500 260 3480 260 {lab=nbank}
N 3500 120 3480 120 {lab=ncasc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=MSU_PULL l=150e-6 w=0.3e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -320 0 0 {name=CSU model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MSU_SENSE l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 260 0 0 {name=MKICK1 l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 260 0 0 {name=MKICK2 l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -320 0 1 {name=MP1 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -200 0 0 {name=MP1C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -320 0 0 {name=MP2 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -200 0 0 {name=MP2C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 120 0 0 {name=MN1C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=MN1 l=10e-6 w=2e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 120 0 0 {name=MN2 l=2e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R1 w=0.5e-6 l=102e-6 model=rppd body=VSS spiceprefix=X b=14 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MCOMP l=20e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 260 0 1 {name=MCASCP_SINK l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -320 0 1 {name=MCASCP l=8e-6 w=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -320 0 0 {name=MCASCN_SRC l=4e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MCASCN_SRCC l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 260 0 1 {name=MCASCN l=30e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 260 0 1 {name=MMASTER l=10e-6 w=1e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 260 0 0 {name=MMASTER_HALF l=10e-6 w=1.2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 170 3 1 {name=MSWITCH l=0.5e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 120 0 0 {name=MMASTER_C l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -320 0 1 {name=MPBANK l=4e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MPBANK_C l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -320 0 0 {name=MFEED l=4e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -200 0 0 {name=MFEED_C l=2e-6 w=4e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 120 0 0 {name=MNBANK_C l=1e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 260 0 1 {name=MNBANK l=4e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -320 0 0 {name=MPLEG0 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=MPLEG0C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -320 0 0 {name=MPLEG1 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -200 0 0 {name=MPLEG1C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -320 0 0 {name=MPLEG2 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -200 0 0 {name=MPLEG2C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -320 0 0 {name=MPLEG3 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -200 0 0 {name=MPLEG3C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -320 0 0 {name=MPLEG4 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -200 0 0 {name=MPLEG4C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -320 0 0 {name=MPLEG5 l=4e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -200 0 0 {name=MPLEG5C l=2e-6 w=8e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 260 0 0 {name=MNLEG0 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 120 0 0 {name=MNLEG0C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 260 0 0 {name=MNLEG1 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 120 0 0 {name=MNLEG1C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 260 0 0 {name=MNLEG2 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 120 0 0 {name=MNLEG2C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 260 0 0 {name=MNLEG3 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 120 0 0 {name=MNLEG3C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 260 0 0 {name=MNLEG4 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 120 0 0 {name=MNLEG4C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 260 0 0 {name=MNLEG5 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 120 0 0 {name=MNLEG5C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 260 0 0 {name=MNLEG6 l=4e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 120 0 0 {name=MNLEG6C l=1e-6 w=4e-6 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -320 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -40 260 0 0 {name=l2 lab=vref}
C {lab_pin.sym} 280 170 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} 400 170 0 1 {name=l4 lab=pcasc}
C {lab_pin.sym} 600 -200 0 0 {name=l5 lab=pcasc}
C {lab_pin.sym} 900 -200 0 0 {name=l6 lab=pcasc}
C {lab_pin.sym} 600 120 0 0 {name=l7 lab=ncasc}
C {lab_pin.sym} 600 260 0 0 {name=l8 lab=vref}
C {lab_pin.sym} 660 120 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 960 120 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1180 260 0 1 {name=l11 lab=vref}
C {lab_pin.sym} 1260 -320 0 0 {name=l12 lab=pgate}
C {lab_pin.sym} 1560 -200 0 0 {name=l13 lab=pcasc}
C {lab_pin.sym} 1560 120 0 0 {name=l14 lab=ncasc}
C {lab_pin.sym} 1620 120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1730 110 0 1 {name=l16 lab=FAST}
C {lab_pin.sym} 1730 190 3 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1860 -200 0 0 {name=l18 lab=pcasc}
C {lab_pin.sym} 1960 120 0 0 {name=l19 lab=ncasc}
C {lab_pin.sym} 2020 120 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 2160 -320 0 0 {name=l21 lab=pbank}
C {lab_pin.sym} 2160 -200 0 0 {name=l22 lab=pcasc}
C {lab_pin.sym} 2380 -320 0 0 {name=l23 lab=pbank}
C {lab_pin.sym} 2380 -200 0 0 {name=l24 lab=pcasc}
C {lab_pin.sym} 2600 -320 0 0 {name=l25 lab=pbank}
C {lab_pin.sym} 2600 -200 0 0 {name=l26 lab=pcasc}
C {lab_pin.sym} 2820 -320 0 0 {name=l27 lab=pbank}
C {lab_pin.sym} 2820 -200 0 0 {name=l28 lab=pcasc}
C {lab_pin.sym} 3040 -320 0 0 {name=l29 lab=pbank}
C {lab_pin.sym} 3040 -200 0 0 {name=l30 lab=pcasc}
C {lab_pin.sym} 3260 -320 0 0 {name=l31 lab=pbank}
C {lab_pin.sym} 3260 -200 0 0 {name=l32 lab=pcasc}
C {lab_pin.sym} 2160 260 0 0 {name=l33 lab=nbank}
C {lab_pin.sym} 2160 120 0 0 {name=l34 lab=ncasc}
C {lab_pin.sym} 2220 120 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2380 260 0 0 {name=l36 lab=nbank}
C {lab_pin.sym} 2380 120 0 0 {name=l37 lab=ncasc}
C {lab_pin.sym} 2440 120 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2600 260 0 0 {name=l39 lab=nbank}
C {lab_pin.sym} 2600 120 0 0 {name=l40 lab=ncasc}
C {lab_pin.sym} 2660 120 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2820 260 0 0 {name=l42 lab=nbank}
C {lab_pin.sym} 2820 120 0 0 {name=l43 lab=ncasc}
C {lab_pin.sym} 2880 120 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 3040 260 0 0 {name=l45 lab=nbank}
C {lab_pin.sym} 3040 120 0 0 {name=l46 lab=ncasc}
C {lab_pin.sym} 3100 120 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3260 260 0 0 {name=l48 lab=nbank}
C {lab_pin.sym} 3260 120 0 0 {name=l49 lab=ncasc}
C {lab_pin.sym} 3320 120 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 3480 260 0 0 {name=l51 lab=nbank}
C {lab_pin.sym} 3480 120 0 0 {name=l52 lab=ncasc}
C {lab_pin.sym} 3540 120 0 1 {name=l53 lab=VSS}
C {lab_wire.sym} 110 120 0 0 {name=l54 lab=kick}
C {lab_wire.sym} 780 -320 0 0 {name=l55 lab=pgate}
C {lab_wire.sym} 660 -260 3 0 {name=l56 lab=core1}
C {lab_wire.sym} 960 -260 3 0 {name=l57 lab=core2}
C {lab_wire.sym} 760 0 0 0 {name=l58 lab=drive}
C {lab_wire.sym} 660 190 3 0 {name=l59 lab=sense}
C {lab_wire.sym} 960 190 3 0 {name=l60 lab=vref}
C {lab_wire.sym} 1260 -200 0 0 {name=l61 lab=pcasc}
C {lab_wire.sym} 1320 -260 3 0 {name=l62 lab=ncasc_src}
C {lab_wire.sym} 1320 0 3 0 {name=l63 lab=ncasc}
C {lab_wire.sym} 1620 -260 3 0 {name=l64 lab=pbank_src}
C {lab_wire.sym} 1860 -320 0 0 {name=l65 lab=pbank}
C {lab_wire.sym} 1690 190 0 0 {name=l66 lab=master}
C {lab_wire.sym} 1830 190 0 0 {name=l67 lab=half}
C {lab_wire.sym} 1790 260 0 0 {name=l68 lab=vref}
C {lab_wire.sym} 1920 -260 3 0 {name=l69 lab=feed_src}
C {lab_wire.sym} 2010 0 0 0 {name=l70 lab=nbank}
C {lab_wire.sym} 2020 190 3 0 {name=l71 lab=nbank_src}
C {lab_wire.sym} 2220 -260 3 0 {name=l72 lab=psrc0}
C {lab_wire.sym} 2440 -260 3 0 {name=l73 lab=psrc1}
C {lab_wire.sym} 2660 -260 3 0 {name=l74 lab=psrc2}
C {lab_wire.sym} 2880 -260 3 0 {name=l75 lab=psrc3}
C {lab_wire.sym} 3100 -260 3 0 {name=l76 lab=psrc4}
C {lab_wire.sym} 3320 -260 3 0 {name=l77 lab=psrc5}
C {lab_wire.sym} 2220 190 3 0 {name=l78 lab=nsrc0}
C {lab_wire.sym} 2440 190 3 0 {name=l79 lab=nsrc1}
C {lab_wire.sym} 2660 190 3 0 {name=l80 lab=nsrc2}
C {lab_wire.sym} 2880 190 3 0 {name=l81 lab=nsrc3}
C {lab_wire.sym} 3100 190 3 0 {name=l82 lab=nsrc4}
C {lab_wire.sym} 3320 190 3 0 {name=l83 lab=nsrc5}
C {lab_wire.sym} 3540 190 3 0 {name=l84 lab=nsrc6}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 360 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 0 0 1 {name=p3 lab=FAST}
C {iopin.sym} 2220 -120 1 0 {name=p4 lab=IBN0}
C {iopin.sym} 2440 -120 1 0 {name=p5 lab=IBN1}
C {iopin.sym} 2660 -120 1 0 {name=p6 lab=IBN2}
C {iopin.sym} 2880 -120 1 0 {name=p7 lab=IBN3}
C {iopin.sym} 3100 -120 1 0 {name=p8 lab=IBN4}
C {iopin.sym} 3320 -120 1 0 {name=p9 lab=IBN5}
C {iopin.sym} 2220 40 3 0 {name=p10 lab=IBP0}
C {iopin.sym} 2440 40 3 0 {name=p11 lab=IBP1}
C {iopin.sym} 2660 40 3 0 {name=p12 lab=IBP2}
C {iopin.sym} 2880 40 3 0 {name=p13 lab=IBP3}
C {iopin.sym} 3100 40 3 0 {name=p14 lab=IBP4}
C {iopin.sym} 3320 40 3 0 {name=p15 lab=IBP5}
C {iopin.sym} 3540 40 3 0 {name=p16 lab=IBP6}
