woodwind-biquad datasheet
=========================

woodwind-biquad is a current-mode second-order low-pass filter for IHP SG13G2, centred at 50 kHz with a Q of 1, for 1.08 to 1.32 V and 0 to 85 C. It is built from OTAs and Miller op-amps only. Each integrator uses the op-amp's gain-bandwidth product B = gm/Cc as its integrating element and a dual-output OTA to turn the op-amp output back into current, so w0 = sqrt(A_G1 A_G2 B1 B2) and Q = (gma/gmb) sqrt(A_G2 B2 / (A_G1 B1)), with A_G1 = gm_o1/gmr and A_G2 = gm_o2/gma. The op-amp input pairs run in deep weak inversion, so B is proportional to their tail current, which a four-bit DAC sets from the bias reference.

Unless a table names another run, every figure on this page comes from one `signoff run signoff/biquad.toml`, which simulates the core as drawn by layout/core.py and extracted by Magic (capacitance only) inside the transistor-level biquad, with bias, vcm buffer and DAC on their schematics. The block benches (loop margins, the integrator excess phase) and the model's block simulations use the schematic cells, with the wiring that the extraction gives the summing nodes and op-amp outputs where it matters. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs resistors and capacitors). Mismatch figures come from 30 fixed-seed samples.

Operation
---------

The input current enters the hp summing node, which a resistor-connected OTA (gmr) holds near vcm. Integrator 1 reads hp against vcm and drives bp, where gma acts as the resistor, and gmb feeds bp back into hp with an inversion to set Q. Integrator 2 reads bp on its inverting input and drives hp and the lp output. The lp output is inverting, so lp = -iin at DC, and its phase starts at 180 degrees.

vcm sits at 0.6 vdd. The resistor-connected OTAs and the op-amps take it from a two-stage buffer. The two integrator OTAs take it from `vcm_ref`, the filtered divider ahead of that buffer: their output currents follow their reference directly, and the buffered vcm carries the ripple that the other OTAs' tails couple into it.

We measure f0 where the lp phase has moved 90 degrees from its value at 10 Hz, and Q as the gain at f0 over the gain at 1 kHz. The input is 1 uA through 10 Mohm in parallel with 0.2 pF, as an OTA output would drive it, and lp and bp each drive a resistor-connected `ota` of the next stage, sensed by 0 V sources in series with those loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iin
     - input
     - current input into hp, which sits at vcm; source impedance 10 Mohm or more
   * - lp
     - output
     - inverting low-pass current into a node held near vcm by the next stage
   * - bp
     - output
     - band-pass current into a node held near vcm
   * - vcm
     - output
     - 0.6 vdd from the on-chip buffer, for the next stage's reference
   * - trim3 .. trim0
     - input
     - static trim code, trim3 the MSB; code 7 is nominal

Results
-------

Each row of the specification and of the project is listed with its figure at each corner, the source of that figure and the run that made it. Extracted means the core as drawn and extracted by Magic inside the transistor-level biquad, with bias, vcm buffer and DAC on their schematics (signoff's own table labels these rows "schematic", because some cells are). Schematic means the schematic cells in a block bench, and model means the real-number model in Icarus. The sign-off run is `signoff run signoff/biquad.toml`, and its mismatch rows use 30 fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 10 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Run
   * - function_tt: f0 at code 7
     - 45 to 55 kHz at tt
     - 51.28 kHz
     - 38.53 kHz
     - 68.73 kHz
     - extracted
     - sign-off
   * - function_corners: lp gain at 1 kHz
     - -0.5 to 0.5 dB
     - -0.20 dB
     - -0.19 dB
     - -0.22 dB
     - extracted
     - sign-off
   * - f0_trimmed: f0 after the trim search
     - 48 to 52 kHz
     - 49.07 kHz (code 6)
     - 50.12 kHz (code 14)
     - 50.81 kHz (code 1)
     - extracted
     - sign-off
   * - f0_untrimmed: f0 at code 7 (stretch, reported)
     - reported
     - 51.31 kHz
     - 38.53 kHz
     - 68.73 kHz
     - extracted
     - sign-off
   * - f0_mismatch: untrimmed f0, 30 samples (stretch, reported)
     - reported
     - 49.8 to 53.4 kHz
     -
     -
     - extracted
     - sign-off
   * - f0_trimmed_mismatch: trimmed f0, 30 samples (project)
     - 48 to 52 kHz
     -
     - 48.8 to 51.4 kHz over both corners
     -
     - extracted
     - sign-off
   * - q: Q at the trimmed code
     - 0.88 to 1.12
     - 0.991
     - 1.003
     - 1.012
     - extracted
     - sign-off
   * - q_mismatch: Q at code 7, 30 samples
     - 0.88 to 1.12
     - 0.960 to 1.049
     -
     -
     - extracted
     - sign-off
   * - supply_current: settled, no input
     - at most 60 uA at tt
     - 48.8 uA
     - 39.5 uA (reported)
     - 63.6 uA (reported)
     - extracted
     - sign-off
   * - supply_current_stretch
     - stretch: at most 30 uA at tt
     - 48.8 uA, unmet
     -
     -
     - extracted
     - sign-off
   * - thd: lp, 5 kHz, 1 uA peak, code 7
     - at most 1%
     - 0.24%
     - 0.73%
     - 0.18%
     - extracted
     - sign-off
   * - dynamic_range: trimmed code, 1 Hz to 200 kHz, estimate from .noise
     - at least 54 dB
     - 55.2 dB
     - 55.9 dB
     - 54.1 dB
     - extracted
     - sign-off
   * - bias_settling: after a 10 us supply ramp
     - at most 50 us
     - 16.9 us
     - 18.8 us
     - 14.4 us
     - schematic bias in the extracted biquad
     - sign-off
   * - bias_startup: 1 ms ramp over 10 us ramp
     - 0.99 to 1.01
     - 1.000
     - 1.000
     - 1.000
     - schematic bias in the extracted biquad
     - sign-off
   * - opamp_stability: unity gain, OTA load
     - at least 60 deg
     - 90.2 deg
     - 90.1 deg
     - 90.2 deg
     - schematic, with inner-net wire estimates
     - sign-off
   * - ota_stability: worst resistor-connected OTA loop
     - at least 45 deg
     - 47.0 deg
     - 47.6 deg
     - 47.5 deg
     - schematic, with inner-net wire estimates
     - sign-off
   * - model_agreement: model f0 against the transistors', code 7
     - at most 3%
     - 0.22%
     - 0.24%
     - 0.22%
     - model against extracted
     - sign-off
   * - model_f0: the model's f0 at code 7 (project)
     - 45 to 55 kHz at tt
     - 51.38 kHz
     - 38.59 kHz
     - 68.86 kHz
     - model
     - sign-off
   * - stopband: 10 f0 to 10 MHz (project)
     - at least 36 dB
     - 40.5 dB
     - 40.4 dB
     - 42.1 dB
     - extracted
     - sign-off
   * - excess_phase: worse integrator at 50 kHz (project)
     - at most 5 deg
     - 3.9 deg (int2 1.9)
     - 4.2 deg (int2 1.9)
     - 4.4 deg (int2 2.2)
     - schematic with the extracted wiring
     - sign-off
   * - bp_centre: bp centre against lp f0, code 7 (project, stretch)
     - within 5%
     - 54.1 kHz, 5.5%
     - 40.0 kHz, 3.9%
     - 75.0 kHz, 9.1%, unmet
     - extracted
     - sign-off
   * - buffer_stability: vcm buffer, every gate on vcm (project)
     - at least 45 deg
     - 73.1 deg
     - 76.6 deg
     - 66.9 deg
     - schematic
     - sign-off
   * - bias_loop_stability: Vgs/R follower loop (project)
     - at least 45 deg
     - 87.3 deg
     - 88.4 deg
     - 85.4 deg
     - schematic bias in the extracted biquad
     - sign-off
   * - dac_monotonic: smallest DAC step over the mean step (project)
     - at least 0.5
     - 1.000
     - 1.000
     - 0.997
     - schematic
     - sign-off
   * - core_q: Q of the biquad around the drawn core, code 7
     - 0.88 to 1.12
     - 0.998
     - 0.983
     - 1.054
     - extracted
     - `signoff run signoff/core.toml`
   * - core area, DRC and LVS
     - at most 60,000 um2, zero errors, match
     - 56,176 um2, clean, match
     -
     -
     - drawn
     - `signoff run signoff/core.toml`

Other figures of the same sign-off run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - f0 at codes 0 and 15 (extracted)
     - 35.5, 68.9 kHz
     - 26.7, 51.8 kHz
     - 47.8, 92.1 kHz
   * - Q at code 7 (extracted)
     - 0.998
     - 0.983
     - 1.054
   * - output noise at lp, 1 Hz to 1 kHz and 1 kHz to 200 kHz (extracted, .noise)
     - 0.59, 1.08 nA
     - 0.53, 1.00 nA
     - 0.66, 1.22 nA
   * - lp DC current at code 7 (extracted)
     - 55 nA
     - 32 nA
     - 67 nA
   * - op-amp tau_b from its own gain at 50 kHz (schematic, `opamp_loop`)
     - -75 ns
     -
     -

The drawn core passes DRC with zero errors and matches its schematic in LVS. The project's own check of LU.b and the wide-metal spacing (layout/check_rules.py) finds no violation.

.. image:: lp_response.png

.. image:: lp_noise.png

.. image:: core_layout.png

The model
---------

The model (model/biquad_model.sv, run by model/biquad_tb.sv in Icarus) is stepped at a fixed 1 ns. Each block is one equation, and its parameters come from block simulations that the `model` bench runs at the same corner through the same netlists.

.. list-table::
   :header-rows: 1

   * - Block
     - Equation
     - Parameters, from
   * - op-amp
     - dx/dt = SR tanh(B v_in/SR) - (B/A0) x, then v_o = x + tau_z dx/dt behind a pole tau_p
     - B, A0, tau_z and tau_p fitted to the op-amp's open-loop gain from f0/4096 to 4 f0, with int1's OTA and the output wiring as load, at every code; SR from a follower's step at code 7, scaled with B
   * - OTA output (gmr, gma, gmb, and outa and outb of both integrator OTAs)
     - i = g F(v_d) behind a pole tau
     - g and tau from the transconductance at f0 with the output held; F, the output current against v_d over -0.6 to 0.6 V, normalised to a unit slope, outb into the next-stage OTA
   * - summing node (hp, bp)
     - C dv/dt = i_in - g v, beside its resistor-connected OTA
     - g and C from the node's admittance at f0, with every device of the filter on it, once the OTA is taken out
   * - vcm_ref
     - the same, fed by both integrator OTAs through i = g v_d + c dv_d/dt
     - vcm_ref's admittance at f0 with both OTA inputs on it, and the current that each OTA pushes out of its inverting input

tau_b of an op-amp is tau_p - tau_z. The nulling resistor puts the zero (tau_z = 114 ns, 8.8 Mrad/s) below the second pole (tau_p = 43 ns, 23 Mrad/s), so tau_b is -71 ns at tt: the op-amp leads by 1.3 degrees at f0 and offsets part of the lag of the OTAs (95 to 107 ns) and of the summing nodes (1.2 pF on hp, 1.9 pF on bp). The model's f0 follows the benches' definition: the 10 Hz phase comes from the group delay at DC, read from a slow ramp, and f0 is found where the phase of a 1 nA sine has turned 90 degrees from it.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, sign-off run)
     - tt
     - slow
     - fast
   * - f0 at code 7, model and transistors
     - 51.38, 51.27 kHz
     - 38.59, 38.49 kHz
     - 68.86, 68.71 kHz
   * - q at code 7, model and transistors
     - 0.990, 0.999
     - 0.977, 0.984
     - 1.044, 1.055
   * - int1 against its transistor bench at f0/2, f0 and 2 f0, worst gain and phase error
     - -0.32%, -0.06 deg
     - -0.22%, -0.06 deg
     - -0.48%, -0.08 deg
   * - code nearest 50 kHz on the model, and its f0
     - 6, 49.15 kHz
     - 14, 50.26 kHz
     - 1, 50.89 kHz
   * - B1 and B2 at code 7
     - 310.7, 309.6 krad/s
     - 234.6, 234.1 krad/s
     - 415.8, 413.8 krad/s
   * - A_G1, A_G2 and gmb/gma
     - 0.999, 1.208, 1.266
     - 0.999, 1.200, 1.255
     - 0.998, 1.218, 1.277

The model's blocks are the schematic cells with the wiring that the extracted core puts on hp, bp and both op-amp outputs (read from the extracted netlist of the same run), while the transistor f0 comes from the extracted core. In one-off runs at tt outside the project's benches, the schematic biquad with the same wiring read 51.49 kHz, so the extraction's other parasitics lower f0 by 0.4%, and the model sits 0.2% below that schematic, about what its integrator gains give. The model picks the same trimmed code as the transistors' trim search at every corner.

The planted fault tests/faults/dac_base_short.patch draws tail1's base in the DAC with 5 units instead of 15, which the model sees through its op-amp block run, and the project row model_f0 fails on it. In a one-off `signoff sim` of the model bench at tt with the patch applied, the model read 38.13 kHz and the transistors 38.07 kHz.

Sweeps on the model
-------------------

`make model-sweeps` runs the model at every code and corner and sweeps its THD, with transistor points beside it. The records are crossings/model_tuning.txt and crossings/model_thd.txt, from `signoff sim sweeps/model.toml` on the same netlists as the sign-off run.

The model's f0 at the 16 codes lies 0.07 to 0.27% above the transistors' trim curve of the sign-off run at every code and corner (35.6 to 69.0 kHz at tt, 26.7 to 51.9 kHz at slow, 47.9 to 92.2 kHz at fast). Q rises with the code, from 0.965 to 1.020 at tt and from 0.999 to 1.099 at fast.

.. image:: trim_curve.png

.. list-table:: THD at lp, model and transistors (extracted core), code 7
   :header-rows: 1

   * - Input
     - tt
     - slow
     - fast
   * - 5 kHz, 0.5 uA peak
     - 0.11%, 0.09%
     - 0.20%, 0.18%
     - 0.07%, 0.06%
   * - 5 kHz, 1 uA peak (the biquad_thd point)
     - 0.26%, 0.24%
     - 0.69%, 0.73%
     - 0.18%, 0.18%
   * - 5 kHz, 2 uA peak
     - 3.9%, 4.8%
     - 12.8%, 13.3%
     - 3.3%, 3.9%
   * - 5 kHz, 3 uA peak
     - 27.4%, 26.8%
     - 18.8%, 21.2%
     - 12.9%, 13.2%
   * - 2 kHz, 1 uA peak
     - 0.14%, 0.13%
     - 0.30%, 0.31%
     - 0.13%, 0.13%
   * - 20 kHz, 1 uA peak
     - 3.6%, 2.2%
     - 4.0%, 7.0%
     - 1.5%, 0.72%

.. image:: thd_sweep.png

The model holds the transistors' THD within about 25% up to 2 uA at 5 kHz, and matches biquad_thd at 1 uA within 0.04 points at every corner. Above 10 kHz it misses by up to a factor of two either way. Its op-amp takes the first stage as a weak-inversion pair (tanh with the follower's slew rate), which overstates the compression at 20 kHz, where the op-amp inputs swing about 60 mV: in a one-off model run with the slew limit taken out, the tt point read 1.5% against the transistors' 2.2%. At slow with 2.5 uA the model reads 66.5%, above its own 3 uA figure; the cause has not been traced, and the point stands in the record as it came out. The THD row is judged at 5 kHz and 1 uA only.

Error budget
------------

The model splits its f0 at code 7 into four factors, whose product is the small-signal f0 over 50 kHz: B, the root of B1 B2 over 2 pi 50 kHz; A_G, the root of A_G1 A_G2; tau_b, the change of f0 when both op-amps' zero and second pole are taken out; and the rest, which holds the summing-node and OTA poles, vcm_ref, the finite A0, and the benches' definition of f0 (the 90-degree point, which sits below the pole frequency once the integrators carry excess phase). The `model` bench prints the four at every corner.

.. list-table:: f0 error factors at code 7 (model bench, sign-off run), percent
   :header-rows: 1

   * - Factor
     - tt
     - slow
     - fast
   * - B
     - -1.3
     - -25.4
     - +32.0
   * - A_G
     - +9.8
     - +9.5
     - +10.3
   * - tau_b
     - +1.1
     - +0.9
     - +1.1
   * - rest
     - -6.2
     - -6.3
     - -6.5
   * - model f0
     - 51.38 kHz
     - 38.59 kHz
     - 68.86 kHz

A_G is 10% above 1 because int2's output OTA runs at 1.43 times the common tail, for its headroom at slow, and the rest takes 6% back. Both move by less than 1% over the corners, so the corner spread of f0, from 38.6 to 68.9 kHz, is almost all B: the first-stage tail current over Cc, which the beta multiplier's rppd resistor and the MIM capacitance set. tau_b raises f0 by 1%, because the op-amps lead.

.. list-table:: f0 error factors over 30 mismatch samples at tt and code 7 (make model-budget, crossings/model_budget.txt), percent
   :header-rows: 1

   * - Factor
     - mean
     - sigma
     - range
   * - B
     - -1.28
     - 0.98
     - -3.26 to +0.24
   * - A_G
     - +9.52
     - 1.55
     - +5.86 to +11.94
   * - tau_b
     - +1.10
     - 0.16
     - +0.81 to +1.42
   * - rest
     - -5.69
     - 1.05
     - -7.98 to -3.64
   * - small-signal model f0
     - 51.54 kHz
     - 0.84 kHz
     - 49.91 to 52.91 kHz

Over the mismatch samples the A_G ratio is the largest random term (1.55% sigma, 4.7% at 3 sigma against the plan's 3%), then the rest (1.05%, mostly through Q, which moves where the 90-degree point falls) and B (0.98%, the op-amp pairs and the DAC's tail sinks). A_G and the rest partly cancel (correlation -0.43). The model's sigma of 0.84 kHz agrees with the transistors' 0.87 kHz over 200 samples (crossings/mismatch.txt). Each model sample draws its own mismatch in its block replicas, so the samples spread the terms as the blocks spread, not as one die of the biquad would.

The DAC spans B over 2.0 to 1 (codes 0 to 15). It covers the untrimmed spread of 38.6 to 68.9 kHz at the corners with codes 14 at slow and 1 at fast, so a die can be 8% slower than the slow corner or 9% faster than the fast corner before the range runs out. Mismatch moves f0 at code 7 by 0.87 kHz sigma at tt (crossings/mismatch.txt, 200 samples), 1.7% sigma or 5% at 3 sigma, inside that margin, and the 30-sample trim rows at slow and fast all land between 48.8 and 51.4 kHz.

tau_b against its closed-form terms
-----------------------------------

`make taub` moves tau_b by the op-amps' second pole alone: it adds the same capacitor to both op-amp outputs of the extracted core (0 to 64 pF) and records f0 and q at code 7, with tau_b, B and A0 fitted on the op-amp block under the same load (record crossings/taub.txt, from `signoff sim sweeps/taub.toml`). Unloaded, tau_b is -70 ns at tt, so the sweep carries it from -70 ns through zero to +401 ns at 32 pF; at 64 pF the response peaks 7 dB above its 1 kHz gain at tt and fast, and that load is left out there.

The thesis' equations 3.20 and 3.21 (section 3.5 and appendix C, C3.10 and C3.11) give the errors of 1/w0 and 1/Q, so as pole shifts they read with the opposite sign. To first order the pole of the denominator D(s) = s^2 (1 + s tau1)(1 + s tau2) + s (gmb/gma) A_G1 B1 (1 + s tau2) + A_G1 A_G2 B1 B2 rises by +(gmb/gma) A_G1 B1 tau1/2 in f0, and Q by +(gma/gmb) A_G2 B2 (tau1 + tau2) - (gmb/gma) A_G1 B1 tau1/2. The benches read f0 at the 90-degree point of lp, where the op-amp delays add phase of their own, and there f0 falls by (gmb/gma) A_G1 B1 tau2/2 and q rises by (gma/gmb) A_G2 B2 (tau1 + tau2) + (gmb/gma) A_G1 B1 tau2/2. So a positive tau_b lowers f0 as measured and raises q, and tau1 drops out of f0. These bench terms stay within 10% of the exact shift of D(s) up to w0 tau_b = 0.058 for f0 and 0.137 for q. Equation 3.22 asks for (gma/gmb) A_G2 B2 (tau1 + tau2) far below 1; it reaches 0.24 at 32 pF.

.. list-table:: Shifts from the unloaded op-amps at tt, percent (crossings/taub.txt)
   :header-rows: 1

   * - Load (pF)
     - tau_b1, tau_b2 (ns)
     - w0 tau_b
     - f0: transistors, model, D(s), 3.20
     - q: transistors, model, D(s), 3.21
   * - 2
     - -41, -40
     - -0.013
     - -0.48, -0.49, -0.66, +0.51
     - +2.31, +2.31, +2.41, +1.14
   * - 4
     - -11, -10
     - -0.004
     - -0.95, -0.96, -1.29, +1.02
     - +4.67, +4.63, +4.83, +2.32
   * - 8
     - +48, +49
     - +0.016
     - -1.85, -1.87, -2.49, +2.03
     - +9.55, +9.49, +9.76, +4.83
   * - 16
     - +166, +167
     - +0.056
     - -3.50, -3.53, -4.68, +4.02
     - +19.7, +19.7, +20.0, +10.5
   * - 32
     - +401, +401
     - +0.133
     - -6.28, -6.35, -8.34, +7.80
     - +43.2, +43.0, +42.1, +25.1

The q shift of the transistors follows D(s) and its first-order term up to w0 tau_b = 0.056. Their f0 shift falls at only 0.73 of the slope of the first-order term, and the thesis' terms, read as pole shifts, give f0 the wrong sign for the benches' f0 and q about half its shift. The model, which adds the summing-node and OTA poles and vcm_ref to D(s), follows the transistors within 0.07 points in f0 and 0.21 in q up to 32 pF (0.12 and 0.58 at slow and fast), so the summing-node poles account for the rest of the f0 slope. Slow and fast behave alike (the record has their tables).

.. image:: taub.png

Runs outside CI
---------------

`make crossings` runs the shortest benches at four corners that the specification's ranges allow beyond the three sign-off corners: fast transistors and passives at 85 C with 1.08 V (fast_low), slow ones at 0 C with 1.32 V (slow_high), and slow transistors with fast passives (ss_bcs) and the reverse (ff_wcs). `make mismatch` runs biquad_ac over 200 samples at each sign-off corner, and `make thd-offsets` the THD bench over 200 samples at slow and at fast_low. `make model-sweeps`, `make model-budget` and `make taub` are described above. Their generated records are in crossings/, and the results of the first three are summarised below.

At the four crossing corners (crossings/results.txt, extracted core) every row holds except two, both at fast_low (ff, 85 C, 1.08 V): THD at 1.12% against 1%, and the integrator excess phase at 5.6 degrees against 5. The untrimmed f0 spans 43.5 to 62.1 kHz there, trimmed f0 49.0 to 51.3 kHz, Q 0.96 to 1.10, the dynamic range 54.6 to 55.5 dB, the stopband at least 39.1 dB, and the worst OTA loop keeps 46.2 degrees. The function_tt line in that file judges f0 at code 7 away from tt, where the specification does not bind it.

Over 200 mismatch samples at each sign-off corner (crossings/mismatch.txt), Q stays within 0.94 and 1.10 and the lp gain at 1 kHz within its limits; f0 at code 7 has a sigma of 0.87 kHz at tt, and offsets leave between -50 and 217 nA of DC on lp. THD over 200 samples (crossings/thd_offsets.txt) stays within 0.69 to 0.87% at slow, but 168 of the 200 samples at fast_low exceed 1% (the worst 2.0%). Both crossing misses are open in signoff/pending, with the attempts in doc/failures.rst.

Known limits
------------

- bp's centre sits 3.9 to 9.1% above lp's f0 at code 7, against a stretch target of 5%. The model bench reproduces it from the model's small-signal equations (4.8, 3.5 and 8.6%) and traces it to the summing-node capacitance, 1.2 pF on hp and 1.9 pF on bp: with those set to zero, the centre sits 3.3, 2.6 and 3.9% below f0.
- The resistor-connected OTA loops keep 47 degrees, 2 degrees above their row. A faster mirror would cost flicker noise (doc/failures.rst).
- The dynamic range at fast is 54.1 dB, 0.1 dB above its row.
- THD and the integrator excess phase miss at 85 C with ff devices and 1.08 V, a crossing outside the sign-off corners.
- The model's THD misses the transistors' by up to a factor of two above 10 kHz (see the sweeps on the model).
