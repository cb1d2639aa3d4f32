* balanced OTA, one output
.subckt ota vdd vss inp inn out ibias

* tail, 1:8 from the reference
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1
XMT tail ibias vss vss sg13_lv_nmos w=32u l=4u ng=8    ; weak inversion, saturates near 0.1 V, since the tail follows half the input swing; 128 um2 for the gma:gmb match

* input pair
XM1 da inp tail vss sg13_lv_nmos w=4u l=40u ng=1     ; strong inversion, gm near 10 uS; 160 um2 of gate puts the summing-node pole near 2 MHz, below the mirror poles
XM2 db inn tail vss sg13_lv_nmos w=4u l=40u ng=1

* PMOS mirrors, 3:2
XMPA da da vdd vdd sg13_lv_pmos w=7.2u l=6u ng=3     ; 6 um long for flicker, the 3:2 ratio keeps +-2 uA of swing
XMPAO out da vdd vdd sg13_lv_pmos w=4.8u l=6u ng=2
XMPB db db vdd vdd sg13_lv_pmos w=7.2u l=6u ng=3
XMPBO dc db vdd vdd sg13_lv_pmos w=4.8u l=6u ng=2

* NMOS mirror
XMNC dc dc vss vss sg13_lv_nmos w=0.8u l=12u ng=1    ; strong inversion at 1 uA, pole near 5 MHz
XMNCO out dc vss vss sg13_lv_nmos w=0.8u l=12u ng=1

.ends ota
