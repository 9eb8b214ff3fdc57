* Humlad core: reference buffers, dividers, string and bias

.subckt humlad_core VDD VSS FASTH VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63

* Bias, fast range when FASTH is at VDD
xbias VDD VSS FASTH IBN0 IBN1 IBN2 IBN3 IBN4 IBN5 IBP0 IBP1 IBP2 IBP3 IBP4 IBP5 IBP6 humlad_bias

* First-stage buffers on the references, second-stage buffers on the dividers
xbuf0 VDD VSS VIN0 FB0 T0 IBN0 humlad_buf_n
xbuf1 VDD VSS VIN1 FB1 T1 IBN1 humlad_buf_n
xbuf2 VDD VSS S1 FB2 T4 IBN2 humlad_buf_n
xbuf3 VDD VSS VIN2 FB3 T8 IBN3 humlad_buf_n
xbuf4 VDD VSS S2 FB4 T14 IBN4 humlad_buf_n
xbuf5 VDD VSS VIN3 FB5 T20 IBN5 humlad_buf_n
xbuf6 VDD VSS S3 FB6 T32 IBP0 humlad_buf_p
xbuf7 VDD VSS VIN4 FB7 T43 IBP1 humlad_buf_p
xbuf8 VDD VSS S4 FB8 T49 IBP2 humlad_buf_p
xbuf9 VDD VSS VIN5 FB9 T55 IBP3 humlad_buf_p
xbuf10 VDD VSS S5 FB10 T59 IBP4 humlad_buf_p
xbuf11 VDD VSS VIN6 FB11 T62 IBP5 humlad_buf_p
xbuf12 VDD VSS VIN7 FB12 T63 IBP6 humlad_buf_p

* Dividers between adjacent middle drive points
xdiv1 T1 T8 S1 VSS humlad_divider ntop=3 nbot=4
xdiv2 T8 T20 S2 VSS humlad_divider ntop=6 nbot=6
xdiv3 T20 T43 S3 VSS humlad_divider ntop=12 nbot=11
xdiv4 T43 T55 S4 VSS humlad_divider ntop=6 nbot=6
xdiv5 T55 T62 S5 VSS humlad_divider ntop=4 nbot=3

* String
xladder T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VSS humlad_ladder

* Wire loads of the drive-point nets, about 0.5 mm of Metal2 each
xwire0 T0 VSS cparasitic c=60f
xwire1 T1 VSS cparasitic c=60f
xwire2 T4 VSS cparasitic c=60f
xwire3 T8 VSS cparasitic c=60f
xwire4 T14 VSS cparasitic c=60f
xwire5 T20 VSS cparasitic c=60f
xwire6 T32 VSS cparasitic c=60f
xwire7 T43 VSS cparasitic c=60f
xwire8 T49 VSS cparasitic c=60f
xwire9 T55 VSS cparasitic c=60f
xwire10 T59 VSS cparasitic c=60f
xwire11 T62 VSS cparasitic c=60f
xwire12 T63 VSS cparasitic c=60f
xwires1 S1 VSS cparasitic c=30f
xwires2 S2 VSS cparasitic c=30f
xwires3 S3 VSS cparasitic c=30f
xwires4 S4 VSS cparasitic c=30f
xwires5 S5 VSS cparasitic c=30f

.ends humlad_core
