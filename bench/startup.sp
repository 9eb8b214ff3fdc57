* Humlad bias start-up

.param ramp_us=1

* Ramp the supply from 0 V after 1 us
vsupply supply 0 pwl(0 0 1u 0 {1u+ramp_us*1u} {vdd})
rsupply supply vdd 1

* Leg loads: a follower at its drive point's design voltage, loaded as in place
.subckt leg_load_n VDD VSS IB vref=1.5
xbuf VDD VSS in out out IB humlad_buf_n
vin ref VSS {vref}
rin ref in 1k
rload out ref 1k
cload out VSS 100p
.ends

.subckt leg_load_p VDD VSS IB vref=1.5
xbuf VDD VSS in out out IB humlad_buf_p
vin ref VSS {vref}
rin ref in 1k
rload out ref 1k
cload out VSS 100p
.ends

* Build the fast range copy, each leg through its current sense
xbias_f vdd 0 vdd fbn0 fbn1 fbn2 fbn3 fbn4 fbn5 fbp0 fbp1 fbp2 fbp3 fbp4 fbp5 fbp6 humlad_bias
vsf_n0 fbn0 fibn0 0
xleg_fn0 vdd 0 fibn0 leg_load_n vref=2.7
vsf_n1 fbn1 fibn1 0
xleg_fn1 vdd 0 fibn1 leg_load_n vref=2.425
vsf_n2 fbn2 fibn2 0
xleg_fn2 vdd 0 fibn2 leg_load_n vref=2.275
vsf_n3 fbn3 fibn3 0
xleg_fn3 vdd 0 fibn3 leg_load_n vref=2.075
vsf_n4 fbn4 fibn4 0
xleg_fn4 vdd 0 fibn4 leg_load_n vref=1.925
vsf_n5 fbn5 fibn5 0
xleg_fn5 vdd 0 fibn5 leg_load_n vref=1.775
vsf_p0 fibp0 fbp0 0
xleg_fp0 vdd 0 fibp0 leg_load_p vref=1.475
vsf_p1 fibp1 fbp1 0
xleg_fp1 vdd 0 fibp1 leg_load_p vref=1.2
vsf_p2 fibp2 fbp2 0
xleg_fp2 vdd 0 fibp2 leg_load_p vref=1.05
vsf_p3 fibp3 fbp3 0
xleg_fp3 vdd 0 fibp3 leg_load_p vref=0.9
vsf_p4 fibp4 fbp4 0
xleg_fp4 vdd 0 fibp4 leg_load_p vref=0.7
vsf_p5 fibp5 fbp5 0
xleg_fp5 vdd 0 fibp5 leg_load_p vref=0.55
vsf_p6 fibp6 fbp6 0
xleg_fp6 vdd 0 fibp6 leg_load_p vref=0.3

* Build the low-power range copy, each leg through its current sense
xbias_l vdd 0 0 lbn0 lbn1 lbn2 lbn3 lbn4 lbn5 lbp0 lbp1 lbp2 lbp3 lbp4 lbp5 lbp6 humlad_bias
vsl_n0 lbn0 libn0 0
xleg_ln0 vdd 0 libn0 leg_load_n vref=2.7
vsl_n1 lbn1 libn1 0
xleg_ln1 vdd 0 libn1 leg_load_n vref=2.425
vsl_n2 lbn2 libn2 0
xleg_ln2 vdd 0 libn2 leg_load_n vref=2.275
vsl_n3 lbn3 libn3 0
xleg_ln3 vdd 0 libn3 leg_load_n vref=2.075
vsl_n4 lbn4 libn4 0
xleg_ln4 vdd 0 libn4 leg_load_n vref=1.925
vsl_n5 lbn5 libn5 0
xleg_ln5 vdd 0 libn5 leg_load_n vref=1.775
vsl_p0 libp0 lbp0 0
xleg_lp0 vdd 0 libp0 leg_load_p vref=1.475
vsl_p1 libp1 lbp1 0
xleg_lp1 vdd 0 libp1 leg_load_p vref=1.2
vsl_p2 libp2 lbp2 0
xleg_lp2 vdd 0 libp2 leg_load_p vref=1.05
vsl_p3 libp3 lbp3 0
xleg_lp3 vdd 0 libp3 leg_load_p vref=0.9
vsl_p4 libp4 lbp4 0
xleg_lp4 vdd 0 libp4 leg_load_p vref=0.7
vsl_p5 libp5 lbp5 0
xleg_lp5 vdd 0 libp5 leg_load_p vref=0.55
vsl_p6 libp6 lbp6 0
xleg_lp6 vdd 0 libp6 leg_load_p vref=0.3

* Keep only the supply and the leg currents
.save v(vdd) i(vsf_n0) i(vsf_n1) i(vsf_n2) i(vsf_n3) i(vsf_n4) i(vsf_n5) i(vsf_p0) i(vsf_p1) i(vsf_p2) i(vsf_p3) i(vsf_p4) i(vsf_p5) i(vsf_p6)
.save i(vsl_n0) i(vsl_n1) i(vsl_n2) i(vsl_n3) i(vsl_n4) i(vsl_n5) i(vsl_p0) i(vsl_p1) i(vsl_p2) i(vsl_p3) i(vsl_p4) i(vsl_p5) i(vsl_p6)

* Start every node from 0 V with uic
* The operating point at t=0 has no supply but driven loads, which back-power vdd through
* the output junctions and fail to converge at the cold corners.
.options reltol=1e-4 method=gear klu
.tran 0.2u {ramp_us*1u+61u} 0 {ramp_us > 10 ? 0.5e-6 : 0.2e-6} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) i(vsf_n0) i(vsf_n1) i(vsf_n2) i(vsf_n3) i(vsf_n4) i(vsf_n5) i(vsf_p0) i(vsf_p1) i(vsf_p2) i(vsf_p3) i(vsf_p4) i(vsf_p5) i(vsf_p6) i(vsl_n0) i(vsl_n1) i(vsl_n2) i(vsl_n3) i(vsl_n4) i(vsl_n5) i(vsl_p0) i(vsl_p1) i(vsl_p2) i(vsl_p3) i(vsl_p4) i(vsl_p5) i(vsl_p6)
.endc
.end
