* the IP's own bias, vcm buffer and trim DAC at code 7, trim pins through 1 kohm
vdd vdd 0 {vdd}
xbias vdd 0 vcm_ref ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 ib_dac ib_buf bias
xbuf vdd 0 vcm_ref vcm vcm ib_buf vcm_buffer
.include benches/lib/code7.inc
xdac vdd 0 trim0 trim1 trim2 trim3 ib_dac tail1 tail2 trim_dac
