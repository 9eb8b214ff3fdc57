* Humlad share bench: two column groups of opposite sense, rows with and without sharing,
* in the fast range and then in the low-power range, from one power-up

.param nshare=8 ncol=132 rows=12
.param rowf=22u rowl=30u clock=100n
.param t1={rowf} t2={t1+rowf} t3={t2+rowf} t4={t3+rowf} t5={t4+rowf} t6={t5+rowf} t7={t6+rowf}
+ t8={t7+rowl} t9={t8+rowl} t10={t9+rowl} t11={t10+rowl} t12={t11+rowl}
.param tend={rows < 7 ? t1 + rows*rowf : t7 + (rows - 6)*rowl}

.include $ROOT/spice/humlad_mux.spice
.include $ROOT/spice/humlad_core.spice
.include $ROOT/spice/humlad.spice
.include $ROOT/bench/loads.spice

* Supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* References
.include $ROOT/bench/references.spice

* Rows of group A, each loaded 200 ns ahead of its clock edge; group B takes 63 - code
* Row 0 is code 63 from reset. Rows 1 to 6 run in the fast range, 7 to 12 in the
* low-power range, whose first row takes the range with a step of no share.
* row    0  1  2  3  4  5  6 |  7  8  9 10 11 12
* code  63 63  0 37  0 63 26 | 63  0 37  0 63 26
* SHARE  -  1  0  1  0  1  1 |  0  0  1  0  1  1
* FAST   1  1  1  1  1  1  1 |  0  0  0  0  0  0
* Rows 6 and 3 (12 and 9) are the specification's two steps with a share. Row 1 keeps
* the code with a share (the cost of sharing where no polarity flips). Rows 2 and 5
* (8 and 11) are the two rows of a full-swing flip of dot inversion, 63 to 0 without a
* share and 0 to 63 with one (the saving): the two groups have 66 columns each, so the
* two directions draw the same charge (4.4703 and 4.4705 nC without a share at tt in
* the fast range, 5.9772 and 5.9748 nC in the low-power range, in a run of both).
* The model bench compares its model with rows 0 to 6.
* Codes 26 and 37 split into bits 4, 3, 1 (bitx: 1 for 26) and bits 5, 2, 0 (bity: 1 for 37).
vrst rst 0 pwl(0 {vddl} 100n {vddl} 102n 0 300n 0 302n {vddl})
vbitx bitx 0 pwl(0 {vddl} {t2-200n} {vddl} {t2-198n} 0 {t5-200n} 0 {t5-198n} {vddl}
+ {t8-200n} {vddl} {t8-198n} 0 {t11-200n} 0 {t11-198n} {vddl})
vbity bity 0 pwl(0 {vddl} {t2-200n} {vddl} {t2-198n} 0 {t3-200n} 0 {t3-198n} {vddl}
+ {t4-200n} {vddl} {t4-198n} 0 {t5-200n} 0 {t5-198n} {vddl} {t6-200n} {vddl} {t6-198n} 0
+ {t7-200n} 0 {t7-198n} {vddl} {t8-200n} {vddl} {t8-198n} 0 {t9-200n} 0 {t9-198n} {vddl}
+ {t10-200n} {vddl} {t10-198n} 0 {t11-200n} 0 {t11-198n} {vddl} {t12-200n} {vddl} {t12-198n} 0)
vsharein sharein 0 pwl(0 0 {t1-200n} 0 {t1-198n} {vddl} {t2-200n} {vddl} {t2-198n} 0
+ {t3-200n} 0 {t3-198n} {vddl} {t4-200n} {vddl} {t4-198n} 0 {t5-200n} 0 {t5-198n} {vddl}
+ {t7-200n} {vddl} {t7-198n} 0 {t9-200n} 0 {t9-198n} {vddl} {t10-200n} {vddl} {t10-198n} 0
+ {t11-200n} 0 {t11-198n} {vddl})
vfastin fastin 0 pwl(0 {vddl} {t7-200n} {vddl} {t7-198n} 0)

* Share length in clocks
* Eight clocks of 100 ns are about six time constants of a column's slowest mode
* through its share switch (130 ns at tt, 150 ns at ss_hot), so the far ends meet
* within 8.1 mV of the groups' mean at every corner in the CI run of commit 357fad4.
* The part and the gaps cost the row 1.0 us of its 20.
vn5 n5 0 {vddl*(floor(nshare/32) - 2*floor(nshare/64))}
vn4 n4 0 {vddl*(floor(nshare/16) - 2*floor(nshare/32))}
vn3 n3 0 {vddl*(floor(nshare/8) - 2*floor(nshare/16))}
vn2 n2 0 {vddl*(floor(nshare/4) - 2*floor(nshare/8))}
vn1 n1 0 {vddl*(floor(nshare/2) - 2*floor(nshare/4))}
vn0 n0 0 {vddl*(floor(nshare/1) - 2*floor(nshare/2))}

* Load pulses, and a burst of clocks from each load through its share sequence
* The clock stops once the channel has connected, because the register does
* nothing more in a row and each edge costs the run its breakpoints. Its edges
* take 20 ns: with 2 ns edges every run stopped with "timestep too small" 7.4 ns
* after the first shared load, and 20 ns edges take 4 % fewer steps than 4 ns edges.
vload load 0 pwl(0 0 {t1-40n} 0 {t1-38n} {vddl} {t1+40n} {vddl} {t1+42n} 0
+ {t2-40n} 0 {t2-38n} {vddl} {t2+40n} {vddl} {t2+42n} 0
+ {t3-40n} 0 {t3-38n} {vddl} {t3+40n} {vddl} {t3+42n} 0
+ {t4-40n} 0 {t4-38n} {vddl} {t4+40n} {vddl} {t4+42n} 0
+ {t5-40n} 0 {t5-38n} {vddl} {t5+40n} {vddl} {t5+42n} 0
+ {t6-40n} 0 {t6-38n} {vddl} {t6+40n} {vddl} {t6+42n} 0
+ {t7-40n} 0 {t7-38n} {vddl} {t7+40n} {vddl} {t7+42n} 0
+ {t8-40n} 0 {t8-38n} {vddl} {t8+40n} {vddl} {t8+42n} 0
+ {t9-40n} 0 {t9-38n} {vddl} {t9+40n} {vddl} {t9+42n} 0
+ {t10-40n} 0 {t10-38n} {vddl} {t10+40n} {vddl} {t10+42n} 0
+ {t11-40n} 0 {t11-38n} {vddl} {t11+40n} {vddl} {t11+42n} 0
+ {t12-40n} 0 {t12-38n} {vddl} {t12+40n} {vddl} {t12+42n} 0)
vclk1 clk c2 pulse(0 {vddl} {t1} 20n 20n {clock/2-20n} {clock} {nshare+3})
vclk2 c2 c3 pulse(0 {vddl} {t2} 20n 20n {clock/2-20n} {clock} 1)
vclk3 c3 c4 pulse(0 {vddl} {t3} 20n 20n {clock/2-20n} {clock} {nshare+3})
vclk4 c4 c5 pulse(0 {vddl} {t4} 20n 20n {clock/2-20n} {clock} 1)
vclk5 c5 c6 pulse(0 {vddl} {t5} 20n 20n {clock/2-20n} {clock} {nshare+3})
vclk6 c6 c7 pulse(0 {vddl} {t6} 20n 20n {clock/2-20n} {clock} {nshare+3})
vclk7 c7 c8 pulse(0 {vddl} {t7} 20n 20n {clock/2-20n} {clock} 1)
vclk8 c8 c9 pulse(0 {vddl} {t8} 20n 20n {clock/2-20n} {clock} 1)
vclk9 c9 c10 pulse(0 {vddl} {t9} 20n 20n {clock/2-20n} {clock} {nshare+3})
vclk10 c10 c11 pulse(0 {vddl} {t10} 20n 20n {clock/2-20n} {clock} 1)
vclk11 c11 c12 pulse(0 {vddl} {t11} 20n 20n {clock/2-20n} {clock} {nshare+3})
vclk12 c12 0 pulse(0 {vddl} {t12} 20n 20n {clock/2-20n} {clock} {nshare+3})

* Control register in Icarus
.model tologic adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl})
.model toclock adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
.model tovddl dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=2n t_fall=2n)
.model tovdd dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model tovddb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=2n t_fall=2n)
* The other channels' complements come through digital gates, each true bit through a
* buffer of the same delay, so that every bridge ramps from one level to the other
.model same d_buffer(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
* Let the register's outputs follow its clock by 5 ns, as a flip-flop's would.
* At the default 1 ns ngspice cuts its step at every output change down to
* picoseconds, and a run took ten times as long.
.model ctrl d_cosim delay=5n simulation="ivlng" sim_args=["$ROOT/build/humlad_ctrl.vvp"]
* Take the clock through one threshold, because Icarus counts a posedge at
* 0 to X and another at X to 1, and the share count would run twice as fast.
aclock [clk] [dclk] toclock
adata [rst load bity bitx bitx bity bitx bity fastin sharein n5 n4 n3 n2 n1 n0] [drst dload dc5 dc4 dc3
+ dc2 dc1 dc0 dfastin dsharein dn5 dn4 dn3 dn2 dn1 dn0] tologic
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
+ share col csh t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 humlad

* Drawn column
xcol col colfar 0 column_line

* Share line, an estimated 2 pF of wire across the channels
xcsh csh 0 cparasitic c=2p

* Select drivers of the other channels
atrueel denlow trueel same
anotel denlow notel invert
atrueeh denhigh trueeh same
anoteh denhigh noteh invert
atruesh dshare truesh same
anotsh dshare notsh invert
atrues4 ds4 trues4 same
anots4 ds4 nots4 invert
atrues3 ds3 trues3 same
anots3 ds3 nots3 invert
atrues2 ds2 trues2 same
anots2 ds2 nots2 invert
atrues1 ds1 trues1 same
anots1 ds1 nots1 invert
atrues0 ds0 trues0 same
anots0 ds0 nots0 invert
aosel [trueel trueeh truesh trues4 trues3 trues2 trues1 trues0] [oeld oehd oshd os4d os3d os2d os1d os0d] tovdd
aoselb [notel noteh notsh nots4 nots3 nots2 nots1 nots0] [oelbd oehbd oshbd os4bd os3bd os2bd os1bd os0bd] tovddb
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

* Group A: 65 columns beside the drawn one, on its code
xgroupa t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 acol os0 os0b os1 os1b os2 os2b os3
+ os3b os4 os4b oel oelb oeh oehb vdd 0 others_mux64 count=65
xacol acol acolfar 0 others_line count=65
xashare acol csh osh oshb vdd 0 others_tgate count=65

* Group B: 66 columns on the mirror code 63 - code, so every select and half swaps
xgroupb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 bcol os0b os0 os1b os1 os2b os2 os3b
+ os3 os4b os4 oeh oehb oel oelb vdd 0 others_mux64 count=66
xbcol bcol bcolfar 0 others_line count=66
xbshare bcol csh osh oshb vdd 0 others_tgate count=66

* reltol 1e-3, ngspice's default, where the settle bench takes 1e-4, the trapezoidal
* rule, and a largest step of 1 us where the settle bench takes 200 ns: every row here
* switches 132 columns through the register's sequence. At the settle bench's settings an
* earlier deck of sixteen rows took 12 minutes at tt for 22,158 steps; this one takes
* about 5.6 CPU minutes for 7,003. Against that run at tt: ts_fast_us 3.5377 against
* 3.5185, ts_lp_us 7.0144 against 6.9789, saving_fast_pct 57.94 against 57.96, cost_nc
* 1.8067 against 1.8018, level_error_mv 0.4065 against 0.4064.
.options reltol=1e-3 method=trap klu rshunt=1e12
.tran 20n {tend} 0 1u
.control
save v(clk) v(load) v(share) v(colfar) v(col) v(bcolfar) v(csh) i(vdd)

* Power up as the settle bench does
optran 1 1 1 50n 60u 0
run
set wr_singlescale
set wr_vecnames
wrdata share.txt v(clk) v(load) v(share) v(colfar) v(col) v(bcolfar) v(csh) i(vdd)
.endc

.end
