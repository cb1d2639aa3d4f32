* model parameters: both op-amps as followers with their OTA loads, a 0.2 V step on the input for the slew rate,
* and vcm_ref's own admittance with the inverting inputs of both integrator OTAs on it
* The followers take the bias outputs first, without model_opamps.inc: its 1 GH and 1 F loops stall a transient.

vsl1 sin1 vc dc 0 pwl(0 0 2u 0 2.01u 0.2)
xsl1 vdd 0 sin1 sout1 sout1 b_op1 t_op1 opamp
xslo1 vdd 0 sout1 vr sl1a sl1b b_ota1 ota_dual
xslk1a sl1a vdd vc sink
xslk1b sl1b vdd vc sink
cwsl1 sout1 0 {cw_vo1}

vsl2 sin2 vc dc 0 pwl(0 0 2u 0 2.01u 0.2)
xsl2 vdd 0 sin2 sout2 sout2 b_op2 t_op2 opamp
xslo2 vdd 0 sout2 vr sl2a sl2b b_ota2 ota_dual
xslk2a sl2a vdd vc sink
xslk2b sl2b vdd vc sink
cwsl2 sout2 0 {cw_vo2}

iref 0 vcm_ref dc 0 ac 0
vrl1 rin1 vr dc {vbal1}
xrl1 vdd 0 rin1 vcm_ref rl1a rl1b brl1 ota_dual
fbrl1 0 brl1 vs_ota1 1
vrl1a rl1a vc 0
vrl1b rl1b vc 0
vrl2 rin2 vr dc {vbal2}
xrl2 vdd 0 rin2 vcm_ref rl2a rl2b brl2 ota_dual
fbrl2 0 brl2 vs_ota2 1
vrl2a rl2a vc 0
vrl2b rl2b vc 0
