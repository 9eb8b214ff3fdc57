* Humlad model bench: drive-point buffers under the row's step current

* Supplies of the bias and of each buffer type, and the range
vdd vdd 0 {vdd}
vddn vddn 0 {vdd}
vddp vddp 0 {vdd}
vfast fasth 0 {fast*vdd}

* Bias, with the unused legs held at their in-place voltages
xbias vdd 0 fasth ibn0 ibn1 ibn2 ibn3 ibn4 ibn5 ibp0 ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 humlad_bias
vlegn ibnleg 0 1.0
vlegp ibpleg 0 {vdd-1.0}
vlegn0 ibn0 ibnleg 0
vlegn1 ibn1 ibnleg 0
vlegn2 ibn2 ibnleg 0
vlegn3 ibn3 ibnleg 0
vlegp3 ibp3 ibpleg 0
vlegp4 ibp4 ibpleg 0
vlegp5 ibp5 ibpleg 0
vlegp6 ibp6 ibpleg 0

* Rising row on T26: buffers on T20 and T32 source its current
vin20 in20 0 1.775
xbuf20 vddn 0 in20 t20 t20 ibn5 humlad_buf_n
rstr20 t20 in20 {rstring20}
iload20 t20 0 exp(0 {irise20} 5u 1n 5.001u {taurise})
vin32r in32r 0 1.475
xbuf32r vddp 0 in32r t32r t32r ibp0 humlad_buf_p
rstr32r t32r in32r {rstring32}
iload32r t32r 0 exp(0 {irise32} 5u 1n 5.001u {taurise})

* Falling row on T37: buffers on T32 and T43 sink its current
vin32f in32f 0 1.475
xbuf32f vddp 0 in32f t32f t32f ibp1 humlad_buf_p
rstr32f t32f in32f {rstring32}
iload32f 0 t32f exp(0 {ifall32} 5u 1n 5.001u {taufall})
vin43 in43 0 1.2
xbuf43 vddp 0 in43 t43 t43 ibp2 humlad_buf_p
rstr43 t43 in43 {rstring43}
iload43 0 t43 exp(0 {ifall43} 5u 1n 5.001u {taufall})

.options klu rshunt=1e12 method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(t20) v(t32r) v(t32f) v(t43) i(vdd) i(vddn) i(vddp)
optran 0 0 0 100n 60u 10u
tran 10n 30u
meas tran idd_bias avg i(vdd) from=4u to=4.9u
meas tran idd_buf_n avg i(vddn) from=4u to=4.9u
meas tran idd_buf_p avg i(vddp) from=4u to=4.9u
wrdata buffer.txt v(t20) v(t32r) v(t32f) v(t43)
.endc
.end
