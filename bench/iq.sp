* Humlad iq bench: idle supply current with the register loaded

.param fast=1
.param tload=2u tend=32u

.include $ROOT/spice/humlad_mux.spice
.include $ROOT/spice/humlad_core.spice
.include $ROOT/spice/humlad.spice
.include $ROOT/bench/loads.spice

* Supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* References
.include $ROOT/bench/references.spice

* Logic stimulus, reset and then one load of code 26 (011010)
vrst rst 0 pwl(0 {vddl} 100n {vddl} 102n 0 300n 0 302n {vddl})
vclk clk 0 pwl(0 0 {tload} 0 {tload+2n} {vddl} {tload+50n} {vddl} {tload+52n} 0)
vload load 0 pwl(0 0 {tload-100n} 0 {tload-98n} {vddl} {tload+100n} {vddl} {tload+102n} 0)
vone one 0 {vddl}
vfastin fastin 0 {fast*vddl}

* Control register in Icarus
.model tologic adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl})
.model tovddl dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=2n t_fall=2n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/humlad_ctrl.vvp"]
aclk [clk rst load 0 one one 0 one 0 fastin 0 0 0 0 0 0 0] [dclk drst dload dc5 dc4 dc3 dc2 dc1 dc0
+ dfastin dsharein dn5 dn4 dn3 dn2 dn1 dn0] tologic
actrl [dclk drst dload dc5 dc4 dc3 dc2 dc1 dc0 dfastin dsharein dn5 dn4 dn3 dn2 dn1 dn0] [ds5 ds4 ds3 ds2
+ ds1 ds0 dfast dshare denlow denhigh] ctrl
asel [ds4 ds3 ds2 ds1 ds0 dfast dshare denlow denhigh] [sel4d sel3d sel2d sel1d sel0d fastd shared
+ enlowd enhighd] tovddl
rsel0 sel0d sel0 2k
rsel1 sel1d sel1 2k
rsel2 sel2d sel2 2k
rsel3 sel3d sel3 2k
rsel4 sel4d sel4 2k
renlow enlowd enlow 2k
renhigh enhighd enhigh 2k
rfast fastd fast 2k
rshare shared share 2k

* Macro and drawn column
xdut vdd 0 vddl vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 sel0 sel1 sel2 sel3 sel4 enlow enhigh fast
+ share col csh t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 humlad
xcol col colfar 0 column_line
xcsh csh 0 cparasitic c=2p

.options method=gear klu rshunt=1e12
.tran 20n {tend} 0 200n
.control
save i(vdd) v(colfar)

* Power up where Newton fails, as in the settle bench
optran 1 1 1 50n 60u 0
run
meas tran supply avg i(vdd) from=22u to=32u
meas tran column find v(colfar) at=32u
let idd_ma = -supply*1e3
print idd_ma
.endc

.end
