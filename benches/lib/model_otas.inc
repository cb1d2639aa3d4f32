* model parameters: the OTAs alone, their transconductance, their large-signal curves and their coupling into vcm_ref

* gmr, gma and gmb: inverting input driven, output held at vcm
vtr ntr vc dc 0 ac 1
xtr vdd 0 vc ntr otr b_gmr ota
vhr otr vc 0
vta nta vc dc 0 ac 1
xta vdd 0 vc nta ota b_gma ota
vha ota vc 0
vtb ntb vc dc 0 ac 1
xtb vdd 0 vc ntb otb b_gmb ota
vhb otb vc 0

* dual OTAs of int1 and int2: input driven from vcm_ref at the level where the outputs balance (vbal1, vbal2),
* outa held at vcm, outb into the next stage, and the current that each pushes out of its inverting input into
* vcm_ref sensed
vd1 nd1 vr dc {vbal1} ac 1
xd1 vdd 0 nd1 ri1 d1a d1b bd1 ota_dual
vri1 ri1 vr 0
fbd1 0 bd1 vs_ota1 1
vhd1 d1a vc 0
vsd1 d1b d1l 0
xkd1 d1l vdd vc sink
vd2 nd2 vr dc {vbal2} ac 1
xd2 vdd 0 nd2 ri2 d2a d2b bd2 ota_dual
vri2 ri2 vr 0
fbd2 0 bd2 vs_ota2 1
vhd2 d2a vc 0
vsd2 d2b d2l 0
xkd2 d2l vdd vc sink
