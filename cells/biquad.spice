* woodwind-biquad top: bias, vcm buffer, trim DAC and core
.subckt biquad vdd vss iin lp bp vcm trim0 trim1 trim2 trim3
xbias vdd vss vcm_ref ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 ib_dac ib_buf bias
xbuf vdd vss vcm_ref vcm vcm ib_buf vcm_buffer
xdac vdd vss trim0 trim1 trim2 trim3 ib_dac tail1 tail2 trim_dac
xcore vdd vss vcm vcm_ref iin lp bp tail1 tail2 ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 core
.ends biquad
