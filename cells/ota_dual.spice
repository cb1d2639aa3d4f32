* balanced OTA, two matched outputs
.subckt ota_dual vdd vss inp inn outa outb ibias

* tail, 1:8 from the reference
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1
XMT tail ibias vss vss sg13_lv_nmos w=32u l=4u ng=8

* input pair
XM1 da inp tail vss sg13_lv_nmos w=4u l=40u ng=1     ; as in ota, so the current gains hold over corners
XM2 db inn tail vss sg13_lv_nmos w=4u l=40u ng=1

* PMOS mirrors, 3:2, one output device per copy
XMPA da da vdd vdd sg13_lv_pmos w=7.2u l=6u ng=3
XMPAA outa da vdd vdd sg13_lv_pmos w=4.8u l=6u ng=2
XMPAB outb da vdd vdd sg13_lv_pmos w=4.8u l=6u ng=2
XMPB db db vdd vdd sg13_lv_pmos w=7.2u l=6u ng=3
XMPBO dc db vdd vdd sg13_lv_pmos w=4.8u l=6u ng=2

* NMOS mirror
XMNC dc dc vss vss sg13_lv_nmos w=0.8u l=12u ng=1
XMNCA outa dc vss vss sg13_lv_nmos w=0.8u l=12u ng=1
XMNCB outb dc vss vss sg13_lv_nmos w=0.8u l=12u ng=1

.ends ota_dual
