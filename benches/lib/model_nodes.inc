* model parameters: summing nodes, int1 and int2 as the filter drives them, with the extracted wiring of each net (cw_*)

* hp node: gmr, gmb's output, int2's outa, op-amp 1's input with its OTA, the source and the wiring
vh hp vc dc 0 ac 1
xhr vdd 0 vc hp hp bhr ota
fbhr 0 bhr vs_gmr 1
xhb vdd 0 vc vc hp bhb ota
fbhb 0 bhb vs_gmb 1
vho2 hin2 vr dc {vbal2}
xho2 vdd 0 hin2 vr hp hbl bho2 ota_dual
fbho2 0 bho2 vs_ota2 1
xhk hbl vdd vc sink
xhop vdd 0 hp hfb hout bhop thop opamp
fbhop 0 bhop vs_op1 1
fthop thop 0 vs_tail1 1
lh hfb hout 1G
ch hfb vc 1
xhot vdd 0 hout vr hta htb bhot ota_dual
fbhot 0 bhot vs_ota1 1
xhka hta vdd vc sink
xhkb htb vdd vc sink
cwhout hout 0 {cw_vo1}
rsrc hp hsrc 10Meg
csrc hp 0 0.2p
esrc hsrc 0 vdd 0 0.6
cwhp hp 0 {cw_hp}

* bp node: gma, int1's outa, gmb's input, op-amp 2's input with its OTA and the wiring
vp bpn vc dc 0 ac 1
xpa vdd 0 vc bpn bpn bpa ota
fbpa 0 bpa vs_gma 1
vpo1 pin1 vr dc {vbal1}
xpo1 vdd 0 pin1 vr bpn pbl bpo1 ota_dual
fbpo1 0 bpo1 vs_ota1 1
xpk pbl vdd vc sink
xpb vdd 0 vc bpn pbo bpb ota
fbpb 0 bpb vs_gmb 1
vpbo pbo vc 0
xpop vdd 0 vc pfb pout bpop tpop opamp
fbpop 0 bpop vs_op2 1
ftpop tpop 0 vs_tail2 1
cp pfb bpn 1
lp pfb pout 1G
xpot vdd 0 pout vr pta ptb bpot ota_dual
fbpot 0 bpot vs_ota2 1
xpka pta vdd vc sink
xpkb ptb vdd vc sink
cwpout pout 0 {cw_vo2}
cwbp bpn 0 {cw_bp}

* int1 as the filter drives it: hp forced, bp carries gma, gmb's input, op-amp 2's input and the wiring
vi ihp vc dc 0 ac 1
xiop vdd 0 ihp ifb iout biop tiop opamp
fbiop 0 biop vs_op1 1
ftiop tiop 0 vs_tail1 1
li ifb ibp 1G
ci ifb vc 1
cwiout iout 0 {cw_vo1}
xio vdd 0 iout vr ibp ibo bio ota_dual
fbio 0 bio vs_ota1 1
xik ibo vdd vc sink
xia vdd 0 vc ibp ibp bia ota
fbia 0 bia vs_gma 1
xib vdd 0 vc ibp ibbo bib ota
fbib 0 bib vs_gmb 1
vibo ibbo vc 0
xiop2 vdd 0 vc ifb2 iout2 biop2 tiop2 opamp
fbiop2 0 biop2 vs_op2 1
ftiop2 tiop2 0 vs_tail2 1
ci2 ifb2 ibp 1
li2 ifb2 iout2 1G
xiot vdd 0 iout2 vr ita itb biot ota_dual
fbiot 0 biot vs_ota2 1
xika ita vdd vc sink
xikb itb vdd vc sink
cwiout2 iout2 0 {cw_vo2}
cwibp ibp 0 {cw_bp}

* int2 as the filter drives it: bp forced, hp carries gmr, gmb's output, op-amp 1's input, the source and the wiring
vj jbp vc dc 0 ac 1
xjop vdd 0 vc jfb jout bjop tjop opamp
fbjop 0 bjop vs_op2 1
ftjop tjop 0 vs_tail2 1
cj jfb jbp 1
lj jfb jout 1G
cwjout jout 0 {cw_vo2}
xjo vdd 0 jout vr jhp jlo bjo ota_dual
fbjo 0 bjo vs_ota2 1
xjk jlo vdd vc sink
xjr vdd 0 vc jhp jhp bjr ota
fbjr 0 bjr vs_gmr 1
xjb vdd 0 vc vc jhp bjb ota
fbjb 0 bjb vs_gmb 1
xjop1 vdd 0 jhp jfb1 jout1 bjop1 tjop1 opamp
fbjop1 0 bjop1 vs_op1 1
ftjop1 tjop1 0 vs_tail1 1
lj1 jfb1 jout1 1G
cj1 jfb1 vc 1
xjot vdd 0 jout1 vr jta jtb bjot ota_dual
fbjot 0 bjot vs_ota1 1
xjka jta vdd vc sink
xjkb jtb vdd vc sink
cwjout1 jout1 0 {cw_vo1}
rjsrc jhp jsrc 10Meg
cjsrc jhp 0 0.2p
ejsrc jsrc 0 vdd 0 0.6
cwjhp jhp 0 {cw_hp}
