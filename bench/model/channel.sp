* Humlad model bench: on-resistance of the column channel

.include $ROOT/spice/humlad_mux.spice

* Supplies and selects, code 26 (011010) from ideal levels
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* Every input at the tap voltage, so only the selected path carries current
vtap tap 0 {vtap}
xmux tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ tap tap tap tap tap tap tap tap tap tap tap tap tap tap out
+ low high high low low high high low high low low high vdd 0 humlad_mux64

* Column end held 10 mV below the tap
vcol out 0 {vtap-0.01}

.control
op
let r_on = 0.01 / i(vcol)
print r_on
.endc
.end
