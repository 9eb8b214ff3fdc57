* Humlad model bench: on-resistance of the share switch

* Supply, the switch closed
vdd vdd 0 {vdd}

* Column side at 1.5 V, where two groups on mirror codes meet, and the share line 10 mV below it
vcol col 0 1.5
xshare col csh vdd 0 vdd 0 humlad_tgate
ecsh cshref 0 col 0 1
vcsh cshref csh 0.01

.control
dc vcol 0.3 2.7 0.3
let r_share = 0.01 / (-i(vcsh))
meas dc r_share find r_share at=1.5
.endc
.end
