* Humlad stability bench: loop gain of each buffer in place

.param fast=1 ncol=132
.param probe=0 code=0

.include $ROOT/spice/humlad_mux.spice
.include $ROOT/spice/humlad_core.spice
.include $ROOT/bench/loads.spice

* Supplies and range
vdd vdd 0 {vdd}
vfast fasth 0 {fast*vdd}

* References through their source resistance
vr0 r0 0 2.7
vr1 r1 0 2.425
vr2 r2 0 2.075
vr3 r3 0 1.775
vr4 r4 0 1.2
vr5 r5 0 0.9
vr6 r6 0 0.55
vr7 r7 0 0.3
rin0 r0 vin0 1k
rin1 r1 vin1 1k
rin2 r2 vin2 1k
rin3 r3 vin3 1k
rin4 r4 vin4 1k
rin5 r5 vin5 1k
rin6 r6 vin6 1k
rin7 r7 vin7 1k

* Core, each loop closed through its probe
xcore vdd 0 fasth vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9
+ fb10 fb11 fb12 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 humlad_core
vprobe0 fb0 t0 dc 0 ac {probe == 0 ? 1 : 0}
vprobe1 fb1 t1 dc 0 ac {probe == 1 ? 1 : 0}
vprobe2 fb2 t4 dc 0 ac {probe == 2 ? 1 : 0}
vprobe3 fb3 t8 dc 0 ac {probe == 3 ? 1 : 0}
vprobe4 fb4 t14 dc 0 ac {probe == 4 ? 1 : 0}
vprobe5 fb5 t20 dc 0 ac {probe == 5 ? 1 : 0}
vprobe6 fb6 t32 dc 0 ac {probe == 6 ? 1 : 0}
vprobe7 fb7 t43 dc 0 ac {probe == 7 ? 1 : 0}
vprobe8 fb8 t49 dc 0 ac {probe == 8 ? 1 : 0}
vprobe9 fb9 t55 dc 0 ac {probe == 9 ? 1 : 0}
vprobe10 fb10 t59 dc 0 ac {probe == 10 ? 1 : 0}
vprobe11 fb11 t62 dc 0 ac {probe == 11 ? 1 : 0}
vprobe12 fb12 t63 dc 0 ac {probe == 12 ? 1 : 0}

* Channel select at VDD level, from the code of the probed buffer's tap
vsel0 s0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vselb0 s0b 0 {vdd - vdd*(floor(code/1) - 2*floor(code/2))}
vsel1 s1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vselb1 s1b 0 {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
vsel2 s2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vselb2 s2b 0 {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
vsel3 s3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vselb3 s3b 0 {vdd - vdd*(floor(code/8) - 2*floor(code/16))}
vsel4 s4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vselb4 s4b 0 {vdd - vdd*(floor(code/16) - 2*floor(code/32))}
vsel5 s5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vselb5 s5b 0 {vdd - vdd*(floor(code/32) - 2*floor(code/64))}

* Drawn channel and column
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49
+ t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 col s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5
+ s5b vdd 0 humlad_mux64
vcol col colnear 0
xcol colnear colfar 0 column_line

* Other columns
.if (ncol > 1)
xothers t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 ocol s0 s0b s1 s1b s2 s2b s3 s3b s4
+ s4b s5 s5b vdd 0 others_mux64
vothercol ocol ocolnear 0
xothercol ocolnear ocolfar 0 others_line
.else
vothercol ocolnear 0 0
.endif

.options klu rshunt=1e12 keepopinfo
.control
set wr_singlescale
set wr_vecnames
save v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
+ v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7) v(fb8) v(fb9) v(fb10) v(fb11) v(fb12)
+ i(vcol) i(vothercol)

* Operating points from a power-up
* Newton fails at the slow corners in the low-power range, and ngspice's
* transient fallback of 10 us then leaves the macro unsettled. The fallback is
* made a power-up of 60 us with the sources ramped over the first 10 us. The
* first operating point below is that power-up alone. A reset restores the
* options, so each loop tries Newton, gmin and source stepping first, and
* falls back to the same power-up. Each loop's operating point is written out,
* and the post script holds it to the settled state of the drive points taken here.
optran 0 0 0 100n 60u 10u

* Settled state, 20 us after the operating point
tran 0.5u 20u
wrdata settled.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T0
alterparam probe = 0
alterparam code = 0
reset
ac dec 20 10 10meg
let loop = -v(t0)/v(fb0)
wrdata loop0.txt loop
let load = (i(vcol) + i(vothercol))/v(t0)
wrdata load0.txt load
setplot op1
wrdata op0.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T1
alterparam probe = 1
alterparam code = 1
reset
ac dec 20 10 10meg
let loop = -v(t1)/v(fb1)
wrdata loop1.txt loop
let load = (i(vcol) + i(vothercol))/v(t1)
wrdata load1.txt load
setplot op1
wrdata op1.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T4
alterparam probe = 2
alterparam code = 4
reset
ac dec 20 10 10meg
let loop = -v(t4)/v(fb2)
wrdata loop2.txt loop
let load = (i(vcol) + i(vothercol))/v(t4)
wrdata load2.txt load
setplot op1
wrdata op2.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T8
alterparam probe = 3
alterparam code = 8
reset
ac dec 20 10 10meg
let loop = -v(t8)/v(fb3)
wrdata loop3.txt loop
let load = (i(vcol) + i(vothercol))/v(t8)
wrdata load3.txt load
setplot op1
wrdata op3.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T14
alterparam probe = 4
alterparam code = 14
reset
ac dec 20 10 10meg
let loop = -v(t14)/v(fb4)
wrdata loop4.txt loop
let load = (i(vcol) + i(vothercol))/v(t14)
wrdata load4.txt load
setplot op1
wrdata op4.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T20
alterparam probe = 5
alterparam code = 20
reset
ac dec 20 10 10meg
let loop = -v(t20)/v(fb5)
wrdata loop5.txt loop
let load = (i(vcol) + i(vothercol))/v(t20)
wrdata load5.txt load
setplot op1
wrdata op5.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T32
alterparam probe = 6
alterparam code = 32
reset
ac dec 20 10 10meg
let loop = -v(t32)/v(fb6)
wrdata loop6.txt loop
let load = (i(vcol) + i(vothercol))/v(t32)
wrdata load6.txt load
setplot op1
wrdata op6.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T43
alterparam probe = 7
alterparam code = 43
reset
ac dec 20 10 10meg
let loop = -v(t43)/v(fb7)
wrdata loop7.txt loop
let load = (i(vcol) + i(vothercol))/v(t43)
wrdata load7.txt load
setplot op1
wrdata op7.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T49
alterparam probe = 8
alterparam code = 49
reset
ac dec 20 10 10meg
let loop = -v(t49)/v(fb8)
wrdata loop8.txt loop
let load = (i(vcol) + i(vothercol))/v(t49)
wrdata load8.txt load
setplot op1
wrdata op8.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T55
alterparam probe = 9
alterparam code = 55
reset
ac dec 20 10 10meg
let loop = -v(t55)/v(fb9)
wrdata loop9.txt loop
let load = (i(vcol) + i(vothercol))/v(t55)
wrdata load9.txt load
setplot op1
wrdata op9.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T59
alterparam probe = 10
alterparam code = 59
reset
ac dec 20 10 10meg
let loop = -v(t59)/v(fb10)
wrdata loop10.txt loop
let load = (i(vcol) + i(vothercol))/v(t59)
wrdata load10.txt load
setplot op1
wrdata op10.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T62
alterparam probe = 11
alterparam code = 62
reset
ac dec 20 10 10meg
let loop = -v(t62)/v(fb11)
wrdata loop11.txt loop
let load = (i(vcol) + i(vothercol))/v(t62)
wrdata load11.txt load
setplot op1
wrdata op11.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all

* Loop of the buffer on T63
alterparam probe = 12
alterparam code = 63
reset
ac dec 20 10 10meg
let loop = -v(t63)/v(fb12)
wrdata loop12.txt loop
let load = (i(vcol) + i(vothercol))/v(t63)
wrdata load12.txt load
setplot op1
wrdata op12.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
destroy all
.endc

.end
