* Humlad model bench: the drive-point buffers' output stage, dip against current

* Supplies and the range
vdd vdd 0 {vdd}
vfast fasth 0 {fast*vdd}
.param iload=1m

* Bias, with the unused legs held at their in-place voltages
xbias vdd 0 fasth ibn0 ibn1 ibn2 ibn3 ibn4 ibn5 ibp0 ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 humlad_bias
vlegn ibnleg 0 1.0
vlegp ibpleg 0 {vdd-1.0}
vlegn0 ibn0 ibnleg 0
vlegn1 ibn1 ibnleg 0
vlegn2 ibn2 ibnleg 0
vlegn3 ibn3 ibnleg 0
vlegn4 ibn4 ibnleg 0
vlegp1 ibp1 ibpleg 0
vlegp2 ibp2 ibpleg 0
vlegp3 ibp3 ibpleg 0
vlegp4 ibp4 ibpleg 0
vlegp5 ibp5 ibpleg 0
vlegp6 ibp6 ibpleg 0

* Each type as a follower at a mid-range drive point, with a step of current out of its output
vinn inn 0 1.775
xbufn vdd 0 inn outn outn ibn5 humlad_buf_n
xwn outn 0 cparasitic c=60f
iloadn outn 0 pwl(0 0 1u 0 1.001u {iload})
vinp inp 0 1.2
xbufp vdd 0 inp outp outp ibp0 humlad_buf_p
xwp outp 0 cparasitic c=60f
iloadp outp 0 pwl(0 0 1u 0 1.001u {iload})

* The dip 0.3 us and 0.6 us after each step, past the output stage's own fast edge,
* from which the model bench finds the drop that the first stage then recovers
.options klu rshunt=1e12 method=gear reltol=1e-4
.control
foreach current -16m -8m -4m -2m -1m -0.5m -0.25m -0.1m -0.05m -0.02m 0.02m 0.05m 0.1m 0.25m 0.5m 1m 2m 4m 8m 16m
  alterparam iload = $current
  reset
  tran 5n 1.7u 0.9u
  meas tran n0 find v(outn) at=0.99u
  meas tran n1 find v(outn) at=1.301u
  meas tran n2 find v(outn) at=1.601u
  meas tran p0 find v(outp) at=0.99u
  meas tran p1 find v(outp) at=1.301u
  meas tran p2 find v(outp) at=1.601u
  let dip_n1 = n0 - n1
  let dip_n2 = n0 - n2
  let dip_p1 = p0 - p1
  let dip_p2 = p0 - p2
  echo "dip $current $&dip_n1 $&dip_n2 $&dip_p1 $&dip_p2"
end
.endc
.end
