* Humlad bias start-up

.param ramp_us=1

* Ramp the supply from 0 V after 1 us
vsupply supply 0 pwl(0 0 1u 0 {1u+ramp_us*1u} {vdd})
rsupply supply vdd 1

* Build the fast range copy
xbias_f vdd 0 vdd fbn0 fbn1 fbn2 fbn3 fbn4 fbn5 fbp0 fbp1 fbp2 fbp3 fbp4 fbp5 fbp6 humlad_bias
vsf_n0 fbn0 fibn0 0
xbuf_fn0 vdd 0 finn0 foutn0 foutn0 fibn0 humlad_buf_n
vin_fn0 frefn0 0 2.7
rin_fn0 frefn0 finn0 1k
rload_fn0 foutn0 frefn0 1k
cload_fn0 foutn0 0 100p
vsf_n1 fbn1 fibn1 0
xbuf_fn1 vdd 0 finn1 foutn1 foutn1 fibn1 humlad_buf_n
vin_fn1 frefn1 0 2.425
rin_fn1 frefn1 finn1 1k
rload_fn1 foutn1 frefn1 1k
cload_fn1 foutn1 0 100p
vsf_n2 fbn2 fibn2 0
xbuf_fn2 vdd 0 finn2 foutn2 foutn2 fibn2 humlad_buf_n
vin_fn2 frefn2 0 2.275
rin_fn2 frefn2 finn2 1k
rload_fn2 foutn2 frefn2 1k
cload_fn2 foutn2 0 100p
vsf_n3 fbn3 fibn3 0
xbuf_fn3 vdd 0 finn3 foutn3 foutn3 fibn3 humlad_buf_n
vin_fn3 frefn3 0 2.075
rin_fn3 frefn3 finn3 1k
rload_fn3 foutn3 frefn3 1k
cload_fn3 foutn3 0 100p
vsf_n4 fbn4 fibn4 0
xbuf_fn4 vdd 0 finn4 foutn4 foutn4 fibn4 humlad_buf_n
vin_fn4 frefn4 0 1.925
rin_fn4 frefn4 finn4 1k
rload_fn4 foutn4 frefn4 1k
cload_fn4 foutn4 0 100p
vsf_n5 fbn5 fibn5 0
xbuf_fn5 vdd 0 finn5 foutn5 foutn5 fibn5 humlad_buf_n
vin_fn5 frefn5 0 1.775
rin_fn5 frefn5 finn5 1k
rload_fn5 foutn5 frefn5 1k
cload_fn5 foutn5 0 100p
vsf_p0 fibp0 fbp0 0
xbuf_fp0 vdd 0 finp0 foutp0 foutp0 fibp0 humlad_buf_p
vin_fp0 frefp0 0 1.475
rin_fp0 frefp0 finp0 1k
rload_fp0 foutp0 frefp0 1k
cload_fp0 foutp0 0 100p
vsf_p1 fibp1 fbp1 0
xbuf_fp1 vdd 0 finp1 foutp1 foutp1 fibp1 humlad_buf_p
vin_fp1 frefp1 0 1.2
rin_fp1 frefp1 finp1 1k
rload_fp1 foutp1 frefp1 1k
cload_fp1 foutp1 0 100p
vsf_p2 fibp2 fbp2 0
xbuf_fp2 vdd 0 finp2 foutp2 foutp2 fibp2 humlad_buf_p
vin_fp2 frefp2 0 1.05
rin_fp2 frefp2 finp2 1k
rload_fp2 foutp2 frefp2 1k
cload_fp2 foutp2 0 100p
vsf_p3 fibp3 fbp3 0
xbuf_fp3 vdd 0 finp3 foutp3 foutp3 fibp3 humlad_buf_p
vin_fp3 frefp3 0 0.9
rin_fp3 frefp3 finp3 1k
rload_fp3 foutp3 frefp3 1k
cload_fp3 foutp3 0 100p
vsf_p4 fibp4 fbp4 0
xbuf_fp4 vdd 0 finp4 foutp4 foutp4 fibp4 humlad_buf_p
vin_fp4 frefp4 0 0.7
rin_fp4 frefp4 finp4 1k
rload_fp4 foutp4 frefp4 1k
cload_fp4 foutp4 0 100p
vsf_p5 fibp5 fbp5 0
xbuf_fp5 vdd 0 finp5 foutp5 foutp5 fibp5 humlad_buf_p
vin_fp5 frefp5 0 0.55
rin_fp5 frefp5 finp5 1k
rload_fp5 foutp5 frefp5 1k
cload_fp5 foutp5 0 100p
vsf_p6 fibp6 fbp6 0
xbuf_fp6 vdd 0 finp6 foutp6 foutp6 fibp6 humlad_buf_p
vin_fp6 frefp6 0 0.3
rin_fp6 frefp6 finp6 1k
rload_fp6 foutp6 frefp6 1k
cload_fp6 foutp6 0 100p

* Build the low-power range copy
xbias_l vdd 0 0 lbn0 lbn1 lbn2 lbn3 lbn4 lbn5 lbp0 lbp1 lbp2 lbp3 lbp4 lbp5 lbp6 humlad_bias
vsl_n0 lbn0 libn0 0
xbuf_ln0 vdd 0 linn0 loutn0 loutn0 libn0 humlad_buf_n
vin_ln0 lrefn0 0 2.7
rin_ln0 lrefn0 linn0 1k
rload_ln0 loutn0 lrefn0 1k
cload_ln0 loutn0 0 100p
vsl_n1 lbn1 libn1 0
xbuf_ln1 vdd 0 linn1 loutn1 loutn1 libn1 humlad_buf_n
vin_ln1 lrefn1 0 2.425
rin_ln1 lrefn1 linn1 1k
rload_ln1 loutn1 lrefn1 1k
cload_ln1 loutn1 0 100p
vsl_n2 lbn2 libn2 0
xbuf_ln2 vdd 0 linn2 loutn2 loutn2 libn2 humlad_buf_n
vin_ln2 lrefn2 0 2.275
rin_ln2 lrefn2 linn2 1k
rload_ln2 loutn2 lrefn2 1k
cload_ln2 loutn2 0 100p
vsl_n3 lbn3 libn3 0
xbuf_ln3 vdd 0 linn3 loutn3 loutn3 libn3 humlad_buf_n
vin_ln3 lrefn3 0 2.075
rin_ln3 lrefn3 linn3 1k
rload_ln3 loutn3 lrefn3 1k
cload_ln3 loutn3 0 100p
vsl_n4 lbn4 libn4 0
xbuf_ln4 vdd 0 linn4 loutn4 loutn4 libn4 humlad_buf_n
vin_ln4 lrefn4 0 1.925
rin_ln4 lrefn4 linn4 1k
rload_ln4 loutn4 lrefn4 1k
cload_ln4 loutn4 0 100p
vsl_n5 lbn5 libn5 0
xbuf_ln5 vdd 0 linn5 loutn5 loutn5 libn5 humlad_buf_n
vin_ln5 lrefn5 0 1.775
rin_ln5 lrefn5 linn5 1k
rload_ln5 loutn5 lrefn5 1k
cload_ln5 loutn5 0 100p
vsl_p0 libp0 lbp0 0
xbuf_lp0 vdd 0 linp0 loutp0 loutp0 libp0 humlad_buf_p
vin_lp0 lrefp0 0 1.475
rin_lp0 lrefp0 linp0 1k
rload_lp0 loutp0 lrefp0 1k
cload_lp0 loutp0 0 100p
vsl_p1 libp1 lbp1 0
xbuf_lp1 vdd 0 linp1 loutp1 loutp1 libp1 humlad_buf_p
vin_lp1 lrefp1 0 1.2
rin_lp1 lrefp1 linp1 1k
rload_lp1 loutp1 lrefp1 1k
cload_lp1 loutp1 0 100p
vsl_p2 libp2 lbp2 0
xbuf_lp2 vdd 0 linp2 loutp2 loutp2 libp2 humlad_buf_p
vin_lp2 lrefp2 0 1.05
rin_lp2 lrefp2 linp2 1k
rload_lp2 loutp2 lrefp2 1k
cload_lp2 loutp2 0 100p
vsl_p3 libp3 lbp3 0
xbuf_lp3 vdd 0 linp3 loutp3 loutp3 libp3 humlad_buf_p
vin_lp3 lrefp3 0 0.9
rin_lp3 lrefp3 linp3 1k
rload_lp3 loutp3 lrefp3 1k
cload_lp3 loutp3 0 100p
vsl_p4 libp4 lbp4 0
xbuf_lp4 vdd 0 linp4 loutp4 loutp4 libp4 humlad_buf_p
vin_lp4 lrefp4 0 0.7
rin_lp4 lrefp4 linp4 1k
rload_lp4 loutp4 lrefp4 1k
cload_lp4 loutp4 0 100p
vsl_p5 libp5 lbp5 0
xbuf_lp5 vdd 0 linp5 loutp5 loutp5 libp5 humlad_buf_p
vin_lp5 lrefp5 0 0.55
rin_lp5 lrefp5 linp5 1k
rload_lp5 loutp5 lrefp5 1k
cload_lp5 loutp5 0 100p
vsl_p6 libp6 lbp6 0
xbuf_lp6 vdd 0 linp6 loutp6 loutp6 libp6 humlad_buf_p
vin_lp6 lrefp6 0 0.3
rin_lp6 lrefp6 linp6 1k
rload_lp6 loutp6 lrefp6 1k
cload_lp6 loutp6 0 100p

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
