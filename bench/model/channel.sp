* Humlad model bench: on-resistance of the column channel

.include $ROOT/spice/humlad_mux.spice

* Supplies and selects, code 26 (011010) from ideal levels, the low half connected
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* Every input at the tap voltage, so only the selected path carries current, swept over the string
vtap tap 0 1.5
xmux tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ tap tap tap tap tap tap tap tap tap tap tap tap tap tap out
+ low high high low low high high low high low high low low high vdd 0 humlad_mux64

* Column end held 10 mV below the tap
ecol colref 0 tap 0 1
vcol colref out 0.01

.control
dc vtap 0.3 2.7 0.3
let r_on = 0.01 / (-i(vcol))
meas dc r_on_03 find r_on at=0.3
meas dc r_on_06 find r_on at=0.6
meas dc r_on_09 find r_on at=0.9
meas dc r_on_12 find r_on at=1.2
meas dc r_on_15 find r_on at=1.5
meas dc r_on_18 find r_on at=1.8
meas dc r_on_21 find r_on at=2.1
meas dc r_on_24 find r_on at=2.4
meas dc r_on_27 find r_on at=2.7
.endc
.end
