* resistor-connected OTA loops at hp, bp and the next-stage load on lp
.include cells/opamp.spice
.include cells/ota.spice
.include cells/ota_dual.spice

* supply, bias and tails from the IP's own cells
.include benches/lib/bias_dac.inc

* op-amps held linear by a slow bench servo on their reference inputs; op-amp 2 inverts, so its servo is wired the other way
.subckt servo out ref vcm
eservo ref 0 filt 0 1
rservo vcm filt 1G
cservo filt 0 1
gservo 0 filt out vcm 1e-9
.ends servo

* hp: gmr with its feedback broken, loaded by gmb, op-amp 1 and int2's outa, no source capacitance
xgmr vdd 0 vcm hpb hpa ib_gmr ota
vihp hpa hpb dc 0 ac 1
iihp 0 hpb dc 0 ac 0
xgmb vdd 0 vcm vcm hpa ib_gmb ota
xop1 vdd 0 hpa ref1 o1 ib_op1 tail1 opamp
xs1 o1 ref1 vcm servo
xo1 vdd 0 o1 vcm spare1 spare1 ib_ota1 ota_dual
xo2 vdd 0 vcm vcm hpa spare2 ib_ota2 ota_dual
rsrc hpa vref 10Meg
vref vref 0 {0.6*vdd}

* bp: gma with its feedback broken, loaded by int1's outa, gmb's input and op-amp 2
xgma vdd 0 vcm bpb bpa ib_gma ota
vibp bpa bpb dc 0 ac 0
iibp 0 bpb dc 0 ac 0
xo1b vdd 0 vcm vcm bpa spare3 ibd1 ota_dual
xgmb2 vdd 0 vcm bpa spare4 ibd2 ota
xop2 vdd 0 ref2 bpa o2 ib_op2 tail2 opamp
xs2 vcm ref2 o2 servo
xo2b vdd 0 o2 vcm spare5 spare5 ibd3 ota_dual

* lp: next-stage OTA with its feedback broken, loaded by int2's outb through the sense
xlp vdd 0 vcm lpb lpa ibd4 ota
vilp lpa lpb dc 0 ac 0
iilp 0 lpb dc 0 ac 0
xo2c vdd 0 vcm vcm spare6 lpd ibd5 ota_dual
vsense lpd lpa 0

* spare outputs held by resistor-connected OTAs, bench bias for the copies
.subckt sink node vdd
xr vdd 0 vcmx node node ib ota
ib vdd ib 0.375u
vcmx vcmx 0 {0.6*vdd}
.ends sink
xk1 spare1 vdd sink
xk2 spare2 vdd sink
xk3 spare3 vdd sink
xk4 spare4 vdd sink
xk5 spare5 vdd sink
xk6 spare6 vdd sink
ibd1 vdd ibd1 0.375u
ibd2 vdd ibd2 0.45u
ibd3 vdd ibd3 0.375u
ibd4 vdd ibd4 0.375u
ibd5 vdd ibd5 0.375u

* estimated wire loads on the inner nets of the drawn cells, as the schematic has none
cw_xgmr_da xgmr.da 0 3f
cw_xgmr_db xgmr.db 0 3f
cw_xgmr_dc xgmr.dc 0 3f
cw_xgmr_tail xgmr.tail 0 3f
cw_xgma_da xgma.da 0 3f
cw_xgma_db xgma.db 0 3f
cw_xgma_dc xgma.dc 0 3f
cw_xgma_tail xgma.tail 0 3f
cw_xlp_da xlp.da 0 3f
cw_xlp_db xlp.db 0 3f
cw_xlp_dc xlp.dc 0 3f
cw_xlp_tail xlp.tail 0 3f

.control
* hp
ac dec 40 1k 10G
let tv = -v(hpa)/v(hpb)
alter vihp acmag=0
alter iihp acmag=1
ac dec 40 1k 10G
let tv = ac1.tv
let ti = -i(vihp)/(i(vihp) + 1)
.include benches/lib/loopgain.inc
set pm_hp = "$&pm"
set fc_hp = "$&crossover"
alter iihp acmag=0

* bp
alter vibp acmag=1
ac dec 40 1k 10G
let tv = -v(bpa)/v(bpb)
alter vibp acmag=0
alter iibp acmag=1
ac dec 40 1k 10G
let tv = ac3.tv
let ti = -i(vibp)/(i(vibp) + 1)
.include benches/lib/loopgain.inc
set pm_bp = "$&pm"
set fc_bp = "$&crossover"
alter iibp acmag=0

* lp
alter vilp acmag=1
ac dec 40 1k 10G
let tv = -v(lpa)/v(lpb)
alter vilp acmag=0
alter iilp acmag=1
ac dec 40 1k 10G
let tv = ac5.tv
let ti = -i(vilp)/(i(vilp) + 1)
.include benches/lib/loopgain.inc
set pm_lp = "$&pm"
set fc_lp = "$&crossover"

let worst = $pm_hp
if $pm_bp < worst
  let worst = $pm_bp
end
if $pm_lp < worst
  let worst = $pm_lp
end
echo "pm_deg = $&worst"
echo "pm_hp_deg = $pm_hp"
echo "pm_bp_deg = $pm_bp"
echo "pm_lp_deg = $pm_lp"
echo "fc_hp = $fc_hp fc_bp = $fc_bp fc_lp = $fc_lp"

.endc
.end
