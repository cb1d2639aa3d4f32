* model parameters: the IP's own bias, vcm buffer and trim DAC for every block under test

* supply and trim pins, code 7 unless a run alters them
vdd vdd 0 {vdd}
vtrim0 s0 0 {vdd}
vtrim1 s1 0 {vdd}
vtrim2 s2 0 {vdd}
vtrim3 s3 0 0
rt0 s0 trim0 1k
rt1 s1 trim1 1k
rt2 s2 trim2 1k
rt3 s3 trim3 1k

* bias, vcm buffer and trim DAC, each output sensed at its first block
xbias vdd 0 vcm_ref ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 ib_dac ib_buf bias
xbuf vdd 0 vcm_ref vcm vcm ib_buf vcm_buffer
xdac vdd 0 trim0 trim1 trim2 trim3 ib_dac tail1 tail2 trim_dac
vs_gmr ib_gmr b_gmr 0
vs_gma ib_gma b_gma 0
vs_gmb ib_gmb b_gmb 0
vs_ota1 ib_ota1 b_ota1 0
vs_ota2 ib_ota2 b_ota2 0
vs_op1 ib_op1 b_op1 0
vs_op2 ib_op2 b_op2 0
vs_tail1 t_op1 tail1 0
vs_tail2 t_op2 tail2 0

* Every further block takes an exact copy of its bias current, and every measurement reads vcm and vcm_ref
* through unity followers, so that no block loads another or moves the others' references.
evc vc 0 vcm 0 1
evr vr 0 vcm_ref 0 1

* next-stage OTA as a resistor to vcm, on a bench current
.subckt sink node vdd vcm
xr vdd 0 vcm node node ib ota
ib vdd ib 0.375u
.ends sink

