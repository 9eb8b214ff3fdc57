* Humlad model bench: the drive-point buffers' loop and slew, unloaded

* Supplies and the range
vdd vdd 0 {vdd}
vfast fasth 0 {fast*vdd}

* Bias, with the unused legs held at their in-place voltages
xbias vdd 0 fasth ibn0 ibn1 ibn2 ibn3 ibn4 ibn5 ibp0 ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 humlad_bias
vlegn ibnleg 0 1.0
vlegp ibpleg 0 {vdd-1.0}
vlegn0 ibn0 ibnleg 0
vlegn1 ibn1 ibnleg 0
vlegn2 ibn2 ibnleg 0
vlegp3 ibp3 ibpleg 0
vlegp4 ibp4 ibpleg 0
vlegp5 ibp5 ibpleg 0
vlegp6 ibp6 ibpleg 0

* Loop of each type at a mid-range drive point, broken at its inverting input by a series source
* The inverting input is a gate, so the source sees no loading and the ratio is the loop gain.
vinn inn 0 1.775
xbufn vdd 0 inn fbn outn ibn5 humlad_buf_n
vinjn fbn outn dc 0 ac 1
xwn outn 0 cparasitic c=60f
vinp inp 0 1.2
xbufp vdd 0 inp fbp outp ibp0 humlad_buf_p
vinjp fbp outp dc 0 ac 1
xwp outp 0 cparasitic c=60f

* Each type as a follower, its input stepped by 1.5 V across its range, up in one and down in another
vsnu snu 0 pwl(0 1.2 1u 1.2 1.01u 2.7)
xsnu vdd 0 snu sonu sonu ibn4 humlad_buf_n
xwsnu sonu 0 cparasitic c=60f
vsnd snd 0 pwl(0 2.7 1u 2.7 1.01u 1.2)
xsnd vdd 0 snd sond sond ibn3 humlad_buf_n
xwsnd sond 0 cparasitic c=60f
vspu spu 0 pwl(0 0.3 1u 0.3 1.01u 1.8)
xspu vdd 0 spu sopu sopu ibp1 humlad_buf_p
xwspu sopu 0 cparasitic c=60f
vspd spd 0 pwl(0 1.8 1u 1.8 1.01u 0.3)
xspd vdd 0 spd sopd sopd ibp2 humlad_buf_p
xwspd sopd 0 cparasitic c=60f

.options klu rshunt=1e12 method=gear reltol=1e-4
.control
ac dec 50 1k 100meg
let loop_n = -v(outn) / v(fbn)
let loop_p = -v(outp) / v(fbp)
let gain_n = db(loop_n)
let gain_p = db(loop_p)
let phase_n = 180 + cph(loop_n) * 180 / pi
let phase_p = 180 + cph(loop_p) * 180 / pi
meas ac fu_n when gain_n=0
meas ac fu_p when gain_p=0
meas ac pm_n find phase_n at=fu_n
meas ac pm_p find phase_p at=fu_p

* Slew over 10 % to 30 % of each step, where the first stage is at its tail current
tran 10n 20u
meas tran rise_n trig v(sonu) val=1.35 rise=1 targ v(sonu) val=1.65 rise=1
meas tran fall_n trig v(sond) val=2.55 fall=1 targ v(sond) val=2.25 fall=1
meas tran rise_p trig v(sopu) val=0.45 rise=1 targ v(sopu) val=0.75 rise=1
meas tran fall_p trig v(sopd) val=1.65 fall=1 targ v(sopd) val=1.35 fall=1
let sr_n_rise = 0.3 / rise_n
let sr_n_fall = 0.3 / fall_n
let sr_p_rise = 0.3 / rise_p
let sr_p_fall = 0.3 / fall_p
print sr_n_rise sr_n_fall sr_p_rise sr_p_fall
.endc
.end
