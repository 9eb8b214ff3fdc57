* Humlad follower bench: a drive-point buffer with its bias, loaded as in place

.param fast=1
* pmos_input=1 puts humlad_buf_p on T63 in place of humlad_buf_n on T0
.param pmos_input=0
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
.if (pmos_input == 1)
vlegn0 ibn0 ibnleg 0
.else
vlegp6 ibp6 ibpleg 0
.endif

.if (pmos_input == 1)
* Buffer on T63 from the IBP6 leg, its loop broken at the inverting input
vr7 r7 0 0.3
rin7 r7 vin7 1k
xbuf vdd 0 vin7 fb tap ibp6 humlad_buf_p
vprobe fb tap dc 0 ac 1

* String seen from T63: 20 units of 62 Ohm to the buffer on T62
vr62 r62 0 0.55
rstring tap r62 1240

* Row of 132 columns through their channels, code 63 selecting T63
vsel sel 0 {vdd}
vselb selb 0 0
xrow rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest tap col sel selb sel selb sel selb sel selb sel selb selb sel sel selb vdd 0
+ others_mux64
.else
* Buffer on T0, its loop broken at the inverting input
vr0 r0 0 2.7
rin0 r0 vin0 1k
xbuf vdd 0 vin0 fb tap ibn0 humlad_buf_n
vprobe fb tap dc 0 ac 1

* String seen from T0: 22 units of 62 Ohm to the buffer on T1
vr1 r1 0 2.425
rstring tap r1 1364

* Row of 132 columns through their channels, code 0 selecting T0
vsel sel 0 0
vselb selb 0 {vdd}
xrow tap rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest col sel selb sel selb sel selb sel selb sel selb selb sel sel selb vdd 0
+ others_mux64
.endif
vcol col colnear 0
xline colnear colfar 0 others_line

* Share switches, off
xshare col csh 0 vdd vdd 0 others_tgate
ccsh csh 0 2p
* Hold the unselected taps near the selected one
vrest rest 0 {pmos_input == 1 ? 0.6 : 2.4}

* Newton's current test at the default abstol of 1 pA fails in the PMOS-input
* runs at the slow corners, so their power-up took 75 s at ss_cold and Newton
* from the settled state failed. 10 pA lies well below reltol times the
* smallest branch current of the bias (0.2 uA in its start-up pull-up).
.options klu rshunt=1e12 keepopinfo abstol=1e-11
.control
set wr_singlescale
set wr_vecnames
save v(tap) v(fb) i(vcol)

if $?settled
  * Find the operating point by Newton from the nodesets, else by a power-up
  optran 1 0 0 100n 60u 10u

  * Measure the loop gain and column load
  ac dec 20 10 10meg
  let loop = -v(tap)/v(fb)
  wrdata loop.txt loop
  let load = i(vcol)/v(tap)
  wrdata load.txt load
  setplot op1
  wrdata op.txt v(tap)
else
  * Power up once
  optran 0 0 0 100n 60u 10u

  * Record the settled state 20 us after the operating point
  tran 0.5u 20u
  wrdata settled.txt v(tap)

  * Load this deck again with the settled state as nodesets
  * ngspice reads a nodeset only with the netlist, so the nodesets and run.sp,
  * this deck as signoff writes it, are joined into one file. The shell
  * commands are quoted, so that ngspice does not take their redirections.
  wrnodev settled.ic
  shell 'sed "s/^[.]ic/.nodeset/" settled.ic > loop.sp'
  shell 'cat run.sp >> loop.sp'
  destroy all
  set settled
  source loop.sp
end
.endc

.end
