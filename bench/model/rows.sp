* Humlad model bench: a sequence of worst-load rows at the far end of the drawn column

* The rows' code bits stand in rows_stimulus.spice, which tools/code_rows.py writes
* into the run folder for each sequence, with the parameter tend. They reach the
* selects through the register's own bridges at each row's load edge, in place of
* the register in co-simulation, which halves the run; the settle bench keeps the
* register. Until 1 us the bits lie between the logic levels, so that the bridges
* give the power-up the state that the register's unknown outputs give it: every
* select low and the low-power range. (With the selects driven from the start,
* the power-up fails at ss_cold with "timestep too small".) The rest is the settle
* bench's circuit.
.param fast=1 ncol=132

.include $ROOT/spice/humlad_mux.spice
.include $ROOT/spice/humlad_core.spice
.include $ROOT/spice/humlad.spice
.include $ROOT/bench/loads.spice
.include rows_stimulus.spice

* Supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* References
.include $ROOT/bench/references.spice

* Range, from 1 us
vfastin fastin 0 pwl(0 {0.5*vddl} 1u {0.5*vddl} 1.002u {fast*vddl})

* The register's bridges
.model tologic adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl})
.model tovddl dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=2n t_fall=2n)
.model tovdd dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model tovddb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=2n t_fall=2n)
* Complements come through digital gates, each true bit through a buffer of the same
* delay, so that every bridge ramps from one level to the other. A bridge with its
* levels swapped steps at once, and the run stopped with "timestep too small" on
* ENLOW at the first row's edge.
.model same d_buffer(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
abits [bit5 bit4 bit3 bit2 bit1 bit0 fastin] [ds5 ds4 ds3 ds2 ds1 ds0 dfast] tologic
atrue5 ds5 true5 same
atrue4 ds4 true4 same
atrue3 ds3 true3 same
atrue2 ds2 true2 same
atrue1 ds1 true1 same
atrue0 ds0 true0 same
atruef dfast truef same
anot5 ds5 not5 invert
anot4 ds4 not4 invert
anot3 ds3 not3 invert
anot2 ds2 not2 invert
anot1 ds1 not1 invert
anot0 ds0 not0 invert
asel [true5 true4 true3 true2 true1 true0 truef not5] [enhighd sel4d sel3d sel2d sel1d sel0d fastd enlowd] tovddl
rsel0 sel0d sel0 2k
rsel1 sel1d sel1 2k
rsel2 sel2d sel2 2k
rsel3 sel3d sel3 2k
rsel4 sel4d sel4 2k
renlow enlowd enlow 2k
renhigh enhighd enhigh 2k
rfast fastd fast 2k

* Sharing off
rshare share 0 2k

* Macro
xdut vdd 0 vddl vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 sel0 sel1 sel2 sel3 sel4 enlow enhigh fast
+ share col csh t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49
+ t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 humlad

* Drawn column
xcol col colfar 0 column_line
xcsh csh 0 cparasitic c=2p

* The other 131 columns, with their own select drivers
aosel [true5 true4 true3 true2 true1 true0] [oehd os4d os3d os2d os1d os0d] tovdd
aoselb [not5 not4 not3 not2 not1 not0] [oehbd os4bd os3bd os2bd os1bd os0bd] tovddb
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
roeh oehd oeh 100
roehb oehbd oehb 100
xothers t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 ocol os0 os0b os1 os1b os2 os2b os3
+ os3b os4 os4b oehb oeh oeh oehb vdd 0 others_mux64
xothercol ocol ocolfar 0 others_line
xothershare ocol csh 0 vdd vdd 0 others_tgate

.options reltol=1e-4 method=gear klu rshunt=1e12
.tran 20n {tend} 0 200n
.control
* The column, and the 13 drive points that the model's string joins
save v(clk) v(colfar) v(col) v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)

* Power up as the settle bench does, where Newton fails
optran 1 1 1 50n 60u 0
run
set wr_singlescale
set wr_vecnames
wrdata rows.txt v(clk) v(colfar) v(col) v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
.endc

.end
