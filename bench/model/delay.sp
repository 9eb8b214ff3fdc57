* Humlad model bench: switching delay of level shifter and mux

.include $ROOT/spice/humlad_mux.spice

* Supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* SEL0 edge through the bench's source resistance, the other selects held at code 26
vsel seld 0 pwl(0 0 100n 0 102n {vddl})
rsel seld sel0 2k
xls vdd vddl 0 sel0 s0 s0b humlad_lvlshift
xwsel s0 0 cparasitic c=200f
xwselb s0b 0 cparasitic c=200f
vhigh high 0 {vdd}
vlow low 0 0

* Taps 26 and 27 apart, so the output moves when SEL0 switches
vtap26 tap26 0 1.625
vtap27 tap27 0 1.600
xmux tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27
+ tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27
+ tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27
+ tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 tap26 tap27 out
+ s0 s0b high low low high high low high low high low low high vdd 0 humlad_mux64
xwcol out 0 cparasitic c=100f

.options reltol=1e-4 method=gear
.tran 0.1n 300n
.meas tran t_delay trig v(sel0) val={vddl/2} rise=1 targ v(out) val=1.6125 fall=1
.end
