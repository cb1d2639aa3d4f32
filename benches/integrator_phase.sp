* integrator excess phase at 50 kHz, each integrator open, driving its real next node
.include cells/opamp.spice
.include cells/ota.spice
.include cells/ota_dual.spice
.include cells/integrator.spice
.include benches/lib/bias_dac.inc

* DC feedback through 1 MH sets each operating point as in the filter; 1 F keeps the AC input clean

* int1: hp driven, the inverting input fed back from bp at DC only
vin1 hp1 vcm dc 0 ac 1
l1 ref1 bp1 1Meg
c1 ref1 vcm 1
xint1 vdd 0 hp1 ref1 bp1 bp1out ib_op1 ib_ota1 tail1 vcm_ref integrator

* bp node: gma, the gate of gmb and op-amp 2's inverting input
xgma vdd 0 vcm bp1 bp1 ib_gma ota
xgmb1 vdd 0 vcm bp1 sink1 ibl5 ota
xop2l vdd 0 vcm bp1 op2l ibl1 taill1 opamp
xoto2l vdd 0 op2l vcm_ref sink2 sink2 ibl3 ota_dual

* int2: bp driven, fed back from hp at DC only
vin2 drive2 vcm dc 0 ac 0
l2 bp2 hp2 1Meg
c2 bp2 drive2 1
xint2 vdd 0 vcm bp2 hp2 lp2 ib_op2 ib_ota2 tail2 vcm_ref integrator

* hp node: gmr, gmb's output, op-amp 1's input and the source impedance
xgmr vdd 0 vcm hp2 hp2 ib_gmr ota
xgmb2 vdd 0 vcm vcm hp2 ibl6 ota
xop1l vdd 0 hp2 vcm op1l ibl2 taill2 opamp
xoto1l vdd 0 op1l vcm_ref sink3 sink3 ibl4 ota_dual
rsrc hp2 vref 10Meg
csrc hp2 0 0.2p
vref vref 0 {0.6*vdd}

* the load replicas run from bench currents at their nominal values, so the IP's own bias outputs each feed one block
ibl1 vdd ibl1 0.25u
ibl2 vdd ibl2 0.25u
itl1 taill1 0 0.38u
itl2 taill2 0 0.38u
ibl3 vdd ibl3 0.375u
ibl4 vdd ibl4 0.375u
ibl5 vdd ibl5 0.7u
ibl6 vdd ibl6 0.7u

* bp and lp pins into next-stage OTAs, spare outputs into resistor-connected OTAs
.subckt sink node vdd vcm
xr vdd 0 vcm node node ib ota
ib vdd ib 0.375u
.ends sink
xk1 bp1out vdd vcm sink
xk2 lp2 vdd vcm sink
xk3 sink1 vdd vcm sink
xk4 sink2 vdd vcm sink
xk5 sink3 vdd vcm sink

* wiring of the drawn core, as its extraction gives it (summing nodes near 185 fF, op-amp outputs near 350 fF with the Miller plates)
cw_bp1 bp1 0 185f
cw_hp2 hp2 0 185f
cw_vo1 xint1.vo 0 350f
cw_vo2 xint2.vo 0 350f

* estimated wire loads on the inner nets of the drawn cells, as the schematic has none
cw_xint1_xop_d1 xint1.xop.d1 0 3f
cw_xint1_xop_n1 xint1.xop.n1 0 5f
cw_xint1_xgm_da xint1.xgm.da 0 4f
cw_xint1_xgm_db xint1.xgm.db 0 3f
cw_xint1_xgm_dc xint1.xgm.dc 0 4f
cw_xint1_xgm_tail xint1.xgm.tail 0 3f
cw_xgma_da xgma.da 0 3f
cw_xgma_db xgma.db 0 3f
cw_xgma_dc xgma.dc 0 3f
cw_xgma_tail xgma.tail 0 3f
cw_xint2_xop_d1 xint2.xop.d1 0 3f
cw_xint2_xop_n1 xint2.xop.n1 0 5f
cw_xint2_xgm_da xint2.xgm.da 0 4f
cw_xint2_xgm_db xint2.xgm.db 0 3f
cw_xint2_xgm_dc xint2.xgm.dc 0 4f
cw_xint2_xgm_tail xint2.xgm.tail 0 3f
cw_xgmr_da xgmr.da 0 3f
cw_xgmr_db xgmr.db 0 3f
cw_xgmr_dc xgmr.dc 0 3f
cw_xgmr_tail xgmr.tail 0 3f

.control
ac lin 1 50k 50k
let int1_deg = -(57.29578*ph(v(bp1)) + 90)
alter vin1 acmag=0
alter vin2 acmag=1
ac lin 1 50k 50k
let int2_deg = 90 - 57.29578*ph(v(hp2))
let int1_deg = ac1.int1_deg
let worst = abs(int1_deg)
if abs(int2_deg) > worst
  let worst = abs(int2_deg)
end
echo "int1_deg = $&int1_deg"
echo "int2_deg = $&int2_deg"
echo "excess_phase_deg = $&worst"
.endc
.end
