Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix that went in. The first group comes from the first cut, the second from the repairs of its review and the drawn core.

OTA input pair in triode at the slow corner
-------------------------------------------
With 0.5 um wide PMOS mirrors the OTA's diode needed 0.73 V of Vsg at ss, 1.08 V and 0 C, which left the input pair 0.13 V of Vds against 0.19 V of saturation voltage, and the OTA lost half its gm. The mirrors were widened to 1 um at 2 um length, and vcm was set to 0.55 vdd, which keeps the pair and the tail both saturated at slow. The present OTA keeps at least 105 mV above saturation on every device there.

Resistor-connected OTA near oscillation on the light node
---------------------------------------------------------
The first OTA (2/6 um pair, 1/2 um mirrors) had 24 degrees of loop margin as the next-stage load on lp, where only drains and its own gate load the node. The loop crosses over at gm/C_node, and the mirror poles sat close to that crossover. The pair was made 6/20 um, whose gate lowers the crossover to about 5 MHz, and the mirrors were kept small, which gave 49 degrees. The present 12/40 um pair lowers it to about 0.9 MHz, and the worst loop has 52.7 degrees.

RHP zero of the Miller op-amp
-----------------------------
With a 10 kohm nulling resistor the right-half-plane zero at gm6/Cc sat near 1.6 Mrad/s and gave each integrator about 450 ns of effective delay, ten times the budget. The nulling resistor was raised to 31 kohm, just above 1/gm6, and the effective delay at f0 is now about 30 ns at tt.

Signal coupled into a high-impedance vcm
----------------------------------------
Every OTA pair has one gate on vcm and its tail follows the signal, so the gate capacitance feeds signal current into vcm. With vcm taken from a 250 kohm divider with 5 pF, f0 fell by 5% and Q rose by 8%, and even 80 kohm moved Q by 4%. vcm is now driven by `vcm_buffer`, a two-stage follower with about 1.3 kohm of output impedance at 50 kHz, and the filtered divider in `bias` only feeds its input.

Q above its window before centring
----------------------------------
With equal gma and gmb tails Q came out at 1.12 at tt, because each integrator's excess phase raises Q. The gmb tail was set 1.2 times the gma tail in `bias`, which put Q at 1.02 at tt. The quieter OTAs of the second noise attempt slowed the mirrors and loaded the op-amps with 3.4 pF of gate, Q rose to 1.23, and the ratio is now 1.87, which gives 1.01 at tt.

Trim range at the corners
-------------------------
With a base of 18 units the fast corner needed fewer units than the base. The base was lowered to 17 units, and to 16 when int2's output tail was raised, so code 0 reaches 49.0 kHz at fast and code 15 reaches 50.3 kHz at slow. Both corners sit at the ends of the code range, which leaves no margin for mismatch there.

Bench servo with the wrong sign
-------------------------------
The `ota_loop` bench holds each open op-amp linear with a slow servo on its reference input. Op-amp 2 reads bp on its inverting input, so the same servo wiring closed a positive loop and railed it, and every node in the bench sat 0.26 V below vcm. Its servo is now wired the other way.

Bench replica that closed the filter loop
-----------------------------------------
The first `ota_loop` bench loaded hp and bp with the integrators as they are wired in the core, which closed the biquad loop inside the bench and measured the 50 kHz filter loop instead of the OTA loops. Each node is now loaded by copies whose outputs go to spare nodes.

Dynamic range far below its row
-------------------------------
The first cut reaches 46.8 dB at tt against 54 dB. One `ota` alone gives 1.8 nA rms of output noise from 1 Hz to 200 kHz, mostly flicker from its 2 um2 PMOS mirrors, and gmr and gmb reach lp with unit gain below f0. Larger mirrors cut the noise (3/6 um PMOS and 0.5/12 um NMOS mirrors give 0.8 nA for one OTA) but drop the worst resistor-connected loop to 32 degrees. The second attempt kept the resistor-connected loops stable by making the OTA pair gates four times larger (12/40 um), which moves the loop crossover from about 5 MHz to 0.9 MHz, and then lengthened the PMOS mirrors to 6 um at a 3:2 ratio. One OTA now gives 0.61 nA, the worst loop keeps 52.7 degrees, and the dynamic range is 53.8 dB at tt, 54.8 dB at slow and 52.4 dB at fast. Source degeneration by a triode device between two tail sinks was tried first and failed, because the degenerated pair bootstraps its own gate capacitance and the crossover rose instead of falling. The fast corner still misses, and stays in `signoff/pending`.

Per-device noise listing of the kit's OSDI devices
--------------------------------------------------
ngspice's integrated per-device noise for the PSP devices does not add up to the total in a large circuit (6.9 nA in quadrature against a 3.2 nA total, whose spectrum integrates to 3.2 nA). The first cut therefore printed its op-amp, OTA and vcm shares only as relative weights, scaled to the total.

THD above 1% with mismatch
--------------------------
`make thd-offsets` runs the THD bench over 30 mismatch samples at slow and at fast with 1.08 V. Eight of the 60 runs exceed 1%, the worst 1.43% at slow. The OTA and op-amp offsets leave up to 0.2 uA of DC on lp (sigma near 90 nA at slow, on top of a systematic +44 nA), and int2's output OTA, whose tail is 2.7 uA at slow, then carries the 1 uA peak off centre. The CI row judges the nominal circuit and passes. The tail of int2's output OTA was raised to 1.2 times the others, which lowers its share of distortion, and the worst of the 60 runs is now 0.92%.

Stopband feed-through by way of vcm
-----------------------------------
With the larger OTA pairs the lp response stopped falling near -25 dB at 300 kHz and rose to -20 dB at 1 MHz. Above f0 the whole input current flows in gmr, whose tail then swings by tens of millivolts and couples into vcm through the gate of its vcm-side device. The vcm buffer's output impedance rises above a few hundred kHz, and int2's output OTA turned the vcm ripple into lp current. The two integrator OTAs now take their reference from `vcm_ref`, the filtered divider ahead of the buffer, which none of the other OTAs' tails reach. The attenuation at 1 MHz went from 20.4 to 43.2 dB at tt on the schematic with no other change, and the rest of the repairs leave 40 dB or more from ten times f0 up to 10 MHz.

Repairs of the first cut and the drawn core
===========================================

Excess phase from the OTA gates
-------------------------------
The 12/40 um pairs put about 3.4 pF of gate on each summing node and on each op-amp output. The `integrator_phase` bench read 8.6 degrees for int1 and 5.3 for int2 at tt, and Q was centred only by a gmb tail 1.87 times gma's. Smaller gates raise the resistor-connected loop's crossover toward the mirror poles, so the two could not be traded freely. These sizes were tried at tt on the schematic (vcm at 0.55 vdd, the first-cut op-amp and the split vcm already in), with the phase of int1 and int2, the worst OTA loop and the noise below and above 1 kHz:

.. list-table::
   :header-rows: 1

   * - OTA pair, PMOS mirror length
     - int1, int2 (deg)
     - worst OTA loop (deg)
     - noise low, high (nA)
   * - 12/40, 6 um (first cut)
     - 8.6, 5.3
     - 52.9
     - 0.63, 1.19
   * - 12/20, 4 um
     - 3.9, 2.8
     - 48.5
     - 0.85, 1.36
   * - 4/20, 6 um
     - 2.4, 1.9
     - 23.1
     - 0.60, 1.07
   * - 4/30, 6 um
     - 3.9, 2.7
     - 37.8
     - 0.57, 1.03
   * - 4/40, 6 um
     - 5.9, 3.6
     - 46.7
     - 0.55, 1.02

A long, narrow pair gives a small gate for its gm, and a low gm, so the op-amp noise referred through gmr falls too. The 4/40 um pair keeps the loop margin, and the op-amp's second stage was doubled to 2.5 uA with its nulling resistor at 21 kohm, which took the op-amp's own delay from about 120 ns to near zero. Together they give 3.9 and 1.9 degrees at tt and at most 4.4 at fast (schematic cells with the wiring that the drawn core extracts to).

THD at the slow corner after the pair change
--------------------------------------------
The 4/40 um pair needs about 0.49 V of Vgs at ss, 1.08 V and 0 C. With vcm at 0.55 vdd the OTA tail node sat near 0.11 V, and int2's output OTA, whose input swings 160 mV, pushed its tail device out of saturation on every negative peak: THD was 1.8% at slow. A larger load on lp changed nothing, which ruled out the output devices. vcm was raised to 0.6 vdd, the tail devices were made four times wider for the same current (4/4 and 32/4 um), and int2's output tail was raised to 1.43 times the others. THD at slow is now 0.71%.

Gate leakage through the vcm filter
-----------------------------------
Once the integrator OTAs read `vcm_ref`, their gate leakage (about 3 nA at 85 C) flowed through the 12 Mohm vcm filter. vcm_ref settled 35 mV below the divider tap with a 260 us time constant, and the core current took 140 us to settle within 1% at fast, against 50 us. The filter resistor is now 2.4 Mohm, which leaves under 5 mV of drop and settles in 15 to 20 us. The dynamic range changed by less than 0.1 dB.

Q spread with short tail mirrors
--------------------------------
The first wider tails were 2/2 and 16/2 um. Across 12 mismatch samples at tt Q spread from 1.04 to 1.15, four samples outside the window. At 4/4 and 32/4 um the same samples spread from 1.04 to 1.10.

One MIM device per Miller capacitor
-----------------------------------
The kit's DRC allows at most 5,625 um2 in one cap_cmim (MIM.g), and each 20 pF Miller capacitor was one 115 x 115 um device. It is now four 57.5 um units in parallel under one plate pair.

Signal coupled by the core's wiring
-----------------------------------
The first drawing of the core passed DRC and LVS, but its stopband was 30 dB on the extracted netlist against 40 dB on the schematic. The routing ran iin beside lp (47 fF), iin beside vcm_ref (68 fF), bp_node beside vcm (72 fF) and bp beside bp_node (39 fF), and inside `ota_dual` the outa track ran next to the mirror gates that also drive outb. The summing nodes now run in their own gutter between vss shields, every signal track in a channel has a rail beside it, and the tracks inside the cells were reordered. Each of those pairs is now below 3 fF, the wiring on each summing node fell from about 350 to 185 fF, and the extracted stopband is 40.5 dB at tt.

Bench faults met on the way
---------------------------
- The `integrator_phase` bench first held each open integrator at its operating point with a high-gain servo; the operating point did not converge and ngspice fell back to a transient operating point, which left the servo state wherever it was. The bench now closes each integrator at DC only, through 1 MH with 1 F to its AC input.
- In the same bench, the load replicas shared the DAC tail and bias outputs with the integrator under test, which halved its B. Replicas now run from bench currents.
- A wire-load capacitor written on an op-amp's `tail`, which is a port, made a new floating node and broke the operating point. Wire loads go only on inner nets.
- `ota_loop` replicas with one input on vcm and the other on vcm_ref carried the buffer offset as output current into the test node; replica inputs are now tied together.
- The loop-gain measure unwrapped the phase from 10 Hz, where the op-amp loop starts near 180 degrees, and read 445 degrees of margin. The margin is now the phase of -loop at the crossover.

Per-device noise shares on an extracted core
--------------------------------------------
The extracted core is flat and its devices are renumbered, so the op-amp and OTA shares that `biquad_noise` used to print cannot be grouped any more. The bench now prints the noise below and above 1 kHz instead.

THD at 85 C with 1.08 V (the fast_low crossing)
-----------------------------------------------
`make crossings` found THD at 1.12% with ff devices at 85 C and 1.08 V, and `make thd-offsets` put 168 of 200 mismatch samples there above 1% (the worst 2.0%). At the slow corner all 200 samples stay between 0.69 and 0.87%. The lp node swings 175 mV into the next-stage OTA at this corner, and int2's output PMOS devices come within tens of millivolts of saturation on the positive peaks while the OTA tail sits at the edge of its own saturation. These were tried, each at the nominal die:

.. list-table::
   :header-rows: 1

   * - Change
     - THD fast_low
     - THD slow
     - other cost
   * - none
     - 1.12%
     - 0.73%
     -
   * - ota_dual PMOS mirrors 1.5 times wider
     - 0.78%
     - not run
     - excess phase 4.6 deg and dynamic range 54.02 dB at fast
   * - ota_dual PMOS mirrors twice as wide
     - 0.72%
     - 0.63%
     - excess phase 4.7 deg and dynamic range 53.93 dB at fast, a miss
   * - int2's output tail at 1.2 times, not 1.43
     - 0.80%
     - 0.94%
     - the slow corner loses its margin over mismatch
   * - vcm at 0.65 vdd
     - 3.4%
     - 1.8%
     -

None of them keeps the rows of the sign-off corners and mends the crossing, so the design stays as it is and the case is listed in `signoff/pending`. A cascoded or class-AB output for int2, or a next stage that holds lp closer to vcm, is the way to it.

The model
=========

The model's first f0 ran high, from an ideal vcm_ref
----------------------------------------------------
The first model took both integrator OTAs' reference as ideal and read f0 at 51.92 kHz at tt, 1.25% above the extracted core (51.27 kHz), although each integrator on its own agreed with its transistor bench within 0.33% in gain and 0.06 degrees in phase. In one-off runs at tt, the schematic biquad with the same wiring read 51.49 kHz, and 52.08 kHz with vcm and vcm_ref both held by 1 F, so the missing 1.1% was vcm_ref. Each integrator OTA's input pair pushes about 0.48 pF times its input swing into vcm_ref through its tail, and vcm_ref's filter has about 23 pF at 50 kHz, so vcm_ref carries about 2% of the op-amp outputs. The model now carries vcm_ref as a node with both couplings, measured at f0, and reads 51.38 kHz, 0.22% above the extracted core. vcm alone moved f0 by 0.08% and stays ideal in the model.

A negative tau_b
----------------
A model op-amp of the form B/(s(1 + s tau_b)) cannot be stepped in time with the fitted tau_b of -70 ns, which is a pole in the right half-plane. The nulling resistor of 21 kohm puts the op-amp's zero (about 110 ns) below its second pole (about 43 ns), so the op-amp leads by 1.3 degrees at f0. The model's op-amp is B(1 + s tau_z)/((s + B/A0)(1 + s tau_p)), fitted over f0/2 to 4 f0, and tau_b = tau_p - tau_z is reported.

Icarus matched every string case to its first item
--------------------------------------------------
The parameter loader first used `case` on strings, and Icarus 13 took the first item for every name, so every parameter landed in dt. The loader and the blocks' `set` tasks now compare strings with `if` and `==`, and the testbench fails on any parameter that is missing or not positive after loading.

The OTA curve sweeps stopped in three mismatch samples
------------------------------------------------------
The model's first parameter deck swept each OTA's input from -0.6 to 0.6 V in the same netlist as the summing-node and integrator circuits. In 3 of 30 mismatch samples at tt (make model-budget) the first point of a sweep did not converge, at an op-amp of the integrator circuit that the sweep does not touch, and ngspice wrote the abort to stderr only. The sweeps now run in a deck of the OTAs alone, and the shared ngspice runner fails on an error line in stderr as well as in stdout. With that in, two other samples stopped at the first step of the slew transient, at a bias output whose first load was an op-amp with the 1 GH and 1 F DC feedback of the gain runs. The slew followers now take the bias outputs themselves, in a deck without those loops, and all 30 samples run.

The model's summing nodes ran past the rails
--------------------------------------------
The model's amplitude sweep at the slow corner read 66.5% at 2.5 uA, above its own 12.8% at 2 uA and 18.8% at 3 uA. A trace of the model's nodes at that point showed hp running to -5.7 V and +6.6 V, far outside the 0 to 1.08 V supply. Once the OTAs that hold hp saturate, the model's node integrated freely, because neither the summing nodes nor the op-amp outputs had a limit, and the overdriven op-amps then wound up. The summing nodes and the op-amp outputs are now held between the rails, from the vdd, vcm and vcm_ref of the same run. With that, the model reads 27.0% at 2.5 uA against 25.3% for the transistors (one-off ngspice run of the `model_thd` transistor deck at slow, 5 kHz, 2.5 uA, on the drawn core before the supply-range repairs). The transistors themselves read 13.3%, 25.3% and 21.2% at 2, 2.5 and 3 uA, so the sweep is not monotonic there on either. The 2.5 uA point is now one of the transistor points of `make model-sweeps`.

The model fitted the unequal pair at zero input
-----------------------------------------------
After the integrator OTAs got their unequal input pair, model_agreement failed at every corner in the fresh-clone CI run (6.2% at fast, 8.7% at tt, 12.1% at slow), and the model's int1 gain read 9.5% below the transistors' at tt. The model bench fitted each dual OTA with its input at vcm_ref, where the unequal pair is 110 mV from balance and its outa carries -0.73 uA of standing current, with 10% less gm than at its balance. In the filter the op-amp output rests where the OTA balances. The bench now finds that input from the OTA's own DC curve, fits the OTA there, rests each op-amp output there through a level shift in its DC feedback, and centres the OTA's large-signal curve on it. The f0 error fell to 0.32% at tt, 0.34% at slow and 0.20% at fast (signoff sim of the model bench, extracted core, schematic bias, buffer and DAC).

The supply range
================

The reference followed the supply through one drain
----------------------------------------------------
At a fixed code the op-amp tails rose 9.2% from 1.08 to 1.32 V at tt, and f0 with them. Holding the drains of the beta multiplier one at a time showed that XM2, whose drain sat on vbp and so moved one to one with vdd, made almost all of the reference's 5.4%; the PMOS mirrors added about 0.15%. A cascode (XM2C) now holds XM2's drain. Its gate comes from a narrow diode (XMK2, 0.15/13 um), because a wide or strong-inversion diode left XM2C with no room above saturation at fast and 1.08 V while slow was fine. The reference now moves 0.18 to 0.24% over the supply range.

Bare DAC sinks on the op-amp tail node
--------------------------------------
The op-amp tail node follows vcm = 0.6 vdd, and the 1/20 um DAC sinks on it moved about 40% a volt with it. They also ran 12% above their nominal ratio, because their drains sat near 0.53 V against the reference diode's 0.19 V. Each tail now has a cascode biased by a diode stacked on the mirror, so the sinks sit at the mirror's own Vds and the ratio is exact. The LSB then had to be re-centred: the reference is 16 units and the base 19. `tail_current` reads at most 0.31% of drift at any corner (sign-off run, schematic DAC and bias, extracted core).

The tail bench's own settling check at slow
-------------------------------------------
The first `tail_current` bench read the current too early at slow, where the vcm filter's bypass timer reaches vdd only near 400 us and nudges vbp by about 30 uV as its charging device enters triode. The transient is now 600 us long and the current is taken over its last 60 us.

THD at 1.08 V, second attempt
-----------------------------
The output OTAs' PMOS mirrors are now 5:3 at W/L 3 (15/5 and 9/5 um), for a lower Vsg that leaves the input device and outb their headroom on the lp peaks at 1.08 V. The input pair is now unequal: the op-amp-side device is 1/10 um, the W/L of the `ota` pair with a small gate on the op-amp output, and the vcm_ref side 6/40 um, 1.5 times its W/L. The stronger device on vcm_ref lifts the tail node, so the tail stays saturated at 1.08 V, and the op-amp output settles about 80 mV above vcm_ref instead, which the filter loop absorbs; the even-order distortion of the unequal pair also partly cancels that of the tail at the negative peaks. The output ratio is 0.6 rather than 2/3, because the unequal pair has about 1.1 times the gm of an equal one. int1's output tail is now 1.15 times the gmr tail, whose faster mirrors keep int1's excess phase under 5 degrees at fast with 1.08 V, and the gmb tail ratio fell from 1.8 to 1.46 to re-centre Q. THD is at most 0.54% over every corner and supply end, and the excess phase at fast with 1.08 V fell from 5.6 to 4.8 degrees (signoff sim of biquad_thd and integrator_phase at every corner and supply end, extracted core for THD, schematic cells for the phase). The 200-sample run at fast with 1.08 V has not been rerun with these sizes.

Supply rejection, first attempt
-------------------------------
The `psr` bench reads 3.2 to 3.3 uA/V at tt, worst near 200 kHz, against 0.32 uA/V. Both paths of the review are there: vcm_ref follows 0.6 vdd through its split filter capacitors, and each op-amp output follows vdd through its PMOS second stage, whose Miller capacitor turns it into a diode to vdd above the dominant pole. The bench prints the op-amp outputs' ripple against vcm_ref: 0.36 to 0.62 of the vdd ripple from 20 kHz to 1 MHz, against about 3% needed. Moving only the filter capacitance to vss would raise lp, because today the two ripples partly cancel. The repair needs both: an op-amp whose output stage is referred to vss (an NMOS output device with its compensation taken from a node that does not follow vdd) and the filter capacitance on vss. A first op-amp of that kind, with a regulated common-gate stage between the first stage and the NMOS output, was simulated on its schematic but is not drawn and not in the design, so the row stays open.

Supply rejection, second attempt (not finished)
-----------------------------------------------
The second attempt keeps the op-amp's input pair and Cc, and replaces its PMOS second stage with an NMOS output stage referred to vss, driven through a regulated common-gate stage. It also moves the vcm filter capacitance to vss. On the schematic cells one variant meets the psr row at all nine corner and supply points (0.17 to 0.18 uA/V), with the excess phase at most 4.5 degrees and the dynamic range at 54.1 dB at fast with 1.08 and 1.32 V (helper runs of psr, integrator_phase and biquad_noise with --schematic). Other variants of the same idea read 2.7 to 4.4 uA/V at slow with 1.08 V, where the op-amp's output stage left its operating point, or 1.21% of THD at fast with 1.08 V. The attempt stopped with the bias start-up, the THD and the drawing of the new op-amp still unfinished, so nothing of it is in the design. Its schematic variants and runs are kept outside the project for the next attempt.

The trim hold at the fast corner
--------------------------------
With the tails held, f0 at a fixed code still moves about ±1.3% over the supply at tt and 4% at fast, because the excess phase of each integrator grows at 1.08 V; with every bias output and both tails replaced by fixed currents the core alone moves f0 by -1.1% and +1.1% at tt. At fast, f0 also rises 3.2% from 27 to 85 C with bcs resistors. A die trimmed at 1.2 V and 27 C to 50.6 kHz then reads up to 53.0 kHz at 85 C and 1.32 V. This is the first attempt at the row; the supply term inside the integrators and the temperature term at fast both need their own repair.

The trim hold, second attempt: the DAC reference over temperature
-----------------------------------------------------------------
B = gm1/Cc, and the op-amp pair in weak inversion gives gm1 = Itail/(2 n UT), so the DAC reference must rise as UT does, about 19.5% from 27 to 85 C. The PTAT/R reference of the beta multiplier rose 22.7% at tt and 24.1% at fast, and rising OTA tails added about 2% more through the excess phase, so f0 at a fixed code rose 2.5% at tt and 4.0% at fast from 27 to 85 C. A beta-multiplier pair four times wider made the rise steeper (25.8% at tt), so moderate inversion of the pair is not the whole cause, and that change was not kept. The DAC reference now takes about 8% of its current from the Vgs/R follower (XMC10) beside 0.92 of the PTAT/R unit (XMO8). At code 7 and 1.2 V, f0 at tt reads 50.74, 50.43 and 50.24 kHz at 0, 27 and 85 C, against 49.76, 50.34 and 51.56 kHz before. The best share differs by corner (about 5% at slow, 8% at tt and 11% at fast), so one share leaves ±0.6 to 0.8% of temperature term. The supply term stays at about ±1.4% at fast: ±0.7% in the op-amps' first stage, about ±0.5% in the ota_dual input device on the op-amp output, whose gm follows its Vds with 130 mV to saturation at 1.08 V, partly cancelled by the resistor OTAs, and ±0.3% in the bias and DAC. The row now holds: 49.74 to 51.11 kHz at tt, 50.12 to 51.58 kHz at slow and 48.69 to 50.05 kHz at fast (signoff sim of trim_hold at each corner, extracted core, schematic bias and DAC). Its margin against quantisation is thin (slow at 1.32 V is 0.42 kHz under 52), and nothing yet checks the hold over mismatch.

The redrawn core
================

Miller plates over matched devices
----------------------------------
Each op-amp's 2 x 2 Miller array hung 82 um below the op-amp rows, across the whole output OTA and the top of the resistor-connected OTA below it. The plate is now placed from the op-amp rows down, the op-amp and output OTA rows stand 2.6 um in from its left edge, and the instance after it moves below the plate's lower edge in whole pairs of channel levels. layout/core.py fails the drawing if any instance's active area is partly covered or lies within 2 um of a plate edge, or if the two of a ratio pair see different cover.

The top plate's tab near a MIM gap
----------------------------------
Reordering the op-amp's trunks moved the top plate's trunk over the 1.2 um gap between two MIM units, and DRC reported MIM.e (TopMetal1 off the MIM must keep 0.6 um from it). The tab now comes down over the middle of the nearest unit, joined to the trunk by a TopMetal1 strip above the plate. The strip first sat 0.85 um above the TopMetal1 sheet and failed TM1.b; it now keeps 1.64 um.

gma and gmb stacked 59 um apart
-------------------------------
gma and gmb were two `ota` instances in a column, their tails far apart. They are now one drawn block: the four pair devices side by side (a1 b1 b2 a2 between dummies), both tails over two rows with each half interleaved with the other OTA's and each diode at its row's centre, and the mirrors of each beside the other's. Netgen flattens the block and LVS matches it against the two `ota` instances of the schematic. The block is about 60 um tall where the two OTAs took 110 um, which pays for moving the OTAs out from under the plates: the core is 51,848 um2 against 56,176 um2 before.

The definition of f0
====================

f0 read at lp's 90-degree point
-------------------------------
Every bench took f0 where lp's phase had turned 90 degrees, and the trim search centred that point on 50 kHz. lp also carries a real pole between 430 kHz and 1.14 MHz (the pole fit of the trim bench: 434 kHz at fast with 1.08 V, 1137 kHz at slow with 1.32 V), which adds 3 to 6 degrees of lag at f0, so the 90-degree point lay 3.8 to 6% below the natural frequency of the pole pair. The error budget booked the offset in its rest factor and A_G was set about 10% high to pay for it, but no row read the pole pair, so none could see that a trimmed filter sat near 52.4 kHz. A fit of lp with a third real pole at the code that the search picked read 51.97, 52.45 and 50.89 kHz at tt with 1.08, 1.2 and 1.32 V (signoff sim of trim at tt, extracted core). f0 is now read at bp's peak, which a pole that far away moves by about 0.1%, and the project row f0_pole_pair holds the fitted pole pair at the trimmed code within 48 to 52 kHz at every corner and supply end. The trimmed codes moved down by one or two, to code 0 at fast.

A second sweep solved the operating point again
-----------------------------------------------
The first version of the bp-peak measure found the peak on the caller's sweep and then ran a linear sweep of 81 points over 10% either side of it. That sweep solved the operating point again, and in one of 30 mismatch samples at slow (code 13) the solver fell back to a transient start and settled in another state, where bp fell through the whole fine sweep and no peak was found (signoff sim of trim with 30 samples at slow and fast). The measure now keeps to the caller's single sweep, at 100 points a decade, where the zero of bp's slope lands within 0.05% of a known peak.

The trim hold on the pole pair
------------------------------
Read on the pole pair, a die trimmed once at 1.2 V and 27 C no longer stays inside 48 to 52 kHz at fast: the search picks code 1 there, which reads 52.44 kHz at 1.32 V and 85 C (signoff sim of trim_hold, extracted core). tt and slow still hold, at most 51.22 kHz. The row had been met on the 90-degree point after its second attempt (the DAC reference over temperature, above). The specification searches the trim at each corner, so a held trim is not one of its rows; the circuit is left as it is and the row is on the pending list with its figure.

The model's peak search at the top codes
----------------------------------------
The model's first bp-peak search started at 50 kHz and moved at most 10% a step. At fast the top codes put f0 near 85 kHz, so each needed many steps, and the model_tuning bench of `make model-sweeps` ran past its 30-minute time-out at code 14 (signoff sim of model_tuning at tt, slow and fast). The search now starts at the ideal w0 = sqrt(A_G1 A_G2 B1 B2) of the model's own parameters, within a few percent of the peak, and the rerun finished all 16 codes at all three corners.
