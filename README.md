# woodwind-biquad

woodwind-biquad is a current-mode second-order low-pass filter for IHP SG13G2 (sg13_lv devices, cap_cmim, rppd). It is centred at 50 kHz with a Q of 1 and runs from 1.08 to 1.32 V over 0 to 85 C. The filter has no resistor or capacitor of its own in the signal path. Each integrator is a two-stage Miller op-amp, whose gain-bandwidth product B = gm/Cc is the integrating element, followed by a dual-output OTA that turns the op-amp output back into current. A four-bit current DAC sets both op-amp tails and so trims B, and with it f0.

The topology is the active-only current-mode biquad of *Integrable Active Circuit Building Blocks for the Systematic Realization of Current-Mode Analog Functions* (Tangsrirat, section 3.5 and appendix C).

## Block diagram

```
 iin ──► [hp] ◄── gmr (OTA as resistor to vcm)
          │ ▲ ▲
          │ │ └─── gmb (inverting) ◄── [bp]              damping, sets Q
          │ └───── int2.outa                             low-pass feedback
          ▼
   int1: opamp ─► ota_dual (ref vcm_ref) ─ outa ─► [bp] ◄── gma (OTA as resistor to vcm)
                                         └ outb ─► bp pin
   int2: opamp (reads bp, inverting) ─► ota_dual (ref vcm_ref) ─ outa ─► [hp]
                                                               └ outb ─► lp pin ─► next stage
```

With A_G1 = gm_o1/gmr and A_G2 = gm_o2/gma, w0 = sqrt(A_G1 A_G2 B1 B2) and Q = (gma/gmb) sqrt(A_G2 B2 / (A_G1 B1)). Every OTA is the same design, with a long, narrow 4/40 um input pair in strong inversion (gm near 10 uS at a 3 uA tail), so the summing nodes carry little gate capacitance and each integrator keeps its excess phase under 5 degrees. int2's output OTA runs at 1.43 times the common tail so that it carries the 1 uA peak to lp at the slow corner, and gmb at 1.8 times to centre Q. The lp output inverts (lp = -iin at DC).

The summing nodes hp and bp and every op-amp output sit near vcm = 0.6 vdd. A two-stage buffer holds vcm at a low impedance for the resistor-connected OTAs and the op-amps, whose input pairs couple signal into it. The two integrator OTAs compare the op-amp output with `vcm_ref`, the filtered divider ahead of the buffer, which none of the other OTAs' tails reach. That keeps the stopband below -40 dB from ten times f0 to 10 MHz. The integrator OTAs' own input pairs still put about 2% of the op-amp outputs on vcm_ref at f0, which lowers f0 by about 1%; the model carries it.

| Cell | File | What it is |
|---|---|---|
| `ota` | cells/ota.spice | balanced OTA, NMOS pair, two 3:2 PMOS mirrors and one NMOS mirror |
| `ota_dual` | cells/ota_dual.spice | the same OTA with a second matched output |
| `opamp` | cells/opamp.spice | two-stage Miller op-amp, 4 x 5 pF cap_cmim with an rppd nulling resistor, tail current from the DAC |
| `integrator` | cells/integrator.spice | one `opamp` and one `ota_dual` |
| `bias` | cells/bias.spice | weak-inversion beta multiplier with rppd, start-up, filtered vcm reference with a start-up bypass, output mirrors |
| `vcm_buffer` | cells/vcm_buffer.spice | two-stage amplifier, wired as the follower that drives vcm |
| `trim_dac` | cells/trim_dac.spice | per op-amp a base of 15 units and groups of 1, 2, 4 and 8 units steered to the tail or to vdd |
| `core` | cells/core.spice, drawn by layout/core.py | int1, int2, gmr, gma and gmb |
| `biquad` | cells/biquad.spice | top: bias, vcm buffer, DAC and core |

The IP has no logic: the trim bits are static pins, so there is no logic bench, reset test or OpenROAD flow.

## Ports of `biquad`

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iin | input | current input into the hp summing node, which sits at vcm; source impedance 10 Mohm or more |
| lp | output | low-pass current, inverting, into a node held near vcm by the next stage |
| bp | output | band-pass current, into a node held near vcm |
| vcm | output | common-mode voltage for the next stage, 0.6 vdd |
| trim0 to trim3 | input | static trim code, trim3 is the MSB; code 7 is nominal |

## The drawn core

`make gds` runs layout/core.py in KLayout, which draws `ota`, `ota_dual` and `opamp` once each from the kit's PCells and places them in `core` (build/gds/core.gds, 56,176 um2). The script reads every device size from the cells' SPICE files. Input pairs carry dummies at both ends, the op-amp pairs are common-centroid and the mirrors interdigitated. int1 and int2 are the same cell with their Miller capacitors in the same orientation, each output OTA sits beside the resistor-connected OTA that sets its gain, and gma sits beside gmb. The summing nodes run in their own gutter between vss shields. iin is labelled at the top of the middle gutter, the supplies and references in the bottom channel, and every other port at the side of its column.

![core layout](doc/core_layout.png)

## Results

Every figure below comes from `signoff run signoff/biquad.toml`, which simulates the core as drawn and extracted by Magic (capacitance only) inside the biquad, with bias, buffer and DAC on their schematics. signoff's own table says "schematic" for these rows, because some of the cells are; the run's cells.spice reads "core, extracted by Magic". The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Mismatch rows use 30 fixed-seed samples.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| f0 at code 7 (function_tt) | 45 to 55 kHz | 51.28 kHz | | | met |
| lp gain at 1 kHz (function_corners) | -0.5 to 0.5 dB | -0.20 dB | -0.19 dB | -0.22 dB | met |
| untrimmed f0 at code 7 | reported | 51.31 kHz | 38.53 kHz | 68.73 kHz | |
| trimmed f0 (f0_trimmed) | 48 to 52 kHz | 49.07 kHz, code 6 | 50.12 kHz, code 14 | 50.81 kHz, code 1 | met |
| trimmed f0 across 30 samples (f0_trimmed_mismatch) | 48 to 52 kHz | | 48.8 to 51.4 kHz over both corners | | met |
| Q at the trimmed code (q) | 0.88 to 1.12 | 0.991 | 1.003 | 1.012 | met |
| Q across 30 samples at code 7 (q_mismatch) | 0.88 to 1.12 | 0.960 to 1.049 | | | met |
| untrimmed f0 across 30 samples | reported | 49.8 to 53.4 kHz | | | |
| supply current (supply_current) | at most 60 uA | 48.8 uA | | | met |
| supply current, stretch | at most 30 uA | 48.8 uA | | | unmet, gates nothing |
| THD at 5 kHz, 1 uA peak (thd) | at most 1% | 0.24% | 0.73% | 0.18% | met |
| dynamic range at the trimmed code, estimate from .noise | at least 54 dB | 55.2 dB | 55.9 dB | 54.1 dB | met |
| bias settling after a 10 us ramp | at most 50 us | 16.9 us | 18.8 us | 14.4 us | met |
| bias after a 1 ms ramp over a 10 us ramp | 0.99 to 1.01 | 1.000 | 1.000 | 1.000 | met |
| op-amp phase margin, OTA load | at least 60 deg | 90.2 deg | 90.1 deg | 90.2 deg | met |
| worst resistor-connected OTA loop | at least 45 deg | 47.0 deg | 47.6 deg | 47.5 deg | met |
| stopband, 10 f0 to 10 MHz (stopband) | at least 36 dB | 40.5 dB | 40.4 dB | 42.1 dB | met |
| integrator excess phase at 50 kHz (excess_phase) | at most 5 deg | 3.9 deg | 4.2 deg | 4.4 deg | met |
| bp centre against f0 at code 7 (bp_centre) | within 5%, stretch | 5.5% | 3.9% | 9.1% | unmet, gates nothing |
| vcm buffer phase margin (buffer_stability) | at least 45 deg | 73.1 deg | 76.6 deg | 66.9 deg | met |
| bias follower loop phase margin (bias_loop_stability) | at least 45 deg | 87.3 deg | 88.4 deg | 85.4 deg | met |
| DAC smallest step (dac_monotonic) | at least 0.5 LSB | 1.000 | 1.000 | 0.997 | met |
| model f0 against the transistors' at code 7 (model_agreement) | at most 3% | 0.22% | 0.24% | 0.22% | met |
| the model's f0 at code 7 (model_f0) | 45 to 55 kHz at tt | 51.38 kHz | | | met |

The excess phase comes from the `integrator_phase` block bench, which opens each integrator on the schematic cells and adds the wiring that the core extracts to (185 fF on each summing node, 350 fF on each op-amp output). The dynamic range is an estimate from `.noise` (ngspice devices are silent in a transient), taken at the code that the bench's own trim search picks. signoff/core.toml adds DRC, LVS, extraction and one row on the core alone (Q at code 7: 0.998, 0.983 and 1.054 at tt, slow and fast) with its area (56,176 um2). The model rows compare the real-number model (model/, run in Icarus by the `model` bench) with the extracted core; the model's own blocks are the schematic cells with the extracted wiring of the summing nodes and op-amp outputs. What stays open is listed, with its reason, in `signoff/pending`: two rows that miss at the fast_low crossing (ff, 85 C, 1.08 V), THD at 1.12% and the excess phase at 5.6 degrees, and the two stretch rows. The datasheet (doc/datasheet.rst) has the details, the sweeps on the model, the tau_b comparison and the error budget.

## Using it

The project needs `signoff`, the project's sign-off command, on PATH, with ngspice, KLayout, Icarus Verilog (iverilog and vvp, for the model) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make gds` | draws the core into build/gds/core.gds |
| `make` | runs the AC and supply benches at the typical corner on the extracted core |
| `make test` | what CI runs: the GDS, the unit tests of the measurement scripts, the own LU.b and wide-metal spacing check of the GDS (layout/check_rules.py), `signoff run` on every configuration in `signoff/`, then the pending list |

`bash .ci/run` installs what the tests use (make, patch, pytest and the klayout Python module), checks that ngspice, KLayout, signoff, iverilog and vvp are on PATH, and then calls `make test`; it prints its own run time, 929 s on an 8-core machine. Both configurations end SIGNOFF PASS in that run. Longer runs stay outside CI and keep their generated records in `crossings/`: `make crossings` (the shortest benches at four corners that cross the specification's ranges), `make mismatch` (200 samples of biquad_ac at tt, slow and fast), `make thd-offsets` (THD over 200 samples at slow and at fast with 1.08 V), `make taub` (tau_b moved by a load on both op-amp outputs, against the thesis' terms and the model), `make model-sweeps` (the model at all 16 codes, and its THD against amplitude and frequency beside transistor points) and `make model-budget` (the f0 error budget over 30 mismatch samples). `python3 doc/plots.py` (matplotlib, not needed by CI) redraws the plots from a finished sign-off run and those records.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block |
| layout/ | the KLayout script that draws the core, its picture, and the own rule check |
| benches/ | ngspice decks, the trim and noise searches, the loop benches, the model bench and its sweeps, and the post-processing scripts, with the shared measure files in benches/lib/ |
| model/ | the real-number SystemVerilog model and its testbench |
| sweeps/ | the configurations of the runs outside CI on the model and on tau_b |
| signoff/ | the configurations, the locked limits copied unchanged, and the pending list |
| tests/ | unit tests of every measurement and of the rule check, and the planted faults in tests/faults/ |
| crossings/ | the runs outside CI and their generated records |
| doc/ | datasheet, design review table, failure notes and plots |
