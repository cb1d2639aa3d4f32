* model parameters: both op-amps, each loaded by its OTA and the extracted wiring of its output (cw_vo1, cw_vo2)

* The DC feedback carries a level shift, so that each output rests where its OTA balances (vcm_ref + vbal), as in
* the filter, while the inputs stay at vcm.

* op-amp 1: signal on the non-inverting input as in int1, DC feedback through 1 GH, loaded by int1's OTA
va1 in1 vc dc 0 ac 1
xop1 vdd 0 in1 fb1 out1 b_op1 t_op1 opamp
e1 out1 lh1 vr vc 1
vh1 lh1 ls1 dc {vbal1}
l1 fb1 ls1 1G
c1 fb1 vc 1
xo1 vdd 0 out1 vr o1a o1b b_ota1 ota_dual
xk1a o1a vdd vc sink
xk1b o1b vdd vc sink
cw1 out1 0 {cw_vo1}

* op-amp 2: signal on the inverting input as in int2, coupled through 1 F beside the DC feedback
va2 in2 vc dc 0 ac 1
c2 fb2 in2 1
e2 out2 lh2 vr vc 1
vh2 lh2 ls2 dc {vbal2}
l2 fb2 ls2 1G
xop2 vdd 0 vc fb2 out2 b_op2 t_op2 opamp
xo2 vdd 0 out2 vr o2a o2b b_ota2 ota_dual
xk2a o2a vdd vc sink
xk2b o2b vdd vc sink
cw2 out2 0 {cw_vo2}

