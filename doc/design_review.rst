Design review
=============

The plan was reviewed before any circuit existed. Each finding below was shown with a failing case worked by hand from the process data, the kit's model cards and the thesis. The table keeps the case, how serious it is, what the plan did about it, and the run in this project that covers it. Figures come from `signoff run signoff/biquad.toml` on the extracted core with schematic bias, buffer and DAC, unless a row says otherwise. A row of `signoff/pending` is named where the covering run still misses.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - With 10 pF of Miller capacitance and 2 uA weak-inversion OTAs, op-amp 2's noise spreads over about twice op-amp 1's bandwidth and int2's outb devices reach lp unfiltered, so the dynamic range lands near 51 dB.
     - serious
     - Cc of 20 pF, OTA pairs near 15 uS at a 3 uA tail, noise budgeted term by term at the fast corner.
     - dynamic_range row at every corner, at the code that `biquad_noise` finds by its own trim search. Met on the third attempt: 55.2, 55.9 and 54.1 dB at tt, slow and fast (extracted core).
   * - DR-2
     - vcm is differential at each `ota_dual`, whose other input is an op-amp output. A plain 300 kohm divider puts 1.4 nA of noise on lp.
     - serious
     - vcm filtered in `bias` and driven by `vcm_buffer`. The integrator OTAs take the filtered node itself (`vcm_ref`), which none of the other OTAs' tails reach (FC-1); their own input pairs put about 2% of the op-amp outputs on it at f0 (the model's vcm_ref node). The filter resistor is 2.4 Mohm, so the OTA gate leakage drops under 5 mV across it.
     - dynamic_range row; `bias_startup` prints vcm_settle_us; `buffer_loop` shows the buffer's margin.
   * - DR-3
     - A resistor-connected OTA crosses over at gm/C_node, so the lightest node (the next-stage load on lp) is the least stable, not the heaviest.
     - serious
     - `ota_loop` reports the worst of hp (without the source capacitance), bp and the lp load, by double injection.
     - ota_stability row at every corner.
   * - DR-4
     - With the second pole at 10 Mrad/s plus the summing-node pole, Q rises by about 7%, past the 12% budget. The printed error terms of the thesis give 1/w0 and 1/Q, with the opposite sign.
     - serious
     - One effective delay per integrator of at most 60 ns, Q centred by the gmb:gma tail ratio, f0 and q defined as the benches measure them.
     - q and q_mismatch rows, and the excess_phase row (FC-2). Each integrator's excess phase, summing node included, is at most 4.4 degrees. The op-amp's own tau_b is -75 ns at tt (`opamp_loop`, schematic, sign-off run, from the op-amp's own gain; the model bench's fit in the same run gives -71 ns), a lead, because its nulling zero sits below its second pole. An earlier reading of the follower's loop phase gave -13 ns, since vcm moves with the output there. The comparison with the thesis' error terms and with the model is in the datasheet (make taub).
   * - DR-5
     - Thirty samples must all pass, so the random part of Q needs 3.2 sigma inside its share, not 3.
     - moderate
     - gma/gmb matched through equal, long tail mirrors in `bias`.
     - q_mismatch row, 30 samples.
   * - DR-6
     - PMOS mirror area trades flicker at lp against loop margin, and long mirrors make both worse.
     - serious
     - Mirrors sized from loop margin first. The OTA pair gates were then made large (12/40 um), which lowers the loop crossover and lets the PMOS mirrors be 6 um long at a 3:2 ratio.
     - dynamic_range and ota_stability rows.
   * - DR-7
     - lp is inverting, so its phase starts at 180 degrees and a fixed -90 degree crossing never happens. Without two inversions the loop latches.
     - moderate
     - int2 and gmb invert. f0 is where bp's gain peaks, and q is lp's gain there over its 1 kHz gain, so neither needs a phase reference.
     - function_tt, function_corners, f0_trimmed; `tests/test_measures.py` checks the measure on known biquads of either sign.
   * - DR-8
     - `.noise` wants a voltage output, and v(lp) across the load adds the load's own noise.
     - moderate
     - 0 V sense in series with the load and a 1 V/A current-controlled source as the noise output.
     - `biquad_noise`.
   * - DR-9
     - Open-loop op-amps and OTA offsets leave DC on lp that eats the outb swing.
     - moderate
     - Tails of at least 2.5 uA at slow, offsets small, lp DC printed.
     - `biquad_ac` prints lp_dc_na. `make thd-offsets` runs THD over 30 mismatch samples at slow and fast_low: worst 0.92%.
   * - DR-10
     - int2's output OTA distortion reaches lp through the loop sensitivity s(s+w0)/D, 0.33 at the third harmonic of 5 kHz.
     - serious
     - 3 uA tails in moderate inversion, and int2's output OTA at 1.2 times that tail.
     - thd row at every corner.
   * - DR-11
     - At the fast corner the search ends at code 0, and a long off switch leaks into the tail.
     - serious
     - Units steer to the tail or to vdd, base of 15 LSB (lowered from the plan's 18 after the simulated spread, FC-3), switches checked for leakage at 85 C.
     - f0_trimmed and f0_trimmed_mismatch rows; `trim` prints the code and f0 at every code.
   * - DR-12
     - A linear model gets the amplitude sweep wrong.
     - moderate
     - The model takes each OTA's large-signal curve.
     - model_agreement row (model against the extracted core, sign-off run: 0.22, 0.24 and 0.22% at tt, slow and fast), and THD against amplitude and frequency on the model beside transistor points (make model-sweeps): 0.26% against 0.24% at 5 kHz and 1 uA at tt.
   * - DR-13
     - The 30 uA stretch is out of reach with class-A OTAs that deliver 1 uA peak at slow.
     - moderate
     - Kept as an unmet stretch row.
     - supply_current and supply_current_stretch rows.
   * - DR-14
     - A 1 Mohm source in parallel with gmr moves f0 by -1.6% and Q by +1.7%.
     - moderate
     - 10 Mohm in parallel with 0.2 pF at the input.
     - `biquad_ac` and every bench built on its circuit.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2-1
     - Trimmed f0, Q and the Q mismatch run are bound on the extracted core, but a configuration of kind models would judge the schematic.
     - serious
     - Once the core is drawn it gets its `layout` key in `signoff/biquad.toml`, so `trim` and `biquad_ac` (with its 30 samples) simulate the extracted core inside the transistor-level biquad, plus `signoff/core.toml` of kind analog for DRC and LVS.
     - Built: `signoff/biquad.toml` simulates the core as drawn and extracted, and `signoff/core.toml` runs its DRC, LVS and extraction.
   * - R2-2
     - An f0 taken 90 degrees from the 1 kHz phase reads about 1% high, because a 50 kHz low-pass has already turned 1.15 degrees at 1 kHz.
     - serious
     - f0 was then measured from the 10 Hz phase; it is now read at bp's peak, which needs no phase reference (F0-1).
     - `tests/test_measures.py` finds f0 of known biquads within 0.2%.
   * - R2-3
     - vcm drives every NMOS input pair, so the tails can lag a settled reference when vcm is slow.
     - moderate
     - settle_us is the slowest of the DAC reference, both op-amp tails and the core's supply current, in the complete biquad. The vcm filter in `bias` is bypassed by a transmission gate for the first 54 to 117 us after power-up, and a buffer drives vcm.
     - bias_settling row at every corner.

Findings on the first cut
-------------------------

The first cut was reviewed with its own runs and with runs that held vcm ideal or loaded it. Each finding below names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - FC-1
     - The stopband floored near -25 dB at 300 kHz and rose to -17 dB at 2 MHz, because gmr's swinging tail coupled signal into vcm and int2's output OTA turned vcm into lp current.
     - serious
     - The integrator OTAs read `vcm_ref`, the filtered divider ahead of the buffer. The drawn core keeps iin, bp_node, lp and bp away from the references, with vss shields.
     - Project row `stopband`, at least 36 dB: 40.5, 40.4 and 42.1 dB at tt, slow and fast.
   * - FC-2
     - About 17 degrees of excess phase per integrator from the 3.4 pF OTA gates on the summing nodes and op-amp outputs; Q set by parasitics.
     - serious
     - OTA pairs 4/40 um (160 um2), op-amp second stage at 2.5 uA with a 21 kohm nulling resistor, gmb tail 1.8 times gma's. The cost in noise is the table in doc/failures.rst.
     - Project row `excess_phase`, at most 5 degrees: 3.9, 4.2 and 4.4 degrees (`integrator_phase`, schematic cells with the core's extracted wiring). bp's centre is printed beside f0 with the stretch row `bp_centre`, still missed at tt (5.5%) and fast (9.1%). At the fast_low crossing (ff, 85 C, 1.08 V) the excess phase reads 5.6 degrees, open in signoff/pending.
   * - FC-3
     - The code range ended exactly at the slow and fast corners, so dies that mismatch moved further fell outside 48 to 52 kHz.
     - serious
     - DAC base of 15 units, so the range spans 2.0 to 1 against 1.78 to 1 between the corners, centred by the DAC reference. The code-0 step is 6.7%.
     - Project row `f0_trimmed_mismatch`, 30 samples at slow and at fast: 48.8 to 51.4 kHz.
   * - FC-4
     - Dynamic range 53.8 dB at tt and 53.1 dB at fast at the trimmed codes, with the OTAs giving most of the noise.
     - serious
     - `biquad_noise` runs its own trim search and measures at that code. The lower-gm OTAs and the quiet vcm_ref lowered the noise.
     - dynamic_range row: 55.2, 55.9 and 54.1 dB at codes 6, 14 and 1. The bench prints the noise below 1 kHz (0.59, 0.53, 0.66 nA) and above (1.08, 1.00, 1.22 nA).
   * - FC-5
     - THD with offsets reached 0.92% against 1% in 60 samples.
     - moderate
     - Wider OTA tails and int2's output tail at 1.43 times the others; vcm at 0.6 vdd.
     - `make thd-offsets`, 200 samples at slow and at fast with 1.08 V, outside CI, recorded in crossings/thd_offsets.txt. At slow all 200 stay within 0.69 to 0.87%. At fast with 1.08 V, 168 of 200 exceed 1% (nominal die 1.12%); still open and listed in signoff/pending, see doc/failures.rst.
   * - FC-6
     - benches/dac_sweep.sp was in no configuration.
     - moderate
     - Joined to signoff/biquad.toml; an unsettled code now fails the run.
     - Project row `dac_monotonic`, smallest step at least 0.5 LSB: 0.997 or more at every corner.
   * - FC-7
     - No stability shown for the vcm buffer or the Vgs/R follower loop in `bias`.
     - serious
     - The buffer's inverting input is now a pin, wired as a follower at the top, so its loop can be opened. The bias loop is opened inside a copy of the netlist made by the bench.
     - Project rows `buffer_stability` (73, 77 and 67 degrees) and `bias_loop_stability` (87, 88 and 85 degrees), each with its real load.

Findings on the plan for the repairs and the layout
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3-1
     - Circuit faults patched into drawn cells would no longer reach the benches that simulate the extracted core.
     - serious
     - One fault in `bias` (gmb tail drawn like gma's) and one in the op-amp, caught by the block bench that simulates its schematic (nulling resistor drawn short). The layout fault is a patch to layout/core.py.
     - `faults` in both configurations: spec:q, spec:excess_phase and lvs:core.
   * - R3-2
     - The trim search wrote its own deck with the core's schematics, and would have gone on simulating them.
     - serious
     - `trim` and `biquad_noise` list `core` in their cells and include only the levels above it.
     - tests/test_trim.py and tests/test_noise_search.py check that the decks include no schematic of the core or of the cells inside it.
   * - R3-3
     - LVS refuses ideal capacitors, so the drawn cells lost their estimated wire loads, also in the block benches.
     - moderate
     - `opamp_loop`, `ota_loop` and `integrator_phase` add them on the inner nets from the bench; `integrator_phase` also adds the summing-node and op-amp-output wiring that the core extracts to.
     - Those benches.
   * - R3-4
     - A model with resistive summing nodes would miss f0 by several percent.
     - serious
     - Taken into the model's plan: each node as g + sC.
     - The `model` bench: each node as g + sC, vcm_ref as a node too, int1 held against its transistor bench at f0/2, f0 and 2 f0 within 0.5% and 0.1 degree.
   * - R3-5
     - The vcm buffer's stability was not shown.
     - serious
     - As FC-7.
     - `buffer_stability`.
   * - R3-6
     - Excess phase left as a stretch row would be frozen in the layout.
     - serious
     - A gating row, met before the core was drawn and again with its wiring.
     - `excess_phase`.

Findings on the drawn core and the supply range
-----------------------------------------------

The drawn core was run again across the specification's supply range at every corner, its supply current split by block, supply ripple driven, and the layout read shape by shape. Figures in the last column come from `signoff run signoff/biquad.toml` on the redrawn, extracted core unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DC-1
     - f0 at a fixed code followed the supply by about 48% a volt, because the op-amp tails rose 9.2% from 1.08 to 1.32 V.
     - serious
     - Cascode on the beta multiplier's XM2 and on each DAC tail, the sinks held at the reference diode's Vds. Then, for the temperature term that remained at fast, about 8% of the DAC reference taken from the Vgs/R follower, so that B follows UT over temperature.
     - `tail_current` and the tail_hold row (at most 0.31% of drift); the f0_trim_hold row at every corner and supply end. The integrators' own supply term, about ±1.4% at fast, is left (doc/failures.rst).
   * - DC-2
     - THD 1.12% at ff, 85 C and 1.08 V.
     - serious
     - Output OTAs with 5:3 PMOS mirrors at W/L 3 and an unequal input pair that lifts the tail node.
     - thd row at every corner and supply end: at most 0.54%. `make thd-offsets` (200 samples at slow and at fast with 1.08 V, run before the DAC reference change of DC-1): worst 0.68%, none above 1%.
   * - DC-3
     - Supply ripple reached lp at 2.9 uA/V near f0.
     - serious
     - Not repaired yet: both the vcm_ref filter and the op-amp output stage need referring to vss (doc/failures.rst).
     - psr row, 3.1 to 3.4 uA/V at every corner and supply end, in `signoff/pending` after a first attempt and an unfinished second one that met it on its schematic (doc/failures.rst); psr_stretch.
   * - DC-4
     - Each Miller plate's edge crossed gma's and gmr's mirror rows and pairs, and gmb was uncovered.
     - serious
     - Each plate covers its op-amp and output OTA whole and nothing else, and the next instance sits below its edge.
     - layout/core.py fails the drawing on a plate edge within 2 um of any instance's active area or on unequal cover within a ratio pair (gma:gmb, gmr:gma, the two output OTAs, the two op-amps).
   * - DC-5
     - gma and gmb were two instances 59 um apart.
     - moderate
     - One drawn block: pairs side by side, tails common-centroid over two rows, diodes at the centres.
     - q_mismatch row (30 samples at tt); `make gds` draws it and LVS matches it.
   * - DC-6
     - PMOS gates 0.65 um from an NWell edge.
     - moderate
     - NWell 1 um past every PMOS active on every side.
     - The rule in layout/core.py (WELL_MARGIN); DRC.
   * - DC-7
     - Output trunks beside bias trunks (about 11 fF), vcm beside vdd (147 fF).
     - moderate
     - vss trunks between each OTA's output and bias trunks and on both sides of every input trunk, no bias track beside an OTA signal track, vss on both sides of every signal track in the channels and gutters.
     - The extracted couplings below.
   * - DC-8
     - Nothing printed the supply current by block.
     - moderate
     - `supply_share`, each block on its own source.
     - The reported supply_share row and the datasheet's table.
   * - DC-9
     - The trim search ran all 16 codes; CI would triple its trims.
     - moderate
     - Bisection from code 7, then the neighbour, in one ngspice session: four or five codes.
     - tests/test_trim.py (known f0 curves, at most six codes); `.ci/run` prints wall and CPU time.
   * - DC-10
     - No room above full scale at slow.
     - moderate
     - The output OTA repair of DC-2.
     - thd_headroom stretch row at every corner and supply end.
   * - DC-11
     - The model's amplitude sweep read 66.5% at 2.5 uA at slow, above its 3 uA point.
     - moderate
     - Traced to the model's summing nodes running to -5.7 and +6.6 V; nodes and op-amp outputs are now held between the rails. The transistors themselves read 13.3, 25.3 and 21.2% at 2, 2.5 and 3 uA.
     - tests/test_model.py (the rails); `make model-sweeps` has the 2.5 uA transistor point beside the model's.
   * - SR-1
     - With the supply term in, the code step and drift leave a trimmed die near 52.4 kHz at 1.32 V.
     - serious
     - DAC base of 19 units (coarsest step 5.3%), tails held.
     - f0_trimmed_mismatch (30 samples at slow and fast), met. f0_trim_hold holds at tt and slow and misses at fast (52.44 kHz at 1.32 V), listed in `signoff/pending`.
   * - SR-2
     - vcm_ref and the op-amp outputs both carry vdd ripple and partly cancel.
     - serious
     - As DC-3, not repaired yet.
     - psr and psr_stretch rows; the bench prints each op-amp output's ripple against vcm_ref.
   * - SR-3
     - pd release with the vcm filter bypass open.
     - serious
     - Belongs to the power-down work, not built yet.
     - The pd rows, when built.
   * - SR-4
     - Keeping MIM off every matched device would take the core to about 80,000 um2.
     - serious
     - Equal cover per ratio pair and the gma/gmb block: 51,848 um2.
     - area row in signoff/core.toml; layout/core.py prints the area.
   * - SR-5
     - Circuit faults aimed at cells that will be drawn.
     - serious
     - Belongs to drawing the other blocks, not built yet.
     - `faults` in every configuration, when built.
   * - F0-1
     - lp's 90-degree point lay 4 to 6% below the pole pair, so a trimmed filter sat near 52.4 kHz at tt (signoff sim of trim, extracted core, before the change).
     - moderate
     - f0 read at bp's peak in every bench and the model.
     - f0_pole_pair row (lp fitted with a third pole) and f0_trimmed.

Largest extracted couplings after the redraw (`signoff run signoff/core.toml`, read from its extracted netlist), leaving out vss:

.. list-table::
   :header-rows: 1

   * - Net
     - Couplings
   * - iin
     - vdd 34.6 fF, xint2_vo 6.1 fF, xint1_vo 6.0 fF, vcm 3.1 fF
   * - bp_node
     - vdd 21.7 fF, xint2_vo 6.6 fF, xint1_vo 6.1 fF, vcm 2.8 fF
   * - vcm
     - xint1_vo 6.1 fF, xint2_vo 5.9 fF, iin 3.1 fF, bp_node 2.8 fF
