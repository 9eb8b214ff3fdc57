v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -76.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -662 0 0 0.2 0.2 {}
P 4 5 130 -650 -130 -650 -130 650 130 650 130 -650 {}
B 5 147.5 -642.5 152.5 -637.5 {name=T0 dir=inout}
L 7 130 -640 150 -640 {}
T {T0} 125 -644 0 1 0.2 0.2 {}
B 5 147.5 -622.5 152.5 -617.5 {name=T1 dir=inout}
L 7 130 -620 150 -620 {}
T {T1} 125 -624 0 1 0.2 0.2 {}
B 5 147.5 -602.5 152.5 -597.5 {name=T2 dir=inout}
L 7 130 -600 150 -600 {}
T {T2} 125 -604 0 1 0.2 0.2 {}
B 5 147.5 -582.5 152.5 -577.5 {name=T3 dir=inout}
L 7 130 -580 150 -580 {}
T {T3} 125 -584 0 1 0.2 0.2 {}
B 5 147.5 -562.5 152.5 -557.5 {name=T4 dir=inout}
L 7 130 -560 150 -560 {}
T {T4} 125 -564 0 1 0.2 0.2 {}
B 5 147.5 -542.5 152.5 -537.5 {name=T5 dir=inout}
L 7 130 -540 150 -540 {}
T {T5} 125 -544 0 1 0.2 0.2 {}
B 5 147.5 -522.5 152.5 -517.5 {name=T6 dir=inout}
L 7 130 -520 150 -520 {}
T {T6} 125 -524 0 1 0.2 0.2 {}
B 5 147.5 -502.5 152.5 -497.5 {name=T7 dir=inout}
L 7 130 -500 150 -500 {}
T {T7} 125 -504 0 1 0.2 0.2 {}
B 5 147.5 -482.5 152.5 -477.5 {name=T8 dir=inout}
L 7 130 -480 150 -480 {}
T {T8} 125 -484 0 1 0.2 0.2 {}
B 5 147.5 -462.5 152.5 -457.5 {name=T9 dir=inout}
L 7 130 -460 150 -460 {}
T {T9} 125 -464 0 1 0.2 0.2 {}
B 5 147.5 -442.5 152.5 -437.5 {name=T10 dir=inout}
L 7 130 -440 150 -440 {}
T {T10} 125 -444 0 1 0.2 0.2 {}
B 5 147.5 -422.5 152.5 -417.5 {name=T11 dir=inout}
L 7 130 -420 150 -420 {}
T {T11} 125 -424 0 1 0.2 0.2 {}
B 5 147.5 -402.5 152.5 -397.5 {name=T12 dir=inout}
L 7 130 -400 150 -400 {}
T {T12} 125 -404 0 1 0.2 0.2 {}
B 5 147.5 -382.5 152.5 -377.5 {name=T13 dir=inout}
L 7 130 -380 150 -380 {}
T {T13} 125 -384 0 1 0.2 0.2 {}
B 5 147.5 -362.5 152.5 -357.5 {name=T14 dir=inout}
L 7 130 -360 150 -360 {}
T {T14} 125 -364 0 1 0.2 0.2 {}
B 5 147.5 -342.5 152.5 -337.5 {name=T15 dir=inout}
L 7 130 -340 150 -340 {}
T {T15} 125 -344 0 1 0.2 0.2 {}
B 5 147.5 -322.5 152.5 -317.5 {name=T16 dir=inout}
L 7 130 -320 150 -320 {}
T {T16} 125 -324 0 1 0.2 0.2 {}
B 5 147.5 -302.5 152.5 -297.5 {name=T17 dir=inout}
L 7 130 -300 150 -300 {}
T {T17} 125 -304 0 1 0.2 0.2 {}
B 5 147.5 -282.5 152.5 -277.5 {name=T18 dir=inout}
L 7 130 -280 150 -280 {}
T {T18} 125 -284 0 1 0.2 0.2 {}
B 5 147.5 -262.5 152.5 -257.5 {name=T19 dir=inout}
L 7 130 -260 150 -260 {}
T {T19} 125 -264 0 1 0.2 0.2 {}
B 5 147.5 -242.5 152.5 -237.5 {name=T20 dir=inout}
L 7 130 -240 150 -240 {}
T {T20} 125 -244 0 1 0.2 0.2 {}
B 5 147.5 -222.5 152.5 -217.5 {name=T21 dir=inout}
L 7 130 -220 150 -220 {}
T {T21} 125 -224 0 1 0.2 0.2 {}
B 5 147.5 -202.5 152.5 -197.5 {name=T22 dir=inout}
L 7 130 -200 150 -200 {}
T {T22} 125 -204 0 1 0.2 0.2 {}
B 5 147.5 -182.5 152.5 -177.5 {name=T23 dir=inout}
L 7 130 -180 150 -180 {}
T {T23} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=T24 dir=inout}
L 7 130 -160 150 -160 {}
T {T24} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=T25 dir=inout}
L 7 130 -140 150 -140 {}
T {T25} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=T26 dir=inout}
L 7 130 -120 150 -120 {}
T {T26} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=T27 dir=inout}
L 7 130 -100 150 -100 {}
T {T27} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=T28 dir=inout}
L 7 130 -80 150 -80 {}
T {T28} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=T29 dir=inout}
L 7 130 -60 150 -60 {}
T {T29} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=T30 dir=inout}
L 7 130 -40 150 -40 {}
T {T30} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=T31 dir=inout}
L 7 130 -20 150 -20 {}
T {T31} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=T32 dir=inout}
L 7 130 0 150 0 {}
T {T32} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=T33 dir=inout}
L 7 130 20 150 20 {}
T {T33} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=T34 dir=inout}
L 7 130 40 150 40 {}
T {T34} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=T35 dir=inout}
L 7 130 60 150 60 {}
T {T35} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=T36 dir=inout}
L 7 130 80 150 80 {}
T {T36} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=T37 dir=inout}
L 7 130 100 150 100 {}
T {T37} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=T38 dir=inout}
L 7 130 120 150 120 {}
T {T38} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=T39 dir=inout}
L 7 130 140 150 140 {}
T {T39} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=T40 dir=inout}
L 7 130 160 150 160 {}
T {T40} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=T41 dir=inout}
L 7 130 180 150 180 {}
T {T41} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=T42 dir=inout}
L 7 130 200 150 200 {}
T {T42} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=T43 dir=inout}
L 7 130 220 150 220 {}
T {T43} 125 216 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=T44 dir=inout}
L 7 130 240 150 240 {}
T {T44} 125 236 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=T45 dir=inout}
L 7 130 260 150 260 {}
T {T45} 125 256 0 1 0.2 0.2 {}
B 5 147.5 277.5 152.5 282.5 {name=T46 dir=inout}
L 7 130 280 150 280 {}
T {T46} 125 276 0 1 0.2 0.2 {}
B 5 147.5 297.5 152.5 302.5 {name=T47 dir=inout}
L 7 130 300 150 300 {}
T {T47} 125 296 0 1 0.2 0.2 {}
B 5 147.5 317.5 152.5 322.5 {name=T48 dir=inout}
L 7 130 320 150 320 {}
T {T48} 125 316 0 1 0.2 0.2 {}
B 5 147.5 337.5 152.5 342.5 {name=T49 dir=inout}
L 7 130 340 150 340 {}
T {T49} 125 336 0 1 0.2 0.2 {}
B 5 147.5 357.5 152.5 362.5 {name=T50 dir=inout}
L 7 130 360 150 360 {}
T {T50} 125 356 0 1 0.2 0.2 {}
B 5 147.5 377.5 152.5 382.5 {name=T51 dir=inout}
L 7 130 380 150 380 {}
T {T51} 125 376 0 1 0.2 0.2 {}
B 5 147.5 397.5 152.5 402.5 {name=T52 dir=inout}
L 7 130 400 150 400 {}
T {T52} 125 396 0 1 0.2 0.2 {}
B 5 147.5 417.5 152.5 422.5 {name=T53 dir=inout}
L 7 130 420 150 420 {}
T {T53} 125 416 0 1 0.2 0.2 {}
B 5 147.5 437.5 152.5 442.5 {name=T54 dir=inout}
L 7 130 440 150 440 {}
T {T54} 125 436 0 1 0.2 0.2 {}
B 5 147.5 457.5 152.5 462.5 {name=T55 dir=inout}
L 7 130 460 150 460 {}
T {T55} 125 456 0 1 0.2 0.2 {}
B 5 147.5 477.5 152.5 482.5 {name=T56 dir=inout}
L 7 130 480 150 480 {}
T {T56} 125 476 0 1 0.2 0.2 {}
B 5 147.5 497.5 152.5 502.5 {name=T57 dir=inout}
L 7 130 500 150 500 {}
T {T57} 125 496 0 1 0.2 0.2 {}
B 5 147.5 517.5 152.5 522.5 {name=T58 dir=inout}
L 7 130 520 150 520 {}
T {T58} 125 516 0 1 0.2 0.2 {}
B 5 147.5 537.5 152.5 542.5 {name=T59 dir=inout}
L 7 130 540 150 540 {}
T {T59} 125 536 0 1 0.2 0.2 {}
B 5 147.5 557.5 152.5 562.5 {name=T60 dir=inout}
L 7 130 560 150 560 {}
T {T60} 125 556 0 1 0.2 0.2 {}
B 5 147.5 577.5 152.5 582.5 {name=T61 dir=inout}
L 7 130 580 150 580 {}
T {T61} 125 576 0 1 0.2 0.2 {}
B 5 147.5 597.5 152.5 602.5 {name=T62 dir=inout}
L 7 130 600 150 600 {}
T {T62} 125 596 0 1 0.2 0.2 {}
B 5 147.5 617.5 152.5 622.5 {name=T63 dir=inout}
L 7 130 620 150 620 {}
T {T63} 125 616 0 1 0.2 0.2 {}
B 5 147.5 637.5 152.5 642.5 {name=SUB dir=inout}
L 7 130 640 150 640 {}
T {SUB} 125 636 0 1 0.2 0.2 {}
