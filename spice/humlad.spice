* Humlad grayscale reference, one column channel

.subckt humlad VDD VSS VDDL VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 SEL0 SEL1 SEL2 SEL3 SEL4 ENLOW ENHIGH FAST SHARE COL CSH T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63

* Core with each buffer's loop closed at its own tap
xcore VDD VSS FASTH VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 T0 T1 T4 T8 T14 T20 T32 T43 T49 T55 T59 T62 T63 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 humlad_core

* Level shifters from the logic supply
xls0 VDD VDDL VSS SEL0 S0 S0B humlad_lvlshift
xls1 VDD VDDL VSS SEL1 S1 S1B humlad_lvlshift
xls2 VDD VDDL VSS SEL2 S2 S2B humlad_lvlshift
xls3 VDD VDDL VSS SEL3 S3 S3B humlad_lvlshift
xls4 VDD VDDL VSS SEL4 S4 S4B humlad_lvlshift
xlslow VDD VDDL VSS ENLOW EL ELB humlad_lvlshift
xlshigh VDD VDDL VSS ENHIGH EH EHB humlad_lvlshift
xlsshare VDD VDDL VSS SHARE SH SHB humlad_lvlshift
xlsf VDD VDDL VSS FAST FASTH FASTB humlad_lvlshift

* Select lines run the length of the tree, the last level's and the share switch's stay local
xwsel0 S0 VSS cparasitic c=200f
xwselb0 S0B VSS cparasitic c=200f
xwsel1 S1 VSS cparasitic c=120f
xwselb1 S1B VSS cparasitic c=120f
xwsel2 S2 VSS cparasitic c=80f
xwselb2 S2B VSS cparasitic c=80f
xwsel3 S3 VSS cparasitic c=60f
xwselb3 S3B VSS cparasitic c=60f
xwsel4 S4 VSS cparasitic c=40f
xwselb4 S4B VSS cparasitic c=40f
xwlow EL VSS cparasitic c=30f
xwlowb ELB VSS cparasitic c=30f
xwhigh EH VSS cparasitic c=30f
xwhighb EHB VSS cparasitic c=30f
xwshare SH VSS cparasitic c=20f
xwshareb SHB VSS cparasitic c=20f

* Channel
xmux T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 COL S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B EL ELB EH EHB VDD VSS humlad_mux64
xwcol COL VSS cparasitic c=100f

* Share switch onto the line common to all channels
xshare COL CSH SH SHB VDD VSS humlad_tgate

.ends humlad
