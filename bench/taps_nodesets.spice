* Humlad taps bench: settled state as nodesets

* Written by wrnodev after the power-up of sample 1 at ss_cold in each range
* (fast=0, then fast=1), at code 26. Nodes inside the extracted devices carry
* instance numbers that change with the layout, and the sources fix their own
* nodes, so neither is listed.

.nodeset v(xdut.xcore.xbias.nsrc2)={fast ? 0.4166 : 0.4480}
.nodeset v(xdut.xcore.xbias.nbank)={fast ? 0.8856 : 0.8101}
.nodeset v(xdut.xcore.xbias.nsrc3)={fast ? 0.4165 : 0.4478}
.nodeset v(xdut.xcore.xbias.psrc2)={fast ? 2.7795 : 2.7151}
.nodeset v(xdut.xcore.xbias.pbank)={fast ? 1.9705 : 2.0590}
.nodeset v(xdut.xcore.xbias.psrc3)={fast ? 2.7785 : 2.7142}
.nodeset v(xdut.xcore.xbias.vref)=1.0397
.nodeset v(xdut.xcore.xbias.kick)=0.0413
.nodeset v(xdut.xcore.xbias.pgate)=2.0606
.nodeset v(xdut.xcore.xbias.nsrc1)={fast ? 0.4204 : 0.4518}
.nodeset v(xdut.xcore.xbias.psrc1)={fast ? 2.7825 : 2.7182}
.nodeset v(xdut.xcore.ibn5)={fast ? 1.6760 : 1.5829}
.nodeset v(xdut.xcore.xbias.pcasc)=1.8489
.nodeset v(xdut.xcore.xbias.psrc5)={fast ? 2.7798 : 2.7154}
.nodeset v(xdut.xcore.ibn0)={fast ? 1.6764 : 1.5834}
.nodeset v(xdut.xcore.xbias.psrc0)={fast ? 2.7801 : 2.7157}
.nodeset v(xdut.xcore.ibp6)={fast ? 0.9271 : 1.0379}
.nodeset v(xdut.xcore.xbias.ncasc)=1.2957
.nodeset v(xdut.xcore.xbias.nsrc6)={fast ? 0.4191 : 0.4506}
.nodeset v(xdut.xcore.xbias.nsrc4)={fast ? 0.4173 : 0.4486}
.nodeset v(xdut.xcore.xbias.nbank_src)={fast ? 0.4086 : 0.4383}
.nodeset v(xdut.xcore.xbias.sense)=0.4575
.nodeset v(xdut.xcore.ibn3)={fast ? 1.6756 : 1.5825}
.nodeset v(xdut.xcore.xbias.half)={fast ? 0.4318 : 0.0000}
.nodeset v(xdut.xcore.xbias.core2)=2.7190
.nodeset v(xdut.xcore.xbias.drive)=2.0124
.nodeset v(xdut.fasth)={fast ? 3.0000 : 0.0000}
.nodeset v(xdut.xcore.xbias.master)={fast ? 0.4324 : 0.4627}
.nodeset v(xdut.xcore.xbias.ncasc_src)=2.7173
.nodeset v(xdut.xcore.xbias.pbank_src)={fast ? 2.7788 : 2.7144}
.nodeset v(xdut.xcore.xbias.nsrc5)={fast ? 0.4135 : 0.4448}
.nodeset v(xdut.xcore.ibp5)={fast ? 0.9242 : 1.0349}
.nodeset v(xdut.xcore.xbias.nsrc0)={fast ? 0.4190 : 0.4503}
.nodeset v(xdut.xcore.xbias.core1)=2.7167
.nodeset v(xdut.xcore.ibp0)={fast ? 0.9234 : 1.0342}
.nodeset v(xdut.xcore.ibn4)={fast ? 1.6769 : 1.5841}
.nodeset v(xdut.xcore.xbias.psrc4)={fast ? 2.7805 : 2.7164}
.nodeset v(xdut.xcore.ibn1)={fast ? 1.6763 : 1.5835}
.nodeset v(xdut.xcore.ibn2)={fast ? 1.6759 : 1.5829}
.nodeset v(xdut.xcore.xbias.feed_src)={fast ? 2.7836 : 2.7194}
.nodeset v(xdut.xcore.ibp2)={fast ? 0.9273 : 1.0381}
.nodeset v(xdut.xcore.ibp1)={fast ? 0.9276 : 1.0386}
.nodeset v(xdut.xcore.ibp3)={fast ? 0.9249 : 1.0357}
.nodeset v(xdut.xcore.ibp4)={fast ? 0.9285 : 1.0394}
.nodeset v(xdut.xcore.xbuf0.sinkc)={fast ? 0.7267 : 0.6849}
.nodeset v(xdut.xcore.xbuf0.nbias)={fast ? 0.7376 : 0.6956}
.nodeset v(t0)=2.7009
.nodeset v(xdut.xcore.xbuf0.gn)={fast ? 0.6596 : 0.6415}
.nodeset v(xdut.xcore.xbuf0.vbn)={fast ? 1.5613 : 1.5089}
.nodeset v(xdut.xcore.xbuf0.nb1)={fast ? 0.6911 : 0.6671}
.nodeset v(xdut.xcore.xbuf0.tail)={fast ? 1.2755 : 1.3793}
.nodeset v(xdut.xcore.xbuf0.gp)={fast ? 2.1864 : 2.1909}
.nodeset v(xdut.xcore.xbuf0.pref)={fast ? 1.7659 : 1.8994}
.nodeset v(xdut.xcore.xbuf0.refc)={fast ? 0.7269 : 0.6849}
.nodeset v(xdut.xcore.xbuf0.vbp)={fast ? 1.2550 : 1.3211}
.nodeset v(xdut.xcore.xbuf0.mir)={fast ? 1.9920 : 2.0726}
.nodeset v(xdut.xcore.xbuf0.pb1)={fast ? 2.2716 : 2.3001}
.nodeset v(xdut.xcore.xbuf1.sinkc)={fast ? 0.7286 : 0.6868}
.nodeset v(xdut.xcore.xbuf1.nbias)={fast ? 0.7371 : 0.6952}
.nodeset v(t1)={fast ? 2.4265 : 2.4262}
.nodeset v(xdut.xcore.xbuf1.gn)={fast ? 0.6790 : 0.6571}
.nodeset v(xdut.xcore.xbuf1.vbn)={fast ? 1.5645 : 1.5123}
.nodeset v(xdut.xcore.xbuf1.nb1)={fast ? 0.6934 : 0.6695}
.nodeset v(xdut.xcore.xbuf1.tail)={fast ? 1.0531 : 1.1553}
.nodeset v(xdut.xcore.xbuf1.gp)={fast ? 2.2732 : 2.2985}
.nodeset v(xdut.xcore.xbuf1.pref)={fast ? 1.7677 : 1.9007}
.nodeset v(xdut.xcore.xbuf1.refc)={fast ? 0.7286 : 0.6866}
.nodeset v(xdut.xcore.xbuf1.vbp)={fast ? 1.2524 : 1.3185}
.nodeset v(xdut.xcore.xbuf1.mir)={fast ? 1.9927 : 2.0730}
.nodeset v(xdut.xcore.xbuf1.pb1)={fast ? 2.2721 : 2.3006}
.nodeset v(xdut.xcore.xbuf2.sinkc)={fast ? 0.7265 : 0.6847}
.nodeset v(xdut.xcore.xbuf2.nbias)={fast ? 0.7360 : 0.6940}
.nodeset v(t4)={fast ? 2.2753 : 2.2749}
.nodeset v(xdut.xcore.xbuf2.gn)={fast ? 0.6797 : 0.6582}
.nodeset v(xdut.xcore.xbuf2.vbn)={fast ? 1.5627 : 1.5103}
.nodeset v(xdut.xcore.xbuf2.nb1)={fast ? 0.6957 : 0.6716}
.nodeset v(xdut.xcore.xbuf2.tail)={fast ? 0.9347 : 1.0360}
.nodeset v(xdut.xcore.xbuf2.gp)={fast ? 2.2758 : 2.3022}
.nodeset v(xdut.xcore.xbuf2.pref)={fast ? 1.7709 : 1.9039}
.nodeset v(xdut.xcore.xbuf2.refc)={fast ? 0.7281 : 0.6861}
.nodeset v(xdut.xcore.s1)={fast ? 2.2748 : 2.2746}
.nodeset v(xdut.xcore.xbuf2.vbp)={fast ? 1.2537 : 1.3199}
.nodeset v(xdut.xcore.xbuf2.mir)={fast ? 1.9960 : 2.0761}
.nodeset v(xdut.xcore.xbuf2.pb1)={fast ? 2.2718 : 2.3003}
.nodeset v(xdut.xcore.xbuf3.sinkc)={fast ? 0.7270 : 0.6851}
.nodeset v(xdut.xcore.xbuf3.nbias)={fast ? 0.7369 : 0.6949}
.nodeset v(t8)=2.0733
.nodeset v(xdut.xcore.xbuf3.gn)={fast ? 0.6800 : 0.6596}
.nodeset v(xdut.xcore.xbuf3.vbn)={fast ? 1.5597 : 1.5075}
.nodeset v(xdut.xcore.xbuf3.nb1)={fast ? 0.6914 : 0.6674}
.nodeset v(xdut.xcore.xbuf3.tail)={fast ? 0.7706 : 0.8712}
.nodeset v(xdut.xcore.xbuf3.gp)={fast ? 2.2843 : 2.3121}
.nodeset v(xdut.xcore.xbuf3.pref)={fast ? 1.7660 : 1.8995}
.nodeset v(xdut.xcore.xbuf3.refc)={fast ? 0.7271 : 0.6851}
.nodeset v(xdut.xcore.xbuf3.vbp)={fast ? 1.2584 : 1.3247}
.nodeset v(xdut.xcore.xbuf3.mir)={fast ? 1.9953 : 2.0754}
.nodeset v(xdut.xcore.xbuf3.pb1)={fast ? 2.2745 : 2.3030}
.nodeset v(xdut.xcore.xbuf4.sinkc)={fast ? 0.7279 : 0.6862}
.nodeset v(xdut.xcore.xbuf4.nbias)={fast ? 0.7363 : 0.6944}
.nodeset v(t14)={fast ? 1.9265 : 1.9263}
.nodeset v(xdut.xcore.xbuf4.gn)={fast ? 0.6792 : 0.6569}
.nodeset v(xdut.xcore.xbuf4.vbn)={fast ? 1.5623 : 1.5099}
.nodeset v(xdut.xcore.xbuf4.nb1)={fast ? 0.6950 : 0.6710}
.nodeset v(xdut.xcore.xbuf4.tail)={fast ? 0.6561 : 0.7553}
.nodeset v(xdut.xcore.xbuf4.gp)={fast ? 2.2786 : 2.3041}
.nodeset v(xdut.xcore.xbuf4.pref)={fast ? 1.7688 : 1.9017}
.nodeset v(xdut.xcore.xbuf4.refc)={fast ? 0.7299 : 0.6880}
.nodeset v(xdut.xcore.s2)={fast ? 1.9254 : 1.9253}
.nodeset v(xdut.xcore.xbuf4.vbp)={fast ? 1.2557 : 1.3218}
.nodeset v(xdut.xcore.xbuf4.mir)={fast ? 1.9970 : 2.0767}
.nodeset v(xdut.xcore.xbuf4.pb1)={fast ? 2.2748 : 2.3032}
.nodeset v(xdut.xcore.xbuf5.sinkc)={fast ? 0.7265 : 0.6847}
.nodeset v(xdut.xcore.xbuf5.nbias)={fast ? 0.7363 : 0.6943}
.nodeset v(t20)={fast ? 1.7776 : 1.7774}
.nodeset v(xdut.xcore.xbuf5.gn)={fast ? 0.6783 : 0.6557}
.nodeset v(xdut.xcore.xbuf5.vbn)={fast ? 1.5603 : 1.5077}
.nodeset v(xdut.xcore.xbuf5.nb1)={fast ? 0.6911 : 0.6670}
.nodeset v(xdut.xcore.xbuf5.tail)={fast ? 0.5378 : 0.6361}
.nodeset v(xdut.xcore.xbuf5.gp)={fast ? 2.2815 : 2.3068}
.nodeset v(xdut.xcore.xbuf5.pref)={fast ? 1.7719 : 1.9049}
.nodeset v(xdut.xcore.xbuf5.refc)={fast ? 0.7288 : 0.6867}
.nodeset v(xdut.xcore.xbuf5.vbp)={fast ? 1.2563 : 1.3226}
.nodeset v(xdut.xcore.xbuf5.mir)={fast ? 1.9969 : 2.0764}
.nodeset v(xdut.xcore.xbuf5.pb1)={fast ? 2.2743 : 2.3028}
.nodeset v(t32)={fast ? 1.4742 : 1.4743}
.nodeset v(xdut.xcore.xbuf6.gn)={fast ? 0.6740 : 0.6510}
.nodeset v(xdut.xcore.xbuf6.pbias)={fast ? 2.1430 : 2.1896}
.nodeset v(xdut.xcore.xbuf6.gp)={fast ? 2.2938 : 2.3213}
.nodeset v(xdut.xcore.xbuf6.vbn)={fast ? 1.5436 : 1.4888}
.nodeset v(xdut.xcore.xbuf6.nb1)={fast ? 0.6841 : 0.6589}
.nodeset v(xdut.xcore.xbuf6.tail)={fast ? 2.6217 : 2.5024}
.nodeset v(xdut.xcore.xbuf6.mir)={fast ? 0.8481 : 0.7785}
.nodeset v(xdut.xcore.xbuf6.refc)={fast ? 2.1431 : 2.1897}
.nodeset v(xdut.xcore.xbuf6.nref)={fast ? 0.8987 : 0.8175}
.nodeset v(xdut.xcore.xbuf6.pb1)={fast ? 2.2830 : 2.3126}
.nodeset v(xdut.xcore.xbuf6.vbp)={fast ? 1.2795 : 1.3482}
.nodeset v(xdut.xcore.s3)=1.4747
.nodeset v(t43)={fast ? 1.1970 : 1.1972}
.nodeset v(xdut.xcore.xbuf7.gn)={fast ? 0.6802 : 0.6597}
.nodeset v(xdut.xcore.xbuf7.pbias)={fast ? 2.1446 : 2.1912}
.nodeset v(xdut.xcore.xbuf7.gp)={fast ? 2.2980 : 2.3283}
.nodeset v(xdut.xcore.xbuf7.vbn)={fast ? 1.5480 : 1.4931}
.nodeset v(xdut.xcore.xbuf7.nb1)={fast ? 0.6867 : 0.6615}
.nodeset v(xdut.xcore.xbuf7.tail)={fast ? 2.3438 : 2.2243}
.nodeset v(xdut.xcore.xbuf7.mir)={fast ? 0.8472 : 0.7773}
.nodeset v(xdut.xcore.xbuf7.refc)={fast ? 2.1442 : 2.1909}
.nodeset v(xdut.xcore.xbuf7.nref)={fast ? 0.8946 : 0.8133}
.nodeset v(xdut.xcore.xbuf7.pb1)={fast ? 2.2854 : 2.3152}
.nodeset v(xdut.xcore.xbuf7.vbp)={fast ? 1.2807 : 1.3498}
.nodeset v(t49)={fast ? 1.0521 : 1.0520}
.nodeset v(xdut.xcore.xbuf8.gn)={fast ? 0.6750 : 0.6497}
.nodeset v(xdut.xcore.xbuf8.pbias)={fast ? 2.1443 : 2.1910}
.nodeset v(xdut.xcore.xbuf8.gp)={fast ? 2.2825 : 2.3064}
.nodeset v(xdut.xcore.xbuf8.vbn)={fast ? 1.5447 : 1.4897}
.nodeset v(xdut.xcore.xbuf8.nb1)={fast ? 0.6848 : 0.6595}
.nodeset v(xdut.xcore.xbuf8.tail)={fast ? 2.1969 : 2.0773}
.nodeset v(xdut.xcore.xbuf8.mir)={fast ? 0.8460 : 0.7762}
.nodeset v(xdut.xcore.xbuf8.refc)={fast ? 2.1450 : 2.1916}
.nodeset v(xdut.xcore.xbuf8.nref)={fast ? 0.8972 : 0.8160}
.nodeset v(xdut.xcore.xbuf8.pb1)={fast ? 2.2826 : 2.3123}
.nodeset v(xdut.xcore.xbuf8.vbp)={fast ? 1.2751 : 1.3439}
.nodeset v(xdut.xcore.s4)={fast ? 1.0478 : 1.0481}
.nodeset v(t55)={fast ? 0.8987 : 0.8990}
.nodeset v(xdut.xcore.xbuf9.gn)={fast ? 0.6801 : 0.6577}
.nodeset v(xdut.xcore.xbuf9.pbias)={fast ? 2.1431 : 2.1897}
.nodeset v(xdut.xcore.xbuf9.gp)={fast ? 2.2943 : 2.3224}
.nodeset v(xdut.xcore.xbuf9.vbn)={fast ? 1.5466 : 1.4919}
.nodeset v(xdut.xcore.xbuf9.nb1)={fast ? 0.6863 : 0.6611}
.nodeset v(xdut.xcore.xbuf9.tail)={fast ? 2.0482 : 1.9286}
.nodeset v(xdut.xcore.xbuf9.mir)={fast ? 0.8488 : 0.7790}
.nodeset v(xdut.xcore.xbuf9.refc)={fast ? 2.1432 : 2.1898}
.nodeset v(xdut.xcore.xbuf9.nref)={fast ? 0.8976 : 0.8164}
.nodeset v(xdut.xcore.xbuf9.pb1)={fast ? 2.2828 : 2.3125}
.nodeset v(xdut.xcore.xbuf9.vbp)={fast ? 1.2784 : 1.3473}
.nodeset v(t59)={fast ? 0.6975 : 0.6981}
.nodeset v(xdut.xcore.xbuf10.gn)={fast ? 0.6793 : 0.6573}
.nodeset v(xdut.xcore.xbuf10.pbias)={fast ? 2.1449 : 2.1915}
.nodeset v(xdut.xcore.xbuf10.gp)={fast ? 2.3014 : 2.3293}
.nodeset v(xdut.xcore.xbuf10.vbn)={fast ? 1.5429 : 1.4880}
.nodeset v(xdut.xcore.xbuf10.nb1)={fast ? 0.6833 : 0.6581}
.nodeset v(xdut.xcore.xbuf10.tail)={fast ? 1.8417 : 1.7226}
.nodeset v(xdut.xcore.xbuf10.mir)={fast ? 0.8457 : 0.7758}
.nodeset v(xdut.xcore.xbuf10.refc)={fast ? 2.1458 : 2.1925}
.nodeset v(xdut.xcore.xbuf10.nref)={fast ? 0.8965 : 0.8153}
.nodeset v(xdut.xcore.xbuf10.pb1)={fast ? 2.2833 : 2.3132}
.nodeset v(xdut.xcore.xbuf10.vbp)={fast ? 1.2763 : 1.3454}
.nodeset v(xdut.xcore.s5)={fast ? 0.6996 : 0.6998}
.nodeset v(t62)={fast ? 0.5499 : 0.5501}
.nodeset v(xdut.xcore.xbuf11.gn)={fast ? 0.6799 : 0.6563}
.nodeset v(xdut.xcore.xbuf11.pbias)={fast ? 2.1431 : 2.1896}
.nodeset v(xdut.xcore.xbuf11.gp)={fast ? 2.2930 : 2.3197}
.nodeset v(xdut.xcore.xbuf11.vbn)={fast ? 1.5469 : 1.4922}
.nodeset v(xdut.xcore.xbuf11.nb1)={fast ? 0.6849 : 0.6598}
.nodeset v(xdut.xcore.xbuf11.tail)={fast ? 1.7000 : 1.5803}
.nodeset v(xdut.xcore.xbuf11.mir)={fast ? 0.8487 : 0.7789}
.nodeset v(xdut.xcore.xbuf11.refc)={fast ? 2.1435 : 2.1901}
.nodeset v(xdut.xcore.xbuf11.nref)={fast ? 0.8989 : 0.8177}
.nodeset v(xdut.xcore.xbuf11.pb1)={fast ? 2.2819 : 2.3115}
.nodeset v(xdut.xcore.xbuf11.vbp)={fast ? 1.2752 : 1.3440}
.nodeset v(t63)={fast ? 0.2999 : 0.3000}
.nodeset v(xdut.xcore.xbuf12.gn)={fast ? 0.7642 : 0.7615}
.nodeset v(xdut.xcore.xbuf12.pbias)={fast ? 2.1443 : 2.1909}
.nodeset v(xdut.xcore.xbuf12.gp)={fast ? 2.3224 : 2.3455}
.nodeset v(xdut.xcore.xbuf12.vbn)={fast ? 1.5432 : 1.4882}
.nodeset v(xdut.xcore.xbuf12.nb1)={fast ? 0.6859 : 0.6607}
.nodeset v(xdut.xcore.xbuf12.tail)={fast ? 1.4459 : 1.3263}
.nodeset v(xdut.xcore.xbuf12.mir)={fast ? 0.8469 : 0.7771}
.nodeset v(xdut.xcore.xbuf12.refc)={fast ? 2.1449 : 2.1914}
.nodeset v(xdut.xcore.xbuf12.nref)={fast ? 0.8975 : 0.8163}
.nodeset v(xdut.xcore.xbuf12.pb1)={fast ? 2.2837 : 2.3133}
.nodeset v(xdut.xcore.xbuf12.vbp)={fast ? 1.2779 : 1.3469}
.nodeset v(xdut.xcore.xdiv1.xr1.dt)=0.0000
.nodeset v(xdut.xcore.xdiv1.xr2.dt)=0.0000
.nodeset v(xdut.xcore.xdiv2.xr1.dt)=0.0000
.nodeset v(xdut.xcore.xdiv2.xr2.dt)=0.0000
.nodeset v(xdut.xcore.xdiv3.xr1.dt)=0.0000
.nodeset v(xdut.xcore.xdiv3.xr2.dt)=0.0000
.nodeset v(xdut.xcore.xdiv4.xr1.dt)=0.0000
.nodeset v(xdut.xcore.xdiv4.xr2.dt)=0.0000
.nodeset v(xdut.xcore.xdiv5.xr1.dt)=0.0000
.nodeset v(xdut.xcore.xdiv5.xr2.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top1)={fast ? 2.6885 : 2.6884}
.nodeset v(xdut.xcore.xladder.xr1.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top2)={fast ? 2.6760 : 2.6759}
.nodeset v(xdut.xcore.xladder.xr2.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top3)={fast ? 2.6635 : 2.6634}
.nodeset v(xdut.xcore.xladder.xr3.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top4)={fast ? 2.6510 : 2.6509}
.nodeset v(xdut.xcore.xladder.xr4.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top5)=2.6385
.nodeset v(xdut.xcore.xladder.xr5.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top6)={fast ? 2.6261 : 2.6260}
.nodeset v(xdut.xcore.xladder.xr6.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top7)={fast ? 2.6136 : 2.6135}
.nodeset v(xdut.xcore.xladder.xr7.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top8)={fast ? 2.6011 : 2.6010}
.nodeset v(xdut.xcore.xladder.xr8.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top9)={fast ? 2.5886 : 2.5885}
.nodeset v(xdut.xcore.xladder.xr9.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top10)={fast ? 2.5761 : 2.5760}
.nodeset v(xdut.xcore.xladder.xr10.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top11)={fast ? 2.5637 : 2.5636}
.nodeset v(xdut.xcore.xladder.xr11.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top12)={fast ? 2.5513 : 2.5511}
.nodeset v(xdut.xcore.xladder.xr12.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top13)={fast ? 2.5388 : 2.5387}
.nodeset v(xdut.xcore.xladder.xr13.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top14)={fast ? 2.5263 : 2.5261}
.nodeset v(xdut.xcore.xladder.xr14.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top15)={fast ? 2.5138 : 2.5136}
.nodeset v(xdut.xcore.xladder.xr15.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top16)={fast ? 2.5013 : 2.5011}
.nodeset v(xdut.xcore.xladder.xr16.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top17)={fast ? 2.4888 : 2.4886}
.nodeset v(xdut.xcore.xladder.xr17.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top18)={fast ? 2.4763 : 2.4761}
.nodeset v(xdut.xcore.xladder.xr18.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top19)={fast ? 2.4638 : 2.4636}
.nodeset v(xdut.xcore.xladder.xr19.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top20)={fast ? 2.4514 : 2.4512}
.nodeset v(xdut.xcore.xladder.xr20.dt)=0.0000
.nodeset v(xdut.xcore.xladder.top21)={fast ? 2.4389 : 2.4387}
.nodeset v(xdut.xcore.xladder.xr21.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr22.dt)=0.0000
.nodeset v(xdut.xcore.xladder.up1)={fast ? 2.4138 : 2.4136}
.nodeset v(xdut.xcore.xladder.xr23.dt)=0.0000
.nodeset v(t2)={fast ? 2.3760 : 2.3757}
.nodeset v(xdut.xcore.xladder.up2)={fast ? 2.3634 : 2.3631}
.nodeset v(xdut.xcore.xladder.xr24.dt)=0.0000
.nodeset v(t3)={fast ? 2.3256 : 2.3253}
.nodeset v(xdut.xcore.xladder.up3)={fast ? 2.3130 : 2.3127}
.nodeset v(xdut.xcore.xladder.xr25.dt)=0.0000
.nodeset v(xdut.xcore.xladder.up4)={fast ? 2.2627 : 2.2623}
.nodeset v(xdut.xcore.xladder.xr26.dt)=0.0000
.nodeset v(t5)={fast ? 2.2248 : 2.2246}
.nodeset v(xdut.xcore.xladder.up5)={fast ? 2.2122 : 2.2120}
.nodeset v(xdut.xcore.xladder.xr27.dt)=0.0000
.nodeset v(t6)={fast ? 2.1743 : 2.1741}
.nodeset v(xdut.xcore.xladder.up6)={fast ? 2.1617 : 2.1615}
.nodeset v(xdut.xcore.xladder.xr28.dt)=0.0000
.nodeset v(t7)={fast ? 2.1238 : 2.1237}
.nodeset v(xdut.xcore.xladder.up7)={fast ? 2.1112 : 2.1111}
.nodeset v(xdut.xcore.xladder.xr29.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half1)={fast ? 2.4012 : 2.4009}
.nodeset v(xdut.xcore.xladder.xr30.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half2)={fast ? 2.3508 : 2.3505}
.nodeset v(xdut.xcore.xladder.xr31.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half3)={fast ? 2.3004 : 2.3001}
.nodeset v(xdut.xcore.xladder.xr32.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half4)={fast ? 2.2500 : 2.2497}
.nodeset v(xdut.xcore.xladder.xr33.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half5)={fast ? 2.1996 : 2.1993}
.nodeset v(xdut.xcore.xladder.xr34.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half6)={fast ? 2.1491 : 2.1489}
.nodeset v(xdut.xcore.xladder.xr35.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half7)={fast ? 2.0986 : 2.0985}
.nodeset v(xdut.xcore.xladder.xr36.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn1)={fast ? 2.3886 : 2.3883}
.nodeset v(xdut.xcore.xladder.xr37.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn2)={fast ? 2.3382 : 2.3379}
.nodeset v(xdut.xcore.xladder.xr38.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn3)={fast ? 2.2879 : 2.2875}
.nodeset v(xdut.xcore.xladder.xr39.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn4)={fast ? 2.2375 : 2.2372}
.nodeset v(xdut.xcore.xladder.xr40.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn5)={fast ? 2.1869 : 2.1867}
.nodeset v(xdut.xcore.xladder.xr41.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn6)={fast ? 2.1365 : 2.1363}
.nodeset v(xdut.xcore.xladder.xr42.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn7)={fast ? 2.0860 : 2.0859}
.nodeset v(xdut.xcore.xladder.xr43.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr44.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr45.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr46.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr47.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr48.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr49.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr50.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half8)={fast ? 2.0611 : 2.0610}
.nodeset v(xdut.xcore.xladder.xr51.dt)=0.0000
.nodeset v(t9)={fast ? 2.0489 : 2.0488}
.nodeset v(xdut.xcore.xladder.half9)={fast ? 2.0367 : 2.0366}
.nodeset v(xdut.xcore.xladder.xr52.dt)=0.0000
.nodeset v(t10)={fast ? 2.0244 : 2.0243}
.nodeset v(xdut.xcore.xladder.half10)={fast ? 2.0122 : 2.0121}
.nodeset v(xdut.xcore.xladder.xr53.dt)=0.0000
.nodeset v(t11)={fast ? 1.9999 : 1.9998}
.nodeset v(xdut.xcore.xladder.half11)={fast ? 1.9877 : 1.9876}
.nodeset v(xdut.xcore.xladder.xr54.dt)=0.0000
.nodeset v(t12)={fast ? 1.9754 : 1.9753}
.nodeset v(xdut.xcore.xladder.half12)={fast ? 1.9632 : 1.9630}
.nodeset v(xdut.xcore.xladder.xr55.dt)=0.0000
.nodeset v(t13)={fast ? 1.9510 : 1.9508}
.nodeset v(xdut.xcore.xladder.half13)={fast ? 1.9388 : 1.9386}
.nodeset v(xdut.xcore.xladder.xr56.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half14)={fast ? 1.9141 : 1.9139}
.nodeset v(xdut.xcore.xladder.xr57.dt)=0.0000
.nodeset v(t15)={fast ? 1.9017 : 1.9015}
.nodeset v(xdut.xcore.xladder.half15)={fast ? 1.8893 : 1.8891}
.nodeset v(xdut.xcore.xladder.xr58.dt)=0.0000
.nodeset v(t16)={fast ? 1.8769 : 1.8767}
.nodeset v(xdut.xcore.xladder.half16)={fast ? 1.8645 : 1.8643}
.nodeset v(xdut.xcore.xladder.xr59.dt)=0.0000
.nodeset v(t17)={fast ? 1.8520 : 1.8518}
.nodeset v(xdut.xcore.xladder.half17)={fast ? 1.8396 : 1.8394}
.nodeset v(xdut.xcore.xladder.xr60.dt)=0.0000
.nodeset v(t18)={fast ? 1.8273 : 1.8270}
.nodeset v(xdut.xcore.xladder.half18)={fast ? 1.8149 : 1.8146}
.nodeset v(xdut.xcore.xladder.xr61.dt)=0.0000
.nodeset v(t19)={fast ? 1.8025 : 1.8022}
.nodeset v(xdut.xcore.xladder.half19)={fast ? 1.7900 : 1.7898}
.nodeset v(xdut.xcore.xladder.xr62.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half20)={fast ? 1.7650 : 1.7648}
.nodeset v(xdut.xcore.xladder.xr63.dt)=0.0000
.nodeset v(t21)={fast ? 1.7523 : 1.7522}
.nodeset v(xdut.xcore.xladder.half21)={fast ? 1.7397 : 1.7395}
.nodeset v(xdut.xcore.xladder.xr64.dt)=0.0000
.nodeset v(t22)={fast ? 1.7271 : 1.7269}
.nodeset v(xdut.xcore.xladder.half22)={fast ? 1.7144 : 1.7143}
.nodeset v(xdut.xcore.xladder.xr65.dt)=0.0000
.nodeset v(t23)={fast ? 1.7018 : 1.7017}
.nodeset v(xdut.xcore.xladder.half23)={fast ? 1.6891 : 1.6890}
.nodeset v(xdut.xcore.xladder.xr66.dt)=0.0000
.nodeset v(t24)={fast ? 1.6765 : 1.6764}
.nodeset v(xdut.xcore.xladder.half24)={fast ? 1.6639 : 1.6638}
.nodeset v(xdut.xcore.xladder.xr67.dt)=0.0000
.nodeset v(t25)={fast ? 1.6513 : 1.6512}
.nodeset v(xdut.xcore.xladder.half25)={fast ? 1.6386 : 1.6385}
.nodeset v(xdut.xcore.xladder.xr68.dt)=0.0000
.nodeset v(t26)=1.6259
.nodeset v(xdut.xcore.xladder.half26)={fast ? 1.6133 : 1.6132}
.nodeset v(xdut.xcore.xladder.xr69.dt)=0.0000
.nodeset v(t27)=1.6006
.nodeset v(xdut.xcore.xladder.half27)=1.5880
.nodeset v(xdut.xcore.xladder.xr70.dt)=0.0000
.nodeset v(t28)=1.5754
.nodeset v(xdut.xcore.xladder.half28)=1.5628
.nodeset v(xdut.xcore.xladder.xr71.dt)=0.0000
.nodeset v(t29)=1.5501
.nodeset v(xdut.xcore.xladder.half29)={fast ? 1.5374 : 1.5375}
.nodeset v(xdut.xcore.xladder.xr72.dt)=0.0000
.nodeset v(t30)={fast ? 1.5248 : 1.5249}
.nodeset v(xdut.xcore.xladder.half30)=1.5122
.nodeset v(xdut.xcore.xladder.xr73.dt)=0.0000
.nodeset v(t31)=1.4995
.nodeset v(xdut.xcore.xladder.half31)={fast ? 1.4868 : 1.4869}
.nodeset v(xdut.xcore.xladder.xr74.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half32)=1.4616
.nodeset v(xdut.xcore.xladder.xr75.dt)=0.0000
.nodeset v(t33)={fast ? 1.4489 : 1.4490}
.nodeset v(xdut.xcore.xladder.half33)={fast ? 1.4364 : 1.4365}
.nodeset v(xdut.xcore.xladder.xr76.dt)=0.0000
.nodeset v(t34)={fast ? 1.4237 : 1.4238}
.nodeset v(xdut.xcore.xladder.half34)={fast ? 1.4111 : 1.4112}
.nodeset v(xdut.xcore.xladder.xr77.dt)=0.0000
.nodeset v(t35)={fast ? 1.3985 : 1.3986}
.nodeset v(xdut.xcore.xladder.half35)={fast ? 1.3859 : 1.3861}
.nodeset v(xdut.xcore.xladder.xr78.dt)=0.0000
.nodeset v(t36)={fast ? 1.3733 : 1.3735}
.nodeset v(xdut.xcore.xladder.half36)={fast ? 1.3607 : 1.3608}
.nodeset v(xdut.xcore.xladder.xr79.dt)=0.0000
.nodeset v(t37)={fast ? 1.3481 : 1.3482}
.nodeset v(xdut.xcore.xladder.half37)={fast ? 1.3355 : 1.3356}
.nodeset v(xdut.xcore.xladder.xr80.dt)=0.0000
.nodeset v(t38)={fast ? 1.3229 : 1.3230}
.nodeset v(xdut.xcore.xladder.half38)={fast ? 1.3103 : 1.3105}
.nodeset v(xdut.xcore.xladder.xr81.dt)=0.0000
.nodeset v(t39)={fast ? 1.2977 : 1.2978}
.nodeset v(xdut.xcore.xladder.half39)={fast ? 1.2851 : 1.2853}
.nodeset v(xdut.xcore.xladder.xr82.dt)=0.0000
.nodeset v(t40)={fast ? 1.2725 : 1.2727}
.nodeset v(xdut.xcore.xladder.half40)={fast ? 1.2599 : 1.2601}
.nodeset v(xdut.xcore.xladder.xr83.dt)=0.0000
.nodeset v(t41)={fast ? 1.2473 : 1.2475}
.nodeset v(xdut.xcore.xladder.half41)={fast ? 1.2348 : 1.2349}
.nodeset v(xdut.xcore.xladder.xr84.dt)=0.0000
.nodeset v(t42)={fast ? 1.2222 : 1.2223}
.nodeset v(xdut.xcore.xladder.half42)={fast ? 1.2096 : 1.2098}
.nodeset v(xdut.xcore.xladder.xr85.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half43)={fast ? 1.1849 : 1.1851}
.nodeset v(xdut.xcore.xladder.xr86.dt)=0.0000
.nodeset v(t44)={fast ? 1.1728 : 1.1730}
.nodeset v(xdut.xcore.xladder.half44)={fast ? 1.1608 : 1.1609}
.nodeset v(xdut.xcore.xladder.xr87.dt)=0.0000
.nodeset v(t45)={fast ? 1.1487 : 1.1488}
.nodeset v(xdut.xcore.xladder.half45)={fast ? 1.1366 : 1.1367}
.nodeset v(xdut.xcore.xladder.xr88.dt)=0.0000
.nodeset v(t46)=1.1246
.nodeset v(xdut.xcore.xladder.half46)=1.1125
.nodeset v(xdut.xcore.xladder.xr89.dt)=0.0000
.nodeset v(t47)={fast ? 1.1005 : 1.1004}
.nodeset v(xdut.xcore.xladder.half47)={fast ? 1.0884 : 1.0883}
.nodeset v(xdut.xcore.xladder.xr90.dt)=0.0000
.nodeset v(t48)={fast ? 1.0763 : 1.0762}
.nodeset v(xdut.xcore.xladder.half48)={fast ? 1.0642 : 1.0641}
.nodeset v(xdut.xcore.xladder.xr91.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half49)={fast ? 1.0393 : 1.0392}
.nodeset v(xdut.xcore.xladder.xr92.dt)=0.0000
.nodeset v(t50)=1.0265
.nodeset v(xdut.xcore.xladder.half50)=1.0137
.nodeset v(xdut.xcore.xladder.xr93.dt)=0.0000
.nodeset v(t51)=1.0009
.nodeset v(xdut.xcore.xladder.half51)=0.9882
.nodeset v(xdut.xcore.xladder.xr94.dt)=0.0000
.nodeset v(t52)=0.9754
.nodeset v(xdut.xcore.xladder.half52)={fast ? 0.9626 : 0.9627}
.nodeset v(xdut.xcore.xladder.xr95.dt)=0.0000
.nodeset v(t53)={fast ? 0.9498 : 0.9500}
.nodeset v(xdut.xcore.xladder.half53)={fast ? 0.9370 : 0.9372}
.nodeset v(xdut.xcore.xladder.xr96.dt)=0.0000
.nodeset v(t54)={fast ? 0.9243 : 0.9245}
.nodeset v(xdut.xcore.xladder.half54)={fast ? 0.9115 : 0.9117}
.nodeset v(xdut.xcore.xladder.xr97.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr98.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr99.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr100.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr101.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr102.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr103.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr104.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr105.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr106.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr107.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr108.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr109.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr110.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr111.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr112.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr113.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr114.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr115.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr116.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr117.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr118.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr119.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr120.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr121.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr122.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr123.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr124.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr125.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr126.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr127.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr128.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr129.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr130.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr131.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr132.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr133.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr134.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr135.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr136.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr137.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr138.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr139.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr140.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr141.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr142.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr143.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr144.dt)=0.0000
.nodeset v(xdut.xcore.xladder.up55)={fast ? 0.8862 : 0.8864}
.nodeset v(xdut.xcore.xladder.xr145.dt)=0.0000
.nodeset v(t56)={fast ? 0.8485 : 0.8488}
.nodeset v(xdut.xcore.xladder.up56)={fast ? 0.8359 : 0.8363}
.nodeset v(xdut.xcore.xladder.xr146.dt)=0.0000
.nodeset v(t57)={fast ? 0.7982 : 0.7986}
.nodeset v(xdut.xcore.xladder.up57)={fast ? 0.7856 : 0.7860}
.nodeset v(xdut.xcore.xladder.xr147.dt)=0.0000
.nodeset v(t58)={fast ? 0.7479 : 0.7484}
.nodeset v(xdut.xcore.xladder.up58)={fast ? 0.7353 : 0.7358}
.nodeset v(xdut.xcore.xladder.xr148.dt)=0.0000
.nodeset v(xdut.xcore.xladder.up59)={fast ? 0.6852 : 0.6857}
.nodeset v(xdut.xcore.xladder.xr149.dt)=0.0000
.nodeset v(t60)={fast ? 0.6483 : 0.6487}
.nodeset v(xdut.xcore.xladder.up60)={fast ? 0.6360 : 0.6364}
.nodeset v(xdut.xcore.xladder.xr150.dt)=0.0000
.nodeset v(t61)={fast ? 0.5991 : 0.5994}
.nodeset v(xdut.xcore.xladder.up61)={fast ? 0.5868 : 0.5871}
.nodeset v(xdut.xcore.xladder.xr151.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half55)={fast ? 0.8736 : 0.8739}
.nodeset v(xdut.xcore.xladder.xr152.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half56)={fast ? 0.8233 : 0.8237}
.nodeset v(xdut.xcore.xladder.xr153.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half57)={fast ? 0.7730 : 0.7735}
.nodeset v(xdut.xcore.xladder.xr154.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half58)={fast ? 0.7227 : 0.7232}
.nodeset v(xdut.xcore.xladder.xr155.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half59)={fast ? 0.6729 : 0.6734}
.nodeset v(xdut.xcore.xladder.xr156.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half60)={fast ? 0.6237 : 0.6241}
.nodeset v(xdut.xcore.xladder.xr157.dt)=0.0000
.nodeset v(xdut.xcore.xladder.half61)={fast ? 0.5745 : 0.5747}
.nodeset v(xdut.xcore.xladder.xr158.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn55)={fast ? 0.8610 : 0.8613}
.nodeset v(xdut.xcore.xladder.xr159.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn56)={fast ? 0.8108 : 0.8112}
.nodeset v(xdut.xcore.xladder.xr160.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn57)={fast ? 0.7605 : 0.7609}
.nodeset v(xdut.xcore.xladder.xr161.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn58)={fast ? 0.7101 : 0.7107}
.nodeset v(xdut.xcore.xladder.xr162.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn59)={fast ? 0.6606 : 0.6611}
.nodeset v(xdut.xcore.xladder.xr163.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn60)={fast ? 0.6114 : 0.6117}
.nodeset v(xdut.xcore.xladder.xr164.dt)=0.0000
.nodeset v(xdut.xcore.xladder.dn61)={fast ? 0.5622 : 0.5624}
.nodeset v(xdut.xcore.xladder.xr165.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr166.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr167.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr168.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr169.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr170.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr171.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr172.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot1)={fast ? 0.5374 : 0.5376}
.nodeset v(xdut.xcore.xladder.xr173.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot2)={fast ? 0.5249 : 0.5251}
.nodeset v(xdut.xcore.xladder.xr174.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot3)={fast ? 0.5124 : 0.5126}
.nodeset v(xdut.xcore.xladder.xr175.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot4)={fast ? 0.4999 : 0.5001}
.nodeset v(xdut.xcore.xladder.xr176.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot5)={fast ? 0.4874 : 0.4876}
.nodeset v(xdut.xcore.xladder.xr177.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot6)={fast ? 0.4749 : 0.4751}
.nodeset v(xdut.xcore.xladder.xr178.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot7)={fast ? 0.4624 : 0.4626}
.nodeset v(xdut.xcore.xladder.xr179.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot8)={fast ? 0.4499 : 0.4501}
.nodeset v(xdut.xcore.xladder.xr180.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot9)={fast ? 0.4374 : 0.4376}
.nodeset v(xdut.xcore.xladder.xr181.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot10)={fast ? 0.4249 : 0.4251}
.nodeset v(xdut.xcore.xladder.xr182.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot11)={fast ? 0.4124 : 0.4125}
.nodeset v(xdut.xcore.xladder.xr183.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot12)={fast ? 0.3999 : 0.4000}
.nodeset v(xdut.xcore.xladder.xr184.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot13)={fast ? 0.3874 : 0.3875}
.nodeset v(xdut.xcore.xladder.xr185.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot14)={fast ? 0.3749 : 0.3751}
.nodeset v(xdut.xcore.xladder.xr186.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot15)={fast ? 0.3624 : 0.3625}
.nodeset v(xdut.xcore.xladder.xr187.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot16)={fast ? 0.3498 : 0.3500}
.nodeset v(xdut.xcore.xladder.xr188.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot17)={fast ? 0.3374 : 0.3375}
.nodeset v(xdut.xcore.xladder.xr189.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot18)={fast ? 0.3249 : 0.3250}
.nodeset v(xdut.xcore.xladder.xr190.dt)=0.0000
.nodeset v(xdut.xcore.xladder.bot19)={fast ? 0.3124 : 0.3125}
.nodeset v(xdut.xcore.xladder.xr191.dt)=0.0000
.nodeset v(xdut.xcore.xladder.xr192.dt)=0.0000
.nodeset v(xdut.xls0.inb)=1.0800
.nodeset v(xdut.xls0.qb)=3.0000
.nodeset v(xdut.xls0.q)=0.0000
.nodeset v(xdut.xls0.nq)=3.0000
.nodeset v(xdut.s0)=0.0000
.nodeset v(xdut.xls0.nqb)=0.0000
.nodeset v(xdut.s0b)=3.0000
.nodeset v(xdut.xls1.inb)=0.0000
.nodeset v(xdut.xls1.qb)=0.0000
.nodeset v(xdut.xls1.q)=3.0000
.nodeset v(xdut.xls1.nq)=0.0000
.nodeset v(xdut.s1)=3.0000
.nodeset v(xdut.xls1.nqb)=3.0000
.nodeset v(xdut.s1b)=0.0000
.nodeset v(xdut.xls2.inb)=1.0800
.nodeset v(xdut.xls2.qb)=3.0000
.nodeset v(xdut.xls2.q)=0.0000
.nodeset v(xdut.xls2.nq)=3.0000
.nodeset v(xdut.s2)=0.0000
.nodeset v(xdut.xls2.nqb)=0.0000
.nodeset v(xdut.s2b)=3.0000
.nodeset v(xdut.xls3.inb)=0.0000
.nodeset v(xdut.xls3.qb)=0.0000
.nodeset v(xdut.xls3.q)=3.0000
.nodeset v(xdut.xls3.nq)=0.0000
.nodeset v(xdut.s3)=3.0000
.nodeset v(xdut.xls3.nqb)=3.0000
.nodeset v(xdut.s3b)=0.0000
.nodeset v(xdut.xls4.inb)=0.0000
.nodeset v(xdut.xls4.qb)=0.0000
.nodeset v(xdut.xls4.q)=3.0000
.nodeset v(xdut.xls4.nq)=0.0000
.nodeset v(xdut.s4)=3.0000
.nodeset v(xdut.xls4.nqb)=3.0000
.nodeset v(xdut.s4b)=0.0000
.nodeset v(xdut.xls5.inb)=1.0800
.nodeset v(xdut.xls5.qb)=3.0000
.nodeset v(xdut.xls5.q)=0.0000
.nodeset v(xdut.xls5.nq)=3.0000
.nodeset v(xdut.s5)=0.0000
.nodeset v(xdut.xls5.nqb)=0.0000
.nodeset v(xdut.s5b)=3.0000
.nodeset v(xdut.xlsf.inb)={fast ? 0.0000 : 1.0800}
.nodeset v(xdut.xlsf.qb)={fast ? 0.0000 : 3.0000}
.nodeset v(xdut.xlsf.q)={fast ? 3.0000 : 0.0000}
.nodeset v(xdut.xlsf.nq)={fast ? 0.0000 : 3.0000}
.nodeset v(xdut.xlsf.nqb)={fast ? 3.0000 : 0.0000}
.nodeset v(xdut.fastb)={fast ? 0.0000 : 3.0000}
.nodeset v(xdut.xmux.xlow.xlow.xlow.xlow.low)=2.7009
.nodeset v(xdut.xmux.xlow.xlow.xlow.xlow.high)={fast ? 2.3760 : 2.3757}
.nodeset v(xdut.xmux.xlow.xlow.xlow.low)={fast ? 2.3760 : 2.3757}
.nodeset v(xdut.xmux.xlow.xlow.xlow.xhigh.low)={fast ? 2.2753 : 2.2749}
.nodeset v(xdut.xmux.xlow.xlow.xlow.xhigh.high)={fast ? 2.1743 : 2.1741}
.nodeset v(xdut.xmux.xlow.xlow.xlow.high)={fast ? 2.1743 : 2.1741}
.nodeset v(xdut.xmux.xlow.xlow.low)={fast ? 2.3760 : 2.3757}
.nodeset v(xdut.xmux.xlow.xlow.xhigh.xlow.low)=2.0733
.nodeset v(xdut.xmux.xlow.xlow.xhigh.xlow.high)={fast ? 2.0244 : 2.0243}
.nodeset v(xdut.xmux.xlow.xlow.xhigh.low)={fast ? 2.0244 : 2.0243}
.nodeset v(xdut.xmux.xlow.xlow.xhigh.xhigh.low)={fast ? 1.9754 : 1.9753}
.nodeset v(xdut.xmux.xlow.xlow.xhigh.xhigh.high)={fast ? 1.9265 : 1.9263}
.nodeset v(xdut.xmux.xlow.xlow.xhigh.high)={fast ? 1.9265 : 1.9263}
.nodeset v(xdut.xmux.xlow.xlow.high)={fast ? 2.0244 : 2.0243}
.nodeset v(xdut.xmux.xlow.low)={fast ? 2.0244 : 2.0243}
.nodeset v(xdut.xmux.xlow.xhigh.xlow.xlow.low)={fast ? 1.8769 : 1.8767}
.nodeset v(xdut.xmux.xlow.xhigh.xlow.xlow.high)={fast ? 1.8273 : 1.8270}
.nodeset v(xdut.xmux.xlow.xhigh.xlow.low)={fast ? 1.8273 : 1.8270}
.nodeset v(xdut.xmux.xlow.xhigh.xlow.xhigh.low)={fast ? 1.7776 : 1.7774}
.nodeset v(xdut.xmux.xlow.xhigh.xlow.xhigh.high)={fast ? 1.7271 : 1.7269}
.nodeset v(xdut.xmux.xlow.xhigh.xlow.high)={fast ? 1.7271 : 1.7269}
.nodeset v(xdut.xmux.xlow.xhigh.low)={fast ? 1.8273 : 1.8270}
.nodeset v(xdut.xmux.xlow.xhigh.xhigh.xlow.low)={fast ? 1.6765 : 1.6764}
.nodeset v(xdut.xmux.xlow.xhigh.xhigh.xlow.high)=1.6259
.nodeset v(xdut.xmux.xlow.xhigh.xhigh.low)=1.6259
.nodeset v(xdut.xmux.xlow.xhigh.xhigh.xhigh.low)=1.5754
.nodeset v(xdut.xmux.xlow.xhigh.xhigh.xhigh.high)={fast ? 1.5248 : 1.5249}
.nodeset v(xdut.xmux.xlow.xhigh.xhigh.high)={fast ? 1.5248 : 1.5249}
.nodeset v(xdut.xmux.xlow.xhigh.high)=1.6259
.nodeset v(xdut.xmux.xlow.high)=1.6259
.nodeset v(xdut.xmux.low)=1.6259
.nodeset v(xdut.xmux.xhigh.xlow.xlow.xlow.low)={fast ? 1.4742 : 1.4743}
.nodeset v(xdut.xmux.xhigh.xlow.xlow.xlow.high)={fast ? 1.4237 : 1.4238}
.nodeset v(xdut.xmux.xhigh.xlow.xlow.low)={fast ? 1.4237 : 1.4238}
.nodeset v(xdut.xmux.xhigh.xlow.xlow.xhigh.low)={fast ? 1.3733 : 1.3735}
.nodeset v(xdut.xmux.xhigh.xlow.xlow.xhigh.high)={fast ? 1.3229 : 1.3230}
.nodeset v(xdut.xmux.xhigh.xlow.xlow.high)={fast ? 1.3229 : 1.3230}
.nodeset v(xdut.xmux.xhigh.xlow.low)={fast ? 1.4237 : 1.4238}
.nodeset v(xdut.xmux.xhigh.xlow.xhigh.xlow.low)={fast ? 1.2725 : 1.2727}
.nodeset v(xdut.xmux.xhigh.xlow.xhigh.xlow.high)={fast ? 1.2222 : 1.2223}
.nodeset v(xdut.xmux.xhigh.xlow.xhigh.low)={fast ? 1.2222 : 1.2223}
.nodeset v(xdut.xmux.xhigh.xlow.xhigh.xhigh.low)={fast ? 1.1728 : 1.1730}
.nodeset v(xdut.xmux.xhigh.xlow.xhigh.xhigh.high)=1.1246
.nodeset v(xdut.xmux.xhigh.xlow.xhigh.high)=1.1246
.nodeset v(xdut.xmux.xhigh.xlow.high)={fast ? 1.2222 : 1.2223}
.nodeset v(xdut.xmux.xhigh.low)={fast ? 1.2222 : 1.2223}
.nodeset v(xdut.xmux.xhigh.xhigh.xlow.xlow.low)={fast ? 1.0763 : 1.0762}
.nodeset v(xdut.xmux.xhigh.xhigh.xlow.xlow.high)=1.0265
.nodeset v(xdut.xmux.xhigh.xhigh.xlow.low)=1.0265
.nodeset v(xdut.xmux.xhigh.xhigh.xlow.xhigh.low)=0.9754
.nodeset v(xdut.xmux.xhigh.xhigh.xlow.xhigh.high)={fast ? 0.9243 : 0.9245}
.nodeset v(xdut.xmux.xhigh.xhigh.xlow.high)={fast ? 0.9243 : 0.9245}
.nodeset v(xdut.xmux.xhigh.xhigh.low)=1.0265
.nodeset v(xdut.xmux.xhigh.xhigh.xhigh.xlow.low)={fast ? 0.8485 : 0.8488}
.nodeset v(xdut.xmux.xhigh.xhigh.xhigh.xlow.high)={fast ? 0.7479 : 0.7484}
.nodeset v(xdut.xmux.xhigh.xhigh.xhigh.low)={fast ? 0.7479 : 0.7484}
.nodeset v(xdut.xmux.xhigh.xhigh.xhigh.xhigh.low)={fast ? 0.6483 : 0.6487}
.nodeset v(xdut.xmux.xhigh.xhigh.xhigh.xhigh.high)={fast ? 0.5499 : 0.5501}
.nodeset v(xdut.xmux.xhigh.xhigh.xhigh.high)={fast ? 0.5499 : 0.5501}
.nodeset v(xdut.xmux.xhigh.xhigh.high)={fast ? 0.7479 : 0.7484}
.nodeset v(xdut.xmux.xhigh.high)={fast ? 0.7479 : 0.7484}
.nodeset v(xdut.xmux.high)={fast ? 0.7479 : 0.7484}
.nodeset v(col)=1.6259
.nodeset v(xcol.n1)=1.6259
.nodeset v(xcol.n2)=1.6259
.nodeset v(xcol.n3)=1.6259
.nodeset v(xcol.n4)=1.6259
.nodeset v(xcol.n5)=1.6259
.nodeset v(xcol.n6)=1.6259
.nodeset v(xcol.n7)=1.6259
.nodeset v(xcol.n8)=1.6259
.nodeset v(xcol.n9)=1.6259
.nodeset v(xcol.n10)=1.6259
.nodeset v(xcol.n11)=1.6259
.nodeset v(xcol.n12)=1.6259
.nodeset v(xcol.n13)=1.6259
.nodeset v(xcol.n14)=1.6259
.nodeset v(xcol.n15)=1.6259
.nodeset v(xcol.n16)=1.6259
.nodeset v(xcol.n17)=1.6259
.nodeset v(xcol.n18)=1.6259
.nodeset v(xcol.n19)=1.6259
.nodeset v(colfar)=1.6259
