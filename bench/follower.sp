* Humlad follower bench: buffer on T0 with its bias, loaded as in place

.param fast=1
* others_line and others_mux64 stand for ncol - 1 columns, so 133 gives a row of 132
.param ncol=133

.include $ROOT/bench/loads.spice

* Supplies and range
vdd vdd 0 {vdd}
vfast fasth 0 {fast*vdd}

* Bias, with the legs of the other buffers held at their in-place voltages
xbias vdd 0 fasth ibn0 ibn1 ibn2 ibn3 ibn4 ibn5 ibp0 ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 humlad_bias
vlegn ibnleg 0 1.0
vlegp ibpleg 0 {vdd-1.0}
vlegn1 ibn1 ibnleg 0
vlegn2 ibn2 ibnleg 0
vlegn3 ibn3 ibnleg 0
vlegn4 ibn4 ibnleg 0
vlegn5 ibn5 ibnleg 0
vlegp0 ibp0 ibpleg 0
vlegp1 ibp1 ibpleg 0
vlegp2 ibp2 ibpleg 0
vlegp3 ibp3 ibpleg 0
vlegp4 ibp4 ibpleg 0
vlegp5 ibp5 ibpleg 0
vlegp6 ibp6 ibpleg 0

* Buffer on T0, its loop broken at the inverting input
vr0 r0 0 2.7
rin0 r0 vin0 1k
xbuf vdd 0 vin0 fb t0 ibn0 humlad_buf_n
vprobe fb t0 dc 0 ac 1

* String seen from T0: 22 units of 80 Ohm to the buffer on T1
vr1 r1 0 2.425
rstring t0 r1 1760

* Row of 132 columns through their channels, code 0 selecting T0
vsel sel 0 0
vselb selb 0 {vdd}
xrow t0 rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest col sel selb sel selb sel selb sel selb sel selb sel selb vdd 0 others_mux64
vcol col colnear 0
xline colnear colfar 0 others_line
vrest rest 0 2.4

.options klu rshunt=1e12 keepopinfo
.control
set wr_singlescale
set wr_vecnames
save v(t0) v(fb) i(vcol)

* Operating point, from a power-up where Newton fails
optran 0 0 0 100n 60u 10u

* Settled state, 20 us after the operating point
tran 0.5u 20u
wrdata settled.txt v(t0)
destroy all

* Loop gain and column load
reset
ac dec 20 10 10meg
let loop = -v(t0)/v(fb)
wrdata loop.txt loop
let load = i(vcol)/v(t0)
wrdata load.txt load
setplot op1
wrdata op.txt v(t0)
.endc

.end
