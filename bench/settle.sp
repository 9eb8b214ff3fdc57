* Humlad settle bench: worst-load row steps at the far end of the drawn column

.param fast=1 ncol=132
.param row={fast > 0.5 ? 40u : 90u} first={row}
.param t0=2u t1={t0+first} t2={t1+row} t3={t2+row} tend={t3+row}

.include $ROOT/spice/humlad_mux.spice
.include $ROOT/spice/humlad_core.spice
.include $ROOT/spice/humlad.spice
.include $ROOT/bench/loads.spice

* Supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* References
.include $ROOT/bench/references.spice

* Logic stimulus, one clock pulse at each load
* Codes 63, 26, 0, 37 split into bits 5, 2, 0 (1 0 0 1) and bits 4, 3, 1 (1 1 0 0).
vrst rst 0 pwl(0 {vddl} 100n {vddl} 102n 0 300n 0 302n {vddl})
vclk clk 0 pwl(0 0 {t0} 0 {t0+2n} {vddl} {t0+50n} {vddl} {t0+52n} 0
+ {t1} 0 {t1+2n} {vddl} {t1+50n} {vddl} {t1+52n} 0
+ {t2} 0 {t2+2n} {vddl} {t2+50n} {vddl} {t2+52n} 0
+ {t3} 0 {t3+2n} {vddl} {t3+50n} {vddl} {t3+52n} 0)
vload load 0 pwl(0 0 {t0-100n} 0 {t0-98n} {vddl} {t0+100n} {vddl} {t0+102n} 0
+ {t1-100n} 0 {t1-98n} {vddl} {t1+100n} {vddl} {t1+102n} 0
+ {t2-100n} 0 {t2-98n} {vddl} {t2+100n} {vddl} {t2+102n} 0
+ {t3-100n} 0 {t3-98n} {vddl} {t3+100n} {vddl} {t3+102n} 0)
vbita bita 0 pwl(0 {vddl} {t1-200n} {vddl} {t1-198n} 0 {t3-200n} 0 {t3-198n} {vddl})
vbitb bitb 0 pwl(0 {vddl} {t2-200n} {vddl} {t2-198n} 0)
vfastin fastin 0 {fast*vddl}

* Control register in Icarus
.model tologic adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl})
.model tovddl dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=2n t_fall=2n)
.model tovdd dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/humlad_ctrl.vvp"]
.model tovddinv dac_bridge(out_low={vdd} out_high=0 out_undef={vdd} t_rise=2n t_fall=2n)
aclk [clk rst load bita bitb bitb bita bitb bita fastin 0 0 0 0 0 0 0] [dclk drst dload dc5 dc4 dc3 dc2 dc1
+ dc0 dfastin dsharein dn5 dn4 dn3 dn2 dn1 dn0] tologic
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

* Macro
xdut vdd 0 vddl vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 sel0 sel1 sel2 sel3 sel4 enlow enhigh fast
+ share col csh
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49
+ t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 humlad

* Drawn column
xcol col colfar 0 column_line

* Share line, its wire across the channels
xcsh csh 0 cparasitic c=2p

* Other columns, with their own select drivers
.if (ncol > 1)
aosel [denlow denhigh dshare ds4 ds3 ds2 ds1 ds0] [oeld oehd oshd os4d os3d os2d os1d os0d] tovdd
aoselb [denlow denhigh dshare ds4 ds3 ds2 ds1 ds0] [oelbd oehbd oshbd os4bd os3bd os2bd os1bd os0bd]
+ tovddinv
ros0 os0d os0 100
ros0b os0bd os0b 100
ros1 os1d os1 100
ros1b os1bd os1b 100
ros2 os2d os2 100
ros2b os2bd os2b 100
ros3 os3d os3 100
ros3b os3bd os3b 100
ros4 os4d os4 100
ros4b os4bd os4b 100
roel oeld oel 100
roelb oelbd oelb 100
roeh oehd oeh 100
roehb oehbd oehb 100
rosh oshd osh 100
roshb oshbd oshb 100
xothers t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 ocol os0 os0b os1 os1b os2 os2b os3
+ os3b os4 os4b oel oelb oeh oehb vdd 0 others_mux64
xothercol ocol ocolfar 0 others_line
xothershare ocol csh osh oshb vdd 0 others_tgate
.endif

.options reltol=1e-4 method=gear klu rshunt=1e12
.tran 20n {tend} 0 200n
.control
save v(colfar) v(clk) v(t26) v(t37) v(col)

* Power up where Newton fails
* At the slow corners Newton, gmin and source stepping fail, and ngspice's own
* transient fallback of 10 us leaves the macro unsettled, so the fallback runs
* 60 us. It starts from where source stepping stopped and takes no ramp,
* because with the register's bridges a power-up ramped from 0 V stops with
* "timestep too small". The post script fails a run whose column or taps
* still move before the first measured row.
optran 1 1 1 50n 60u 0
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(clk) v(colfar) v(col) v(t26) v(t37)
.endc

.end
