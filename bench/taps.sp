* Humlad taps bench: every tap against its design voltage

.param fast=1 code=26

.include $ROOT/spice/humlad_mux.spice
.include $ROOT/spice/humlad_core.spice
.include $ROOT/spice/humlad.spice
.include $ROOT/bench/loads.spice

* Supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* References
.include $ROOT/bench/references.spice

* Range and code from DC levels
vfast fastd 0 {fast*vddl}
rfast fastd fast 2k
vsel0 sel0d 0 {vddl*(floor(code/1) - 2*floor(code/2))}
rsel0 sel0d sel0 2k
vsel1 sel1d 0 {vddl*(floor(code/2) - 2*floor(code/4))}
rsel1 sel1d sel1 2k
vsel2 sel2d 0 {vddl*(floor(code/4) - 2*floor(code/8))}
rsel2 sel2d sel2 2k
vsel3 sel3d 0 {vddl*(floor(code/8) - 2*floor(code/16))}
rsel3 sel3d sel3 2k
vsel4 sel4d 0 {vddl*(floor(code/16) - 2*floor(code/32))}
rsel4 sel4d sel4 2k
venhigh enhighd 0 {vddl*(floor(code/32) - 2*floor(code/64))}
renhigh enhighd enhigh 2k
venlow enlowd 0 {vddl*(1 - floor(code/32) + 2*floor(code/64))}
renlow enlowd enlow 2k

* Sharing off
rshare share 0 2k

* Macro and drawn column
xdut vdd 0 vddl vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 sel0 sel1 sel2 sel3 sel4 enlow enhigh fast
+ share col csh t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 humlad
xcol col colfar 0 column_line
xcsh csh 0 cparasitic c=2p

* Settled state as nodesets
.include $ROOT/bench/taps_nodesets.spice

* Newton from the nodesets stops within a few steps, and at the default
* reltol it leaves nodes of the buffers off by enough that the first transient
* steps kick a tap by up to 0.5 mV, which the drift check fails. reltol=1e-6
* removes the kick and costs the run no time where Newton converges.
.options klu rshunt=1e12 reltol=1e-6
.control
* Operating point, then the drift window
* Newton converges from the nodesets at the four corners and the crossings.
* Where it fails, gmin stepping and then a power-up of 60 us with the sources ramped over 10 us
* follow. Source stepping is left out, because where it fails it leaves a
* state from which the power-up can stop with "timestep too small". The taps
* are read at the end of the 11 us transient after the operating point, and
* the post script fails a run whose taps still move over its last 10 us.
optran 1 1 0 100n 60u 10u
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28)
+ v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40) v(t41) v(t42)
+ v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56)
+ v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63)
tran 0.5u 11u

* Keep the settled state for tools/taps_nodesets.py
wrnodev settled.ic
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26)
+ v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40)
+ v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54)
+ v(t55) v(t56) v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63)
.endc

.end
