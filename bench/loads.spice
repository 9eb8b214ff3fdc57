* Column loads of the settle, stability and iq benches

* Drawn column, 15 kOhm and 20 pF in 20 sections
.subckt column_line NEAR FAR VSS
r0 NEAR n1 750
c0 n1 VSS 1p
r1 n1 n2 750
c1 n2 VSS 1p
r2 n2 n3 750
c2 n3 VSS 1p
r3 n3 n4 750
c3 n4 VSS 1p
r4 n4 n5 750
c4 n5 VSS 1p
r5 n5 n6 750
c5 n6 VSS 1p
r6 n6 n7 750
c6 n7 VSS 1p
r7 n7 n8 750
c7 n8 VSS 1p
r8 n8 n9 750
c8 n9 VSS 1p
r9 n9 n10 750
c9 n10 VSS 1p
r10 n10 n11 750
c10 n11 VSS 1p
r11 n11 n12 750
c11 n12 VSS 1p
r12 n12 n13 750
c12 n13 VSS 1p
r13 n13 n14 750
c13 n14 VSS 1p
r14 n14 n15 750
c14 n15 VSS 1p
r15 n15 n16 750
c15 n16 VSS 1p
r16 n16 n17 750
c16 n17 VSS 1p
r17 n17 n18 750
c17 n18 VSS 1p
r18 n18 n19 750
c18 n19 VSS 1p
r19 n19 FAR 750
c19 FAR VSS 1p
.ends

* The other columns as one line, count of them in parallel
.subckt others_line NEAR FAR VSS count={ncol-1}
r0 NEAR n1 {750/count}
c0 n1 VSS {1p*count}
r1 n1 n2 {750/count}
c1 n2 VSS {1p*count}
r2 n2 n3 {750/count}
c2 n3 VSS {1p*count}
r3 n3 n4 {750/count}
c3 n4 VSS {1p*count}
r4 n4 n5 {750/count}
c4 n5 VSS {1p*count}
r5 n5 n6 {750/count}
c5 n6 VSS {1p*count}
r6 n6 n7 {750/count}
c6 n7 VSS {1p*count}
r7 n7 n8 {750/count}
c7 n8 VSS {1p*count}
r8 n8 n9 {750/count}
c8 n9 VSS {1p*count}
r9 n9 n10 {750/count}
c9 n10 VSS {1p*count}
r10 n10 n11 {750/count}
c10 n11 VSS {1p*count}
r11 n11 n12 {750/count}
c11 n12 VSS {1p*count}
r12 n12 n13 {750/count}
c12 n13 VSS {1p*count}
r13 n13 n14 {750/count}
c13 n14 VSS {1p*count}
r14 n14 n15 {750/count}
c14 n15 VSS {1p*count}
r15 n15 n16 {750/count}
c15 n16 VSS {1p*count}
r16 n16 n17 {750/count}
c16 n17 VSS {1p*count}
r17 n17 n18 {750/count}
c17 n18 VSS {1p*count}
r18 n18 n19 {750/count}
c18 n19 VSS {1p*count}
r19 n19 FAR {750/count}
c19 FAR VSS {1p*count}
.ends

* Transmission gates of the other channels, one device standing for count of them
.subckt others_mux2 A B OUT S SB VDD VSS count={ncol-1}
xna A SB OUT VSS sg13_hv_nmos w=5u l=0.45u ng=2 m={count}
xpa OUT S A VDD sg13_hv_pmos w=16u l=0.45u ng=2 m={count}
xnb B S OUT VSS sg13_hv_nmos w=5u l=0.45u ng=2 m={count}
xpb OUT SB B VDD sg13_hv_pmos w=16u l=0.45u ng=2 m={count}
.ends

* Share switches and last-level gates of the other channels
.subckt others_tgate A B EN ENB VDD VSS count={ncol-1}
xn A EN B VSS sg13_hv_nmos w=5u l=0.45u ng=2 m={count}
xp B ENB A VDD sg13_hv_pmos w=16u l=0.45u ng=2 m={count}
.ends

* 4:1 level
.subckt others_mux4 IN0 IN1 IN2 IN3 OUT S0 S0B S1 S1B VDD VSS count={ncol-1}
xlow IN0 IN1 LOW S0 S0B VDD VSS others_mux2 count={count}
xhigh IN2 IN3 HIGH S0 S0B VDD VSS others_mux2 count={count}
xout LOW HIGH OUT S1 S1B VDD VSS others_mux2 count={count}
cwirelow LOW VSS {1f*count}
cwirehigh HIGH VSS {1f*count}
.ends

* 8:1 level
.subckt others_mux8 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT S0 S0B S1 S1B S2 S2B VDD VSS count={ncol-1}
xlow IN0 IN1 IN2 IN3 LOW S0 S0B S1 S1B VDD VSS others_mux4 count={count}
xhigh IN4 IN5 IN6 IN7 HIGH S0 S0B S1 S1B VDD VSS others_mux4 count={count}
xout LOW HIGH OUT S2 S2B VDD VSS others_mux2 count={count}
cwirelow LOW VSS {2f*count}
cwirehigh HIGH VSS {2f*count}
.ends

* 16:1 level
.subckt others_mux16 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 OUT S0
+ S0B S1 S1B S2 S2B S3 S3B VDD VSS count={ncol-1}
xlow IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 LOW S0 S0B S1 S1B S2 S2B VDD VSS others_mux8 count={count}
xhigh IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 HIGH S0 S0B S1 S1B S2 S2B VDD VSS others_mux8 count={count}
xout LOW HIGH OUT S3 S3B VDD VSS others_mux2 count={count}
cwirelow LOW VSS {4f*count}
cwirehigh HIGH VSS {4f*count}
.ends

* 32:1 level
.subckt others_mux32 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16 IN17
+ IN18 IN19 IN20 IN21 IN22 IN23 IN24 IN25 IN26 IN27 IN28 IN29 IN30 IN31 OUT S0 S0B S1 S1B S2 S2B S3
+ S3B S4 S4B VDD VSS count={ncol-1}
xlow IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 LOW S0 S0B S1 S1B S2 S2B
+ S3 S3B VDD VSS others_mux16 count={count}
xhigh IN16 IN17 IN18 IN19 IN20 IN21 IN22 IN23 IN24 IN25 IN26 IN27 IN28 IN29 IN30 IN31 HIGH S0 S0B S1
+ S1B S2 S2B S3 S3B VDD VSS others_mux16 count={count}
xout LOW HIGH OUT S4 S4B VDD VSS others_mux2 count={count}
cwirelow LOW VSS {8f*count}
cwirehigh HIGH VSS {8f*count}
.ends

* 64:1 level, each half with its own gate so that the channel can part
.subckt others_mux64 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16 IN17
+ IN18 IN19 IN20 IN21 IN22 IN23 IN24 IN25 IN26 IN27 IN28 IN29 IN30 IN31 IN32 IN33 IN34 IN35 IN36
+ IN37 IN38 IN39 IN40 IN41 IN42 IN43 IN44 IN45 IN46 IN47 IN48 IN49 IN50 IN51 IN52 IN53 IN54 IN55
+ IN56 IN57 IN58 IN59 IN60 IN61 IN62 IN63 OUT S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B ENL ENLB ENH ENHB VDD
+ VSS count={ncol-1}
xlow IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16 IN17 IN18 IN19 IN20
+ IN21 IN22 IN23 IN24 IN25 IN26 IN27 IN28 IN29 IN30 IN31 LOW S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B VDD
+ VSS others_mux32 count={count}
xhigh IN32 IN33 IN34 IN35 IN36 IN37 IN38 IN39 IN40 IN41 IN42 IN43 IN44 IN45 IN46 IN47 IN48 IN49 IN50
+ IN51 IN52 IN53 IN54 IN55 IN56 IN57 IN58 IN59 IN60 IN61 IN62 IN63 HIGH S0 S0B S1 S1B S2 S2B S3 S3B
+ S4 S4B VDD VSS others_mux32 count={count}
xlowgate LOW OUT ENL ENLB VDD VSS others_tgate count={count}
xhighgate HIGH OUT ENH ENHB VDD VSS others_tgate count={count}
cwirelow LOW VSS {16f*count}
cwirehigh HIGH VSS {16f*count}
.ends
