* two-stage Miller op-amp, NMOS input
.subckt opamp vdd vss inp inn out ibias tail

* input pair, tail current from the trim DAC
XM1 d1 inn tail vss sg13_lv_nmos w=16u l=2u ng=4     ; deep weak inversion near 0.2 uA a side, gm = B*Cc
XM2 n1 inp tail vss sg13_lv_nmos w=16u l=2u ng=4

* active load
XM3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1        ; long, for matching and flicker
XM4 n1 d1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* second stage, 1:10 from a 0.25 uA reference
XM6 out n1 vdd vdd sg13_lv_pmos w=24u l=1u ng=4      ; weak inversion at 2.5 uA, gm near 75 uS: second pole near 20 Mrad/s on the OTA gate
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1
XM7 out ibias vss vss sg13_lv_nmos w=10u l=4u ng=10

* compensation
XCC1 cz out cap_cmim w=57.5u l=57.5u                 ; 4 x 5 pF, B = gm1/Cc; one MIM may not pass 5625 um2
XCC2 cz out cap_cmim w=57.5u l=57.5u
XCC3 cz out cap_cmim w=57.5u l=57.5u
XCC4 cz out cap_cmim w=57.5u l=57.5u
XRZ n1 cz vss rppd w=0.5u l=40u                      ; 21 kohm, above 1/gm6: the zero sits near the second pole and the integrator keeps under 1 degree of delay

.ends opamp
