* Humlad stability bench: loop gain of each buffer in place

.param fast=1 ncol=132

.include $ROOT/spice/humlad_mux.spice
.include $ROOT/spice/humlad_core.spice
.include $ROOT/bench/loads.spice

* Supplies and range
vdd vdd 0 {vdd}
vfast fasth 0 {fast*vdd}

* References
.include $ROOT/bench/references.spice

* Core, each loop closed through its probe
xcore vdd 0 fasth vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 fb0 fb1 fb4 fb8 fb14 fb20 fb32 fb43 fb49
+ fb55 fb59 fb62 fb63 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 humlad_core
vprobe0 fb0 t0 dc 0 ac 0
vprobe1 fb1 t1 dc 0 ac 0
vprobe4 fb4 t4 dc 0 ac 0
vprobe8 fb8 t8 dc 0 ac 0
vprobe14 fb14 t14 dc 0 ac 0
vprobe20 fb20 t20 dc 0 ac 0
vprobe32 fb32 t32 dc 0 ac 0
vprobe43 fb43 t43 dc 0 ac 0
vprobe49 fb49 t49 dc 0 ac 0
vprobe55 fb55 t55 dc 0 ac 0
vprobe59 fb59 t59 dc 0 ac 0
vprobe62 fb62 t62 dc 0 ac 0
vprobe63 fb63 t63 dc 0 ac 0

* Channel select at VDD level, set for each loop from the code of its tap
vsel0 s0 0 0
vselb0 s0b 0 {vdd}
vsel1 s1 0 0
vselb1 s1b 0 {vdd}
vsel2 s2 0 0
vselb2 s2b 0 {vdd}
vsel3 s3 0 0
vselb3 s3b 0 {vdd}
vsel4 s4 0 0
vselb4 s4b 0 {vdd}
vsel5 s5 0 0
vselb5 s5b 0 {vdd}

* Drawn channel and column
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49
+ t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 col s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5b
+ s5 s5 s5b vdd 0 humlad_mux64
vcol col colnear 0
xcol colnear colfar 0 column_line

* Share switches, off
xshare col csh 0 vdd vdd 0 humlad_tgate
xcsh csh 0 cparasitic c=2p

* Other columns
.if (ncol > 1)
xothers t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 ocol s0 s0b s1 s1b s2 s2b s3 s3b s4
+ s4b s5b s5 s5 s5b vdd 0 others_mux64
vothercol ocol ocolnear 0
xothercol ocolnear ocolfar 0 others_line
xothershare ocol csh 0 vdd vdd 0 others_tgate
.else
vothercol ocolnear 0 0
.endif

.options klu rshunt=1e12 keepopinfo
.control
set wr_singlescale
set wr_vecnames
save v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)
+ v(fb0) v(fb1) v(fb4) v(fb8) v(fb14) v(fb20) v(fb32) v(fb43) v(fb49) v(fb55) v(fb59) v(fb62) v(fb63)
+ v(colfar) i(vcol) i(vothercol)

if $?settled
  * Break each loop in turn
  * This circuit carries the settled state as nodesets, so Newton converges
  * from it. Where it does not, the operating point is a power-up as below.
  * That power-up leaves the circuit's sources at zero for every later
  * operating point, so a loop that finds them so reloads the circuit and
  * runs again. The post script holds every operating point to the settled
  * state.
  foreach tap 0 1 4 8 14 20 32 43 49 55 59 62 63
    foreach attempt 1 2
      optran 1 0 0 100n 60u 10u
      let supply = @vdd[dc]
      let code = {$tap}
      foreach bit 0 1 2 3 4 5
        let level = supply * (floor(code / 2^{$bit}) - 2 * floor(code / 2^({$bit} + 1)))
        let inverse = supply - level
        alter vsel{$bit} dc = $&level
        alter vselb{$bit} dc = $&inverse
      end
      alter vprobe{$tap} acmag = 1
      ac dec 20 10 10meg
      let loop = -v(t{$tap})/v(fb{$tap})
      wrdata loop{$tap}.txt loop
      let load = (i(vcol) + i(vothercol))/v(t{$tap})
      wrdata load{$tap}.txt load
      setplot op1
      wrdata op{$tap}.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63) v(colfar)
      if v(t0) > 1
        destroy all
        alter vprobe{$tap} acmag = 0
        break
      end
      destroy all
      reset
    end
  end
else
  * Power up once
  * Newton fails at the slow corners in the low-power range, and ngspice's own
  * transient fallback of 10 us leaves the macro unsettled, so the operating
  * point is a power-up of 60 us with the sources ramped over 10 us.
  optran 0 0 0 100n 60u 10u

  * Record the settled state over the drift window
  tran 0.5u 11u
  wrdata settled.txt v(t0) v(t1) v(t4) v(t8) v(t14) v(t20) v(t32) v(t43) v(t49) v(t55) v(t59) v(t62) v(t63)

  * Load this deck again with that state as its nodesets
  * A nodeset is read only with the netlist, so the nodesets and this deck,
  * which signoff writes as run.sp in the run folder, are joined into one
  * file. The shell commands are quoted, so that ngspice does not take their
  * redirections as its own. The loaded deck's control section takes the
  * branch above, and a missing run.sp leaves it no circuit, which fails the run.
  wrnodev settled.ic
  shell 'sed "s/^[.]ic/.nodeset/" settled.ic > loops.sp'
  shell 'cat run.sp >> loops.sp'
  destroy all
  set settled
  source loops.sp
end
.endc

.end
