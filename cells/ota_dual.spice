* balanced OTA, two matched outputs
.subckt ota_dual vdd vss inp inn outa outb ibias

* tail, 1:8 from the reference
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1
XMT tail ibias vss vss sg13_lv_nmos w=32u l=4u ng=8

* input pair
* XM2 on vcm_ref is the stronger device, so the tail node sits higher and the tail stays in saturation at
* 1.08 V; the op-amp output settles some 80 mV above vcm_ref instead, which the loop absorbs. The even-order
* distortion of the unequal pair partly cancels that of the tail at the negative peaks.
XM1 da inp tail vss sg13_lv_nmos w=1u l=10u ng=1     ; W/L of the ota pair, so gm tracks it over corners; a small gate on the op-amp output
XM2 db inn tail vss sg13_lv_nmos w=6u l=40u ng=1     ; 1.5 times the W/L of XM1

* PMOS mirrors, 5:3, one output device per copy
XMPA da da vdd vdd sg13_lv_pmos w=15u l=5u ng=5      ; W/L 3 for a low Vsg: XM1 and outb keep their headroom on the lp peaks at 1.08 V
XMPAA outa da vdd vdd sg13_lv_pmos w=9u l=5u ng=3    ; 0.6, not 2/3: the unequal pair has 1.1 times the gm of an equal one
XMPAB outb da vdd vdd sg13_lv_pmos w=9u l=5u ng=3
XMPB db db vdd vdd sg13_lv_pmos w=15u l=5u ng=5
XMPBO dc db vdd vdd sg13_lv_pmos w=9u l=5u ng=3

* NMOS mirror
XMNC dc dc vss vss sg13_lv_nmos w=0.8u l=12u ng=1
XMNCA outa dc vss vss sg13_lv_nmos w=0.8u l=12u ng=1
XMNCB outb dc vss vss sg13_lv_nmos w=0.8u l=12u ng=1

.ends ota_dual
