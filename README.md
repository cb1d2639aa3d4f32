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

With A_G1 = gm_o1/gmr and A_G2 = gm_o2/gma, w0 = sqrt(A_G1 A_G2 B1 B2) and Q = (gma/gmb) sqrt(A_G2 B2 / (A_G1 B1)). The resistor-connected OTAs have a long, narrow 4/40 um input pair in strong inversion (gm near 10 uS at a 3 uA tail), so the summing nodes carry little gate capacitance and each integrator keeps its excess phase under 5 degrees. The integrator OTAs have an unequal pair (1/10 um on the op-amp output, 6/40 um on vcm_ref) and 5:3 PMOS mirrors at W/L 3, which keeps their tails and outputs in saturation on the lp peaks at 1.08 V. int2's output OTA runs at 1.43 times the gmr tail so that it carries the 1 uA peak to lp at the slow corner, int1's at 1.15 times, and gmb at 1.46 times to centre Q. The op-amp tails come from cascoded DAC sinks on a cascoded beta multiplier, so they hold within 0.31% from 1.08 to 1.32 V. The lp output inverts (lp = -iin at DC).

The summing nodes hp and bp and every op-amp output sit near vcm = 0.6 vdd. A two-stage buffer holds vcm at a low impedance for the resistor-connected OTAs and the op-amps, whose input pairs couple signal into it. The two integrator OTAs compare the op-amp output with `vcm_ref`, the filtered divider ahead of the buffer, which none of the other OTAs' tails reach. That keeps lp's attenuation from ten times f0 to 10 MHz at 38.9 dB or more against its 1 kHz gain (the stopband row). The integrator OTAs' own input pairs still put about 2% of the op-amp outputs on vcm_ref at f0, which lowers f0 by about 1%; the model carries it.

| Cell | File | What it is |
|---|---|---|
| `ota` | cells/ota.spice | balanced OTA, NMOS pair, two 3:2 PMOS mirrors and one NMOS mirror |
| `ota_dual` | cells/ota_dual.spice | the integrator OTA: unequal pair, 5:3 PMOS mirrors, two matched outputs |
| `opamp` | cells/opamp.spice | two-stage Miller op-amp, 4 x 5 pF cap_cmim with an rppd nulling resistor, tail current from the DAC |
| `integrator` | cells/integrator.spice | one `opamp` and one `ota_dual` |
| `bias` | cells/bias.spice | weak-inversion beta multiplier with rppd, start-up, filtered vcm reference with a start-up bypass, output mirrors |
| `vcm_buffer` | cells/vcm_buffer.spice | two-stage amplifier, wired as the follower that drives vcm |
| `trim_dac` | cells/trim_dac.spice | per op-amp a base of 19 units and groups of 1, 2, 4 and 8 units steered to the tail or to vdd, behind a cascode that holds the sinks at the reference diode's Vds |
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

`make gds` runs layout/core.py in KLayout, which draws `ota`, `ota_dual` and `opamp` once each from the kit's PCells, draws gma and gmb together as one block, and places them in `core` (build/gds/core.gds, 253.4 x 204.6 um, 51,848 um2). The script reads every device size from the cells' SPICE files. Input pairs carry dummies at both ends, the op-amp pairs are common-centroid and the mirrors interdigitated. In the gma and gmb block the four pair devices stand side by side and both tails are common-centroid over two rows, because their ratio sets Q. int1 and int2 are the same cell. Each Miller plate covers its own op-amp and output OTA whole and nothing else, and gmr and the gma and gmb block sit below the plate edges; the script refuses a drawing where a plate edge comes within 2 um of an instance's active area, or where the two of a ratio pair see different cover. Every NWell reaches 1 um past its PMOS actives. vss runs on both sides of every signal track and input trunk, and between each OTA's output and bias trunks. The summing nodes run in their own gutter between vss shields. iin is labelled at the top of the middle gutter, the supplies and references in the bottom channel, and every other port at the side of its column.

![core layout](doc/core_layout.png)

## Results

Every figure below comes from one `signoff run signoff/biquad.toml` (run at commit 2f4e826; the fresh-clone CI run of commit ff2bff2 gave the same values), which simulates the core as drawn and extracted by Magic (capacitance only) inside the biquad, with bias, buffer and DAC on their schematics. signoff's own table says "schematic" for these rows, because some of the cells are. Each corner is run at 1.08, 1.2 and 1.32 V (tt at 27 C, slow with ss devices and wcs passives at 0 C, fast with ff devices and bcs passives at 85 C); for a row judged across the supply, each cell gives the worst figure and the supply it came from. Mismatch rows use 30 fixed-seed samples. f0 is read where bp's gain peaks, the natural frequency of the pole pair, and q as lp's gain there over its gain at 1 kHz; the f0_pole_pair row checks that reading with a fit of lp by a pole pair and a third real pole at the trimmed code. The thd row is taken at code 7 at every corner, not at the code that the trim search picks. The table is generated by doc/results.py from the run's values.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| function_tt | 45 to 55 kHz | 52.41 |  |  | extracted | met |
| function_corners | -0.5 to 0.5 dB | -0.2053 at 1.08 V | -0.1847 at 1.08 V | -0.2506 at 1.08 V | extracted | met |
| f0_trimmed | 48 to 52 kHz | 50.88 at 1.32 V | 50.77 at 1.2 V | 48.87 at 1.08 V | extracted | met |
| f0_untrimmed | reported | 52.41 | 42.22 | 67.81 | extracted | reported |
| f0_mismatch | reported | 49.88 to 54.57 (30 samples) |  |  | extracted | reported |
| q | 0.88 to 1.12 | 0.9297 at 1.32 V | 0.9201 at 1.32 V | 0.9423 at 1.32 V | extracted | met |
| q_mismatch | 0.88 to 1.12 | 0.8967 to 0.9777 (30 samples) |  |  | extracted | met |
| supply_current | at most 60 uA | 48.42 |  |  | extracted | met |
| supply_current_stretch | at most 30 uA | 48.42 |  |  | extracted | unmet (stretch) |
| thd | at most 1 % | 0.3475 at 1.08 V | 0.5344 at 1.08 V | 0.3708 at 1.08 V | extracted | met |
| dynamic_range | at least 54 dB | 55.04 at 1.32 V | 55.58 at 1.32 V | 54.28 at 1.32 V | extracted | met |
| bias_settling | at most 50 us | 16.37 at 1.32 V | 17.72 at 1.32 V | 16.28 at 1.08 V | extracted | met |
| bias_startup | 0.99 to 1.01 | 1 at 1.08 V | 1 at 1.32 V | 1 at 1.08 V | extracted | met |
| opamp_stability | at least 60 deg | 90.18 at 1.08 V | 90.42 at 1.08 V | 90 at 1.08 V | schematic | met |
| ota_stability | at least 45 deg | 53.03 at 1.32 V | 54.18 at 1.32 V | 53.13 at 1.32 V | schematic | met |
| model_agreement | at most 3 % | 0.174 | 0.084 | 0.402 | model | met |
| stopband | at least 36 dB | 39.59 at 1.32 V | 38.94 at 1.32 V | 41.63 at 1.32 V | extracted | met |
| excess_phase | at most 5 deg | 3.873 at 1.08 V | 3.416 at 1.08 V | 4.771 at 1.08 V | schematic | met |
| bp_centre | at most 5 % | 0.0198 | 0.0189 | 0.09954 | extracted | met (stretch) |
| buffer_stability | at least 45 deg | 72.74 at 1.08 V | 76.99 at 1.08 V | 65.59 at 1.08 V | extracted | met |
| bias_loop_stability | at least 45 deg | 87.2 at 1.32 V | 88.14 at 1.32 V | 85.43 at 1.32 V | extracted | met |
| dac_monotonic | at least 0.5 LSB | 0.9946 at 1.32 V | 0.9951 at 1.32 V | 0.9474 at 1.32 V | schematic | met |
| thd_headroom | at most 1 % | 1.097 at 1.08 V | 1.621 at 1.08 V | 1.935 at 1.08 V | extracted | unmet (stretch) |
| psr | at most 0.32 uA/V | 3.342 at 1.32 V | 3.211 at 1.32 V | 3.4 at 1.32 V | extracted | missed |
| psr_stretch | at most 0.1 uA/V | 3.342 at 1.32 V | 3.211 at 1.32 V | 3.4 at 1.32 V | extracted | unmet (stretch) |
| f0_trimmed_mismatch | 48 to 52 kHz |  | 49.21 to 50.87 (30 samples) | 48.87 to 51.53 (30 samples) | extracted | met |
| supply_share | reported | 48.42 | 40.13 | 63.06 | schematic | reported |
| tail_hold | at most 0.5 % | 0.2459 at 1.08 V | 0.2785 at 1.08 V | 0.3091 at 1.08 V | extracted | met |
| f0_trim_hold | 48 to 52 kHz | 50.88 | 51.22 | 52.44 | extracted | missed |
| f0_pole_pair | 48 to 52 kHz | 50.89 at 1.32 V | 50.79 at 1.2 V | 48.94 at 1.08 V | extracted | met |
| model_f0 | 45 to 55 kHz | 52.32 |  |  | model | met |

The excess phase comes from the `integrator_phase` block bench, which opens each integrator on the schematic cells and adds the wiring that the core extracts to its summing nodes and op-amp outputs. The dynamic range is an estimate from `.noise` (ngspice devices are silent in a transient), taken at the code that the bench's own trim search picks. signoff/core.toml adds DRC, LVS, extraction and one row on the core alone (Q at code 7) with its area. The model rows compare the real-number model (model/, run in Icarus by the `model` bench) with the extracted core; the model's own blocks are the schematic cells with the extracted wiring of the summing nodes and op-amp outputs. What stays open is listed, with its reason, in `signoff/pending`: the psr row, which misses at 3.1 to 3.4 uA/V against 0.32 uA/V (a second attempt, an op-amp whose output stage is referred to vss, met it on its schematic but is not finished or drawn), the f0_trim_hold row, where a die trimmed once at 1.2 V and 27 C reads 52.44 kHz at fast with 1.32 V (the specification searches the trim at each corner, and that row is the project's own), the unmet stretch rows (psr_stretch, supply_current_stretch, thd_headroom), and THD at the ss_hot crossing outside CI. The datasheet (doc/datasheet.rst) has the details, the supply current by block, the trim hold, the supply rejection, the sweeps on the model, the tau_b comparison and the error budget.

## Using it

The project needs `signoff`, the project's sign-off command, on PATH, with ngspice, KLayout, Icarus Verilog (iverilog and vvp, for the model) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make gds` | draws the core into build/gds/core.gds |
| `make` | runs the AC and supply benches at the typical corner on the extracted core |
| `make test` | what CI runs: the GDS, the unit tests of the measurement scripts, the own LU.b and wide-metal spacing check of the GDS (layout/check_rules.py), `signoff run` on every configuration in `signoff/`, then the pending list |

`bash .ci/run` installs what the tests use (make, patch, pytest and the klayout Python module), checks that ngspice, KLayout, signoff, iverilog and vvp are on PATH, and then calls `make test`; it prints its wall time and the CPU time of `make test`: 736 s wall and 4173 s of CPU in the fresh-clone run of commit ff2bff2 on an 8-core machine, with an empty HOME. In that run signoff/core.toml ends SIGNOFF PASS and signoff/biquad.toml SIGNOFF OPEN, whose two failing rows, psr and f0_trim_hold, are on the pending list. Longer runs stay outside CI and keep their generated records in `crossings/`: `make crossings` (the shortest benches at six corners that cross the specification's ranges), `make mismatch` (200 samples of biquad_ac at tt, slow and fast), `make thd-offsets` (THD over 200 samples at slow and at fast with 1.08 V), `make taub` (tau_b moved by a load on both op-amp outputs, against the thesis' terms and the model), `make model-sweeps` (the model at all 16 codes, and its THD against amplitude and frequency beside transistor points) and `make model-budget` (the f0 error budget over 30 mismatch samples). `python3 doc/plots.py` (matplotlib, not needed by CI) redraws the plots from a finished sign-off run and those records.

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
