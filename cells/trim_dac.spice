* trim DAC, two matched tail sinks, binary-weighted current steering
.subckt trim_dac vdd vss trim0 trim1 trim2 trim3 ref tail1 tail2

* reference and cascode bias
XMR mirror mirror vss vss sg13_lv_nmos w=16u l=20u ng=16 ; 16 units of 1u/20u, one LSB = ref/16 = 15.6 nA at gm/Id near 24
XMRC ref ref mirror vss sg13_lv_nmos w=16u l=20u ng=16   ; the same units, so the cascodes hold the sinks near the mirror's own Vds

* tail1 cascode
* The op-amp tail follows vcm = 0.6 vdd, and a bare 1u/20u sink there moved about 40% a volt with it.
XMC1 tail1 ref sum1 vss sg13_lv_nmos w=20u l=20u ng=10  ; 20 um for 26 units at code 7, a little denser than XMRC: 71 mV over saturation at slow and 1.08 V at every code

* tail1 base
XMB1 sum1 mirror vss vss sg13_lv_nmos w=19u l=20u ng=19 ; 19 units: the range spans 1.79 to 1 and the code-0 step is 5.3%; 20 um2 a unit holds code 7 to about 0.5% sigma

* tail1 trim groups
XMG10 g10 mirror vss vss sg13_lv_nmos w=1u l=20u ng=1
XMG11 g11 mirror vss vss sg13_lv_nmos w=2u l=20u ng=2
XMG12 g12 mirror vss vss sg13_lv_nmos w=4u l=20u ng=4
XMG13 g13 mirror vss vss sg13_lv_nmos w=8u l=20u ng=8

* tail1 steering
* A bit at vdd turns the NMOS on into the tail and the PMOS off; at 0 V the PMOS dumps the group into vdd.
* The off NMOS has its gate at 0 V and its source on the cascode's source, 0.12 V or more above; it leaks at most 60 pA
* into the tail at fast.
XSN10 g10 trim0 sum1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; the width follows the group current, and the drop stays under 0.2 mV
XSN11 g11 trim1 sum1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSN12 g12 trim2 sum1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XSN13 g13 trim3 sum1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XSP10 g10 trim0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1      ; off leakage lands in the tail, so 1u long: 55 pA at fast against 0.59 nA at 0.13u
XSP11 g11 trim1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XSP12 g12 trim2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XSP13 g13 trim3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1

* tail2 cascode
XMC2 tail2 ref sum2 vss sg13_lv_nmos w=20u l=20u ng=10

* tail2 base
XMB2 sum2 mirror vss vss sg13_lv_nmos w=19u l=20u ng=19

* tail2 trim groups
XMG20 g20 mirror vss vss sg13_lv_nmos w=1u l=20u ng=1
XMG21 g21 mirror vss vss sg13_lv_nmos w=2u l=20u ng=2
XMG22 g22 mirror vss vss sg13_lv_nmos w=4u l=20u ng=4
XMG23 g23 mirror vss vss sg13_lv_nmos w=8u l=20u ng=8

* tail2 steering
XSN20 g20 trim0 sum2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSN21 g21 trim1 sum2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XSN22 g22 trim2 sum2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XSN23 g23 trim3 sum2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XSP20 g20 trim0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XSP21 g21 trim1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XSP22 g22 trim2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XSP23 g23 trim3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1

* estimated wire loads
Cw1 ref vss 5f
Cw2 tail1 vss 5f
Cw3 tail2 vss 5f
Cw4 mirror vss 10f
Cw5 sum1 vss 5f
Cw6 sum2 vss 5f
Cw10 g10 vss 2f
Cw11 g11 vss 2f
Cw12 g12 vss 2f
Cw13 g13 vss 2f
Cw20 g20 vss 2f
Cw21 g21 vss 2f
Cw22 g22 vss 2f
Cw23 g23 vss 2f
.ends trim_dac
