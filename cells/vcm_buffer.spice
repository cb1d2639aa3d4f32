* vcm buffer: two-stage amplifier, wired as a unity-gain follower by the level above
.subckt vcm_buffer vdd vss inp inn out ibias

* bias, 1:4 tail and 1:8 output sink from a 0.25 uA reference
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
XMT tail ibias vss vss sg13_lv_nmos w=4u l=4u ng=4
XM7 out ibias vss vss sg13_lv_nmos w=8u l=4u ng=8

* input pair
XM1 d1 inn tail vss sg13_lv_nmos w=16u l=2u ng=4       ; weak inversion, gm near 15 uS, input noise near 45 nV/rtHz
XM2 n1 inp tail vss sg13_lv_nmos w=16u l=2u ng=4
XM3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1
XM4 n1 d1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* output stage
XM6 out n1 vdd vdd sg13_lv_pmos w=24u l=1u ng=4        ; gm near 50 uS at 2 uA, output near 1/(gm6 A) at 50 kHz

* compensation for up to about 5 pF of gate load on vcm
XCC cz out cap_cmim w=45u l=45u                        ; 3 pF, GBW near 0.8 MHz
XRZ n1 cz vss rppd w=0.5u l=40u                        ; 21 kohm near 1/gm6

* estimated wire loads
Cw1 d1 vss 3f
Cw2 n1 vss 3f
Cw3 out vss 10f
Cw4 tail vss 3f
.ends vcm_buffer
