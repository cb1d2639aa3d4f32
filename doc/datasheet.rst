woodwind-biquad datasheet
=========================

woodwind-biquad is a current-mode second-order low-pass filter for IHP SG13G2, centred at 50 kHz with a Q of 1, for 1.08 to 1.32 V and 0 to 85 C. It is built from OTAs and Miller op-amps only. Each integrator uses the op-amp's gain-bandwidth product B = gm/Cc as its integrating element and a dual-output OTA to turn the op-amp output back into current, so w0 = sqrt(A_G1 A_G2 B1 B2) and Q = (gma/gmb) sqrt(A_G2 B2 / (A_G1 B1)), with A_G1 = gm_o1/gmr and A_G2 = gm_o2/gma. The op-amp input pairs run in deep weak inversion, so B is proportional to their tail current, which a four-bit DAC sets from the bias reference.

Every figure on this page comes from one `signoff run signoff/biquad.toml`, which simulates the core as drawn by layout/core.py and extracted by Magic (capacitance only) inside the transistor-level biquad, with bias, vcm buffer and DAC on their schematics. The integrator excess phase is the exception: its block bench opens each integrator on the schematic cells and adds the wiring that the extraction gives the summing nodes and op-amp outputs. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs resistors and capacitors). Mismatch figures come from 30 fixed-seed samples.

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

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - f0 at code 7
     - 45 to 55 kHz at tt
     - 51.28 kHz
     - 38.53 kHz
     - 68.73 kHz
   * - f0 after the trim search
     - 48 to 52 kHz
     - 49.07 kHz (code 6)
     - 50.12 kHz (code 14)
     - 50.81 kHz (code 1)
   * - f0 at codes 0 and 15
     -
     - 35.5, 68.9 kHz
     - 26.7, 51.8 kHz
     - 47.8, 92.1 kHz
   * - Q at the trimmed code
     - 0.88 to 1.12
     - 0.991
     - 1.003
     - 1.012
   * - Q at code 7
     -
     - 0.998
     - 0.983
     - 1.054
   * - lp gain at 1 kHz
     - -0.5 to 0.5 dB
     - -0.20 dB
     - -0.19 dB
     - -0.22 dB
   * - stopband, least attenuation from 10 f0 to 10 MHz
     - at least 36 dB
     - 40.5 dB
     - 40.4 dB
     - 42.1 dB
   * - bp centre at code 7 (offset from lp f0)
     - stretch: within 5%
     - 54.1 kHz (5.5%)
     - 40.0 kHz (3.9%)
     - 75.0 kHz (9.1%)
   * - THD at lp, 5 kHz, 1 uA peak, code 7
     - at most 1%
     - 0.24%
     - 0.73%
     - 0.18%
   * - dynamic range at the trimmed code, estimate from .noise, 1 Hz to 200 kHz
     - at least 54 dB
     - 55.2 dB
     - 55.9 dB
     - 54.1 dB
   * - output noise at lp, 1 Hz to 1 kHz and 1 kHz to 200 kHz
     -
     - 0.59, 1.08 nA
     - 0.53, 1.00 nA
     - 0.66, 1.22 nA
   * - supply current, settled, no input
     - at most 60 uA at tt
     - 48.8 uA
     - 39.5 uA
     - 63.6 uA
   * - bias settling after a 10 us supply ramp
     - at most 50 us
     - 16.9 us
     - 18.8 us
     - 14.4 us
   * - integrator excess phase at 50 kHz, int1 and int2
     - at most 5 deg
     - 3.9, 1.9 deg
     - 4.2, 1.9 deg
     - 4.4, 2.2 deg
   * - op-amp phase margin at unity gain with its OTA load
     - at least 60 deg
     - 90.2 deg
     - 90.1 deg
     - 90.2 deg
   * - worst resistor-connected OTA loop
     - at least 45 deg
     - 47.0 deg
     - 47.6 deg
     - 47.5 deg
   * - vcm buffer phase margin with every gate on vcm
     - at least 45 deg
     - 73.1 deg
     - 76.6 deg
     - 66.9 deg
   * - bias Vgs/R follower loop phase margin
     - at least 45 deg
     - 87.3 deg
     - 88.4 deg
     - 85.4 deg
   * - DAC smallest step over its mean step
     - at least 0.5
     - 1.000
     - 1.000
     - 0.997
   * - lp DC current at code 7
     -
     - 55 nA
     - 32 nA
     - 67 nA

Across the 30 mismatch samples at code 7 and tt, Q lies between 0.960 and 1.049 (limit 0.88 to 1.12) and the untrimmed f0 between 49.8 and 53.4 kHz. After the trim search, 30 samples at slow and 30 at fast all land between 48.8 and 51.4 kHz. The supply current at the fast corner is 63.6 uA, which the specification does not bound; the 30 uA stretch target is not met, as the design review of the plan worked out for class-A OTAs that deliver 1 uA peak at the slow corner.

The drawn core (signoff run signoff/core.toml) passes DRC with zero errors and matches its schematic in LVS. It measures 56,176 um2, and Q of the biquad around it at code 7 is 0.998, 0.983 and 1.054 at tt, slow and fast. The project's own check of LU.b and the wide-metal spacing (layout/check_rules.py) finds no violation.

.. image:: lp_response.png

.. image:: trim_curve.png

.. image:: core_layout.png

The trim curves come from the `trim` bench of the same run, which steps all 16 codes in one ngspice session at each corner. One LSB moves f0 by about 4.5% at tt and 6.3% at code 0 at fast. The untrimmed f0 spreads from 38.5 to 68.7 kHz over the corners. The range spans 2.0 to 1, so a die at the fast corner can run 9% faster than nominal and one at the slow corner 8% slower before the range runs out.

Runs outside CI
---------------

`make crossings` runs the shortest benches at four corners that the specification's ranges allow beyond the three sign-off corners: fast transistors and passives at 85 C with 1.08 V (fast_low), slow ones at 0 C with 1.32 V (slow_high), and slow transistors with fast passives (ss_bcs) and the reverse (ff_wcs). `make mismatch` runs biquad_ac over 200 samples at each sign-off corner, and `make thd-offsets` the THD bench over 200 samples at slow and at fast_low. Their generated records are in crossings/, and the results are summarised below.

At the four crossing corners (crossings/results.txt, extracted core) every row holds except two, both at fast_low (ff, 85 C, 1.08 V): THD at 1.12% against 1%, and the integrator excess phase at 5.6 degrees against 5. The untrimmed f0 spans 43.5 to 62.1 kHz there, trimmed f0 49.0 to 51.3 kHz, Q 0.96 to 1.10, the dynamic range 54.6 to 55.5 dB, the stopband at least 39.1 dB, and the worst OTA loop keeps 46.2 degrees. The function_tt line in that file judges f0 at code 7 away from tt, where the specification does not bind it.

Over 200 mismatch samples at each sign-off corner (crossings/mismatch.txt), Q stays within 0.94 and 1.10 and the lp gain at 1 kHz within its limits; f0 at code 7 has a sigma of 0.87 kHz at tt, and offsets leave between -50 and 217 nA of DC on lp. THD over 200 samples (crossings/thd_offsets.txt) stays within 0.69 to 0.87% at slow, but 168 of the 200 samples at fast_low exceed 1% (the worst 2.0%). Both crossing misses are open in signoff/pending, with the attempts in doc/failures.rst.

Known limits
------------

- bp's centre sits 3.9 to 9.1% above lp's f0 at code 7, against a stretch target of 5%. The cause of the difference has not been traced yet.
- The resistor-connected OTA loops keep 47 degrees, 2 degrees above their row. A faster mirror would cost flicker noise (doc/failures.rst).
- The dynamic range at fast is 54.1 dB, 0.1 dB above its row.
- THD and the integrator excess phase miss at 85 C with ff devices and 1.08 V, a crossing outside the sign-off corners.
- The real-number model, the tau_b comparison and the error budget are not built yet (signoff/pending).
