* biquad core: two integrators and the gmr, gma and gmb OTAs
.subckt core vdd vss vcm vcm_ref iin lp bp tail1 tail2 ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2

* hp summing node
xgmr vdd vss vcm iin iin ib_gmr ota
xgmb vdd vss vcm bp_node iin ib_gmb ota

* int1, non-inverting, hp to bp
xint1 vdd vss iin vcm bp_node bp ib_op1 ib_ota1 tail1 vcm_ref integrator

* bp summing node
xgma vdd vss vcm bp_node bp_node ib_gma ota

* int2, inverting, bp back to hp and out to lp
xint2 vdd vss vcm bp_node iin lp ib_op2 ib_ota2 tail2 vcm_ref integrator
.ends core
