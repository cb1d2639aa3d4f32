* constant-gm bias, vcm reference
.subckt bias vdd vss vcm ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 ib_dac ib_buf

* beta multiplier, 0.5 uA a branch
XM1 vbn vbn vss vss sg13_lv_nmos w=16u l=8u ng=2     ; weak inversion, gm/Id near 25 at 0.5 uA
XM2 drain vbn src vss sg13_lv_nmos w=128u l=8u ng=16 ; K = 8, 64 mV across R; the large pair keeps the reference sigma near 0.5%
XM2C vbp vcn drain vss sg13_lv_nmos w=8u l=4u ng=1   ; cascode: with its drain on vbp, XM2 moved the reference by 5% over 1.08 to 1.32 V
XR1 src vss vss rppd w=0.5u l=251u                   ; 130 kohm, centres ib_dac on 0.25 uA at tt
XM3 vbp vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=4     ; 0.125 uA a finger, gm/Id near 6 for matching
XM4 vbn vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=4

* cascode bias
* vbp sits only 0.41 V up at slow and 1.08 V, which leaves XM2 and XM2C about 0.15 V over saturation to share.
XMK1 vcn vbp vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1  ; 0.125 uA
XMK2 vcn vcn vss vss sg13_lv_nmos w=0.15u l=13u ng=1 ; narrow diode, its Vgs falls less than XM2C's from slow to fast: 66 and 78 mV of the share at slow, 1.08 V, and 45 and 32 mV at fast

* start-up
XMS1 sense vbn vss vss sg13_lv_nmos w=8u l=8u ng=1   ; sinks 0.25 uA once the loop runs, four times the pull-up
XMS2 sense vss vdd vdd sg13_lv_pmos w=0.15u l=120u ng=1 ; always-on pull-up, 47 nA at tt (31 slow, 58 fast)
XCX sense vdd cap_cmim w=10u l=10u                   ; 0.15 pF; lifts sense with a fast supply ramp, the pull-up alone is too slow
XMS3 vbp sense stack vss sg13_lv_nmos w=0.5u l=4u ng=1 ; stacked pair: off leak 1.4 nA at fast 85 C, 0.2% of the reference
XMS4 stack sense vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* Vgs over R current for the OTA tails and the DAC reference
XMC1 follow vgs vss vss sg13_lv_nmos w=2u l=4u ng=1  ; Vgs 0.20 V at tt, 0.25 V slow, 0.14 V fast
XMC2 vbp_vgs follow vgs vss sg13_lv_nmos w=4u l=2u ng=1 ; follower in weak inversion, keeps 0.19 V of Vds at slow
XMC3 follow vbp vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
XMC4 vbp_vgs vbp_vgs vdd vdd sg13_lv_pmos w=2u l=20u ng=2 ; W/L 1/10: lower Vsg leaves the follower headroom at 1.08 V
XCC follow vss cap_cmim w=14u l=14u                  ; 0.3 pF, dominant pole of the follower loop
XRC1 vgs r1 vss rppd w=0.5u l=226u                   ; 7 x 115 kohm, 0.25 uA at tt
XRC2 r1 r2 vss rppd w=0.5u l=226u
XRC3 r2 r3 vss rppd w=0.5u l=226u
XRC4 r3 r4 vss rppd w=0.5u l=226u
XRC5 r4 r5 vss rppd w=0.5u l=226u
XRC6 r5 r6 vss rppd w=0.5u l=226u
XRC7 r6 vss vss rppd w=0.5u l=226u

* OTA tail outputs
* PTAT/R alone drops 21% at the slow corner; the Vgs/R third holds it at 0.338 uA.
* Place ib_gma and ib_gmb common-centroid: their ratio sets Q.
XMO1 ib_gmr vbp vdd vdd sg13_lv_pmos w=1u l=20u ng=2 ; 0.25 uA PTAT/R, 20 um2 for 0.6% sigma
XMO2 ib_gma vbp vdd vdd sg13_lv_pmos w=1u l=20u ng=2
XMO3 ib_gmb vbp vdd vdd sg13_lv_pmos w=1.95u l=20u ng=2 ; 1.46 times the gma tail in all; gm grows as the root in strong inversion, so Q centres on 1 at tt, extracted
XMO4 ib_ota1 vbp vdd vdd sg13_lv_pmos w=1.21u l=20u ng=2 ; 1.15 times the gmr tail: faster mirrors keep int1's excess phase under 5 deg at ff, 85 C, 1.08 V
XMO5 ib_ota2 vbp vdd vdd sg13_lv_pmos w=1.76u l=20u ng=2 ; 1.43 times the gmr tail in all: int2 carries the 1 uA peak to lp
XMC5 ib_gmr vbp_vgs vdd vdd sg13_lv_pmos w=1u l=20u ng=1 ; 0.125 uA Vgs/R
XMC6 ib_gma vbp_vgs vdd vdd sg13_lv_pmos w=1u l=20u ng=1
XMC7 ib_gmb vbp_vgs vdd vdd sg13_lv_pmos w=1u l=20u ng=1
XMC8 ib_ota1 vbp_vgs vdd vdd sg13_lv_pmos w=1u l=20u ng=1
XMC9 ib_ota2 vbp_vgs vdd vdd sg13_lv_pmos w=1u l=20u ng=1

* op-amp and buffer outputs, PTAT/R only
XMO6 ib_op1 vbp vdd vdd sg13_lv_pmos w=1u l=20u ng=2 ; 0.25 uA
XMO7 ib_op2 vbp vdd vdd sg13_lv_pmos w=1u l=20u ng=2
XMO9 ib_buf vbp vdd vdd sg13_lv_pmos w=1u l=20u ng=2 ; vcm buffer

* trim DAC reference, 0.25 uA at tt, centres the code range between the fast and slow corners
* B = gm1/Cc follows Itail/UT. The beta multiplier's current rises 23 to 24% from 27 to 85 C, against 19%
* for UT, so about 8% of Vgs/R is mixed in to hold f0 at the trimmed code over temperature.
XMO8 ib_dac vbp vdd vdd sg13_lv_pmos w=0.92u l=20u ng=2 ; 0.92 of the PTAT/R unit
XMC10 ib_dac vbp_vgs vdd vdd sg13_lv_pmos w=0.15u l=24u ng=1 ; 20 nA Vgs/R at tt; the narrow device carries more than its width's share, so it is longer

* vcm divider
XRT1 vdd t1 vss rppd w=0.5u l=230u                   ; 20 equal 117 kohm segments, 12 over 20 is 0.6: the OTA tails keep their room at slow; 0.51 uA at tt
XRT2 t1 t2 vss rppd w=0.5u l=230u
XRT3 t2 t3 vss rppd w=0.5u l=230u
XRT4 t3 t4 vss rppd w=0.5u l=230u
XRT5 t4 t5 vss rppd w=0.5u l=230u
XRT6 t5 t6 vss rppd w=0.5u l=230u
XRT7 t6 t7 vss rppd w=0.5u l=230u
XRT8 t7 tap vss rppd w=0.5u l=230u
XRB1 tap b1 vss rppd w=0.5u l=230u
XRB2 b1 b2 vss rppd w=0.5u l=230u
XRB3 b2 b3 vss rppd w=0.5u l=230u
XRB4 b3 b4 vss rppd w=0.5u l=230u
XRB5 b4 b5 vss rppd w=0.5u l=230u
XRB6 b5 b6 vss rppd w=0.5u l=230u
XRB7 b6 b7 vss rppd w=0.5u l=230u
XRB8 b7 b8 vss rppd w=0.5u l=230u
XRB9 b8 b9 vss rppd w=0.5u l=230u
XRB10 b9 b10 vss rppd w=0.5u l=230u
XRB11 b10 b11 vss rppd w=0.5u l=230u
XRB12 b11 vss vss rppd w=0.5u l=230u

* vcm filter
XRF1 tap f1 vss rppd w=0.5u l=2300u                  ; 2.4 Mohm: corner near 3 kHz with the filter cap, and the OTA gate leakage on vcm_ref drops under 5 mV at fast
XRF2 f1 vcm vss rppd w=0.5u l=2300u
* Split the filter cap 0.6 to vdd and 0.4 to vss, as the divider: vcm then follows a supply ramp
* with no current through the filter. Only gates load it: the buffer and the two integrator OTAs.
XCT1 vcm vdd cap_cmim w=67u l=67u                    ; 2 x 6.7 pF
XCT2 vcm vdd cap_cmim w=67u l=67u
XCB vcm vss cap_cmim w=77u l=77u                     ; 8.9 pF

* filter bypass timer
* The start-up sense turns off during the supply ramp, before vcm has settled, so a PTAT
* timer holds the bypass on instead; it charges from zero at every power-up, whatever the ramp.
XMT1 timer vbp vdd vdd sg13_lv_pmos w=0.15u l=48u ng=1 ; 17 nA PTAT charge current
XCY timer vss cap_cmim w=44u l=44u                   ; 2.9 pF: bypass opens 82 us after power-up at tt, 54 us fast, 117 us slow
XMI1 bypass timer vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ; long, limits the crossbar current while the timer slews
XMI2 bypass timer vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XMI3 bypass_n bypass vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
XMI4 bypass_n bypass vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XMSN tap bypass vcm vss sg13_lv_nmos w=8u l=1u ng=2  ; transmission gate, small beside the 0.56 Mohm divider source
XMSP tap bypass_n vcm vdd sg13_lv_pmos w=8u l=1u ng=2

* estimated wire loads
Cw1 vbn vss 5f
Cw2 vbp vss 10f
Cw3 src vss 3f
Cw14 drain vss 3f
Cw15 vcn vss 2f
Cw4 sense vss 2f
Cw5 stack vss 1f
Cw6 follow vss 2f
Cw7 vgs vss 3f
Cw8 vbp_vgs vss 5f
Cw9 timer vss 2f
Cw10 bypass vss 2f
Cw11 bypass_n vss 2f
Cw12 tap vss 5f
Cw13 vcm vss 10f
.ends bias
