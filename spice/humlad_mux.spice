* Humlad tree mux

* Add a wire load on each half's output
* Each estimate is 0.15 fF/um of Metal2 over a quarter of the level's span at a 6 um input pitch.

* 4:1 level, S1 at its output
.subckt humlad_mux4 IN0 IN1 IN2 IN3 OUT S0 S0B S1 S1B VDD VSS
xlow IN0 IN1 LOW S0 S0B VDD VSS humlad_mux2
xhigh IN2 IN3 HIGH S0 S0B VDD VSS humlad_mux2
xout LOW HIGH OUT S1 S1B VDD VSS humlad_mux2
xwirelow LOW VSS cparasitic c=1f
xwirehigh HIGH VSS cparasitic c=1f
.ends

* 8:1 level, S2 at its output
.subckt humlad_mux8 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT S0 S0B S1 S1B S2 S2B VDD VSS
xlow IN0 IN1 IN2 IN3 LOW S0 S0B S1 S1B VDD VSS humlad_mux4
xhigh IN4 IN5 IN6 IN7 HIGH S0 S0B S1 S1B VDD VSS humlad_mux4
xout LOW HIGH OUT S2 S2B VDD VSS humlad_mux2
xwirelow LOW VSS cparasitic c=2f
xwirehigh HIGH VSS cparasitic c=2f
.ends

* 16:1 level, S3 at its output
.subckt humlad_mux16 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 OUT S0
+ S0B S1 S1B S2 S2B S3 S3B VDD VSS
xlow IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 LOW S0 S0B S1 S1B S2 S2B VDD VSS humlad_mux8
xhigh IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 HIGH S0 S0B S1 S1B S2 S2B VDD VSS humlad_mux8
xout LOW HIGH OUT S3 S3B VDD VSS humlad_mux2
xwirelow LOW VSS cparasitic c=4f
xwirehigh HIGH VSS cparasitic c=4f
.ends

* 32:1 level, S4 at its output
.subckt humlad_mux32 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16 IN17
+ IN18 IN19 IN20 IN21 IN22 IN23 IN24 IN25 IN26 IN27 IN28 IN29 IN30 IN31 OUT S0 S0B S1 S1B S2 S2B S3
+ S3B S4 S4B VDD VSS
xlow IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 LOW S0 S0B S1 S1B S2 S2B
+ S3 S3B VDD VSS humlad_mux16
xhigh IN16 IN17 IN18 IN19 IN20 IN21 IN22 IN23 IN24 IN25 IN26 IN27 IN28 IN29 IN30 IN31 HIGH S0 S0B S1
+ S1B S2 S2B S3 S3B VDD VSS humlad_mux16
xout LOW HIGH OUT S4 S4B VDD VSS humlad_mux2
xwirelow LOW VSS cparasitic c=8f
xwirehigh HIGH VSS cparasitic c=8f
.ends

* 64:1 level, a gate on each half, so that both can be off while the column shares
.subckt humlad_mux64 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16 IN17
+ IN18 IN19 IN20 IN21 IN22 IN23 IN24 IN25 IN26 IN27 IN28 IN29 IN30 IN31 IN32 IN33 IN34 IN35 IN36
+ IN37 IN38 IN39 IN40 IN41 IN42 IN43 IN44 IN45 IN46 IN47 IN48 IN49 IN50 IN51 IN52 IN53 IN54 IN55
+ IN56 IN57 IN58 IN59 IN60 IN61 IN62 IN63 OUT S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B ENL ENLB ENH ENHB VDD
+ VSS
xlow IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16 IN17 IN18 IN19 IN20
+ IN21 IN22 IN23 IN24 IN25 IN26 IN27 IN28 IN29 IN30 IN31 LOW S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B VDD
+ VSS humlad_mux32
xhigh IN32 IN33 IN34 IN35 IN36 IN37 IN38 IN39 IN40 IN41 IN42 IN43 IN44 IN45 IN46 IN47 IN48 IN49 IN50
+ IN51 IN52 IN53 IN54 IN55 IN56 IN57 IN58 IN59 IN60 IN61 IN62 IN63 HIGH S0 S0B S1 S1B S2 S2B S3 S3B
+ S4 S4B VDD VSS humlad_mux32
xlowgate LOW OUT ENL ENLB VDD VSS humlad_tgate
xhighgate HIGH OUT ENH ENHB VDD VSS humlad_tgate
xwirelow LOW VSS cparasitic c=16f
xwirehigh HIGH VSS cparasitic c=16f
.ends
