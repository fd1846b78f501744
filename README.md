# Duntra

Duntra is a trimmable second-order Butterworth gm-C low-pass filter with a 2 MHz cutoff, for the baseband channel of a low-IF receiver on SKY130. It runs from 1.4 to 1.6 V over 0 to 70 °C and drives the 2 pF sampling capacitor of the next stage. Four identical transconductors form a two-integrator loop. Each is an NMOS pair with a level-shifted cascode PMOS mirror load, in which source followers drive the gates of the diode and cascode pfets so that the input side drops two saturation voltages instead of two gate voltages. Each diode pair sits in an n-well tied to its own diode node, which lowers the pfet threshold where the drop is largest and so holds the level shift over process and temperature. A 5-bit current DAC scales all four tail currents together to trim the cutoff, and a source follower buffers the output.

## 1. Block diagram

The blocks and the signal path are shown below.

```
                   +-----+  int         +-----+  lp
   in  ----------->|+ gm1|----+-------->|+ gm3|----+------+----[out_buffer]---> out
   vcm ----------->|-    |    |   vcm ->|-    |    |      |                      2 pF
                   +-----+    |         +-----+    |      |
                   +-----+    |         +-----+    |      |
   lp  ----------->|- gm2|----+   lp -->|- gm4|----+      |
   vcm ----------->|+    |    |   vcm ->|+    |           |
                   +-----+    C1        +-----+           C2
                              3.67 pF                     1.18 pF

   iref --->[bias_gen]--- nref ---->[trim_dac]--- tail1..tail4 ---> gm1..gm4
                      \-- nbs  ---> follower sinks of gm1..gm4
   trim0..trim4 ------------------->[trim_dac]
```

## 2. Results

Every figure below comes from run S1, `signoff run signoff/duntra.toml` on 2026-12-25. In that run the four transconductors are the netlist that Magic extracts from the drawn core (capacitance only), with the well junctions of `spice/ota_wells.sp` beside each, and the bias generator, trim DAC and buffer are schematics. The source column says "extracted" for that arrangement. signoff itself labels every row of this configuration "on the schematic" and writes `schematic` in its values.csv, because it names a row by the configuration's kind and not by what `cells.spice` holds, so that label also covers the extracted core here. The drawn core alone passes run S2, `signoff run signoff/ota.toml`, with zero DRC errors, an LVS match and an area of 3128 µm². The model_agreement row compares the filter built from the Verilog-A transconductor, characterised on the extracted core at the same corner and code, with the transistors. Rows marked as the project's own are not in the specification. The worst value of a row is the one nearest its limit over the corners, temperatures and samples that the row names. Each of the five corners runs at its own supply and temperature, so a row run at the corners alone leaves out the crossings of process with the other ends of those ranges. The Duntra datasheet gives the pins, ratings, operating conditions, characteristics over the corners, curves, trim procedure, error budget and the behaviour with bad inputs.

| Row | Limit | tt | Worst corner and value | Source | Status |
|---|---|---|---|---|---|
| cutoff_trimmed | 1.92 to 2.08 MHz | 1.985 MHz (code 9) | 2.029 MHz at sf_cold | extracted | met |
| cutoff_code0 | at most 1.8 MHz, 0 and 70 °C | 1.427 MHz at 0 °C | 1.688 MHz at ff_hot, 0 °C | extracted | met |
| cutoff_code31 | at least 2.2 MHz, 0 and 70 °C | 2.686 MHz at 70 °C | 2.293 MHz at ss_cold, 70 °C | extracted | met |
| passband_gain | −1 to 1 dB | −0.290 dB | −0.311 dB at sf_cold | extracted | met |
| peaking | at most 0.5 dB | 0.0006 dB | 0.0093 dB at ff_hot | extracted | met |
| thd | at most −40 dB | −46.4 dB | −45.4 dB at sf_cold | extracted | met |
| noise | at most 200 µV | 143.6 µV | tt only | extracted | met |
| supply_current | at most 130 µA | 44.8 µA | tt only | extracted | met |
| q_typical | 0.672 to 0.742 | 0.715 | tt only | extracted | met |
| stopband | at least 20 dB | 26.9 dB | 25.4 dB at ss_cold | extracted | met |
| passband_gain_mismatch | −1 to 1 dB, 10 samples | −0.451 dB (worst sample) | tt samples only | extracted | met |
| thd_mismatch | at most −40 dB, 10 samples | −44.4 dB (worst sample) | tt samples only | extracted | met |
| headroom | at most 1.4 V, 0 and 70 °C | 1.34 V at 0 °C | 1.38 V at sf_cold, 0 °C | extracted | met |
| mirror_stability | at most 1 dB | 0.012 dB | 0.016 dB at ff_hot | extracted | met |
| level_shift_loops | at most 10 % | 0 % | 0 % at every corner | extracted | met |
| startup | at most 100 µs | 34.9 µs | 39.7 µs at ss_cold | extracted | met |
| model_agreement | −3 to 3 % | +0.054 % (code 9) | +0.118 % at sf_cold | model against extracted | met |
| calibrated_cutoff, calibrated_cutoff_mismatch | 1.92 to 2.08 MHz | not built | not built | | open (pending) |
| logic_bench, logic_reset, logic_routing, logic_slack_slow, logic_slack_fast | as locked | not built | not built | | open (pending) |
| pfet_saturation (project's own) | at least 0 mV | 92.5 mV | 19.5 mV at fs_hot | extracted | met |
| cascode_diode_saturation (project's own) | at least 20 mV | 166.3 mV | 22.1 mV at fs_hot | extracted | met |
| follower_subthreshold (project's own) | at least 0 mV | 46.3 mV | 39.0 mV at fs_hot | extracted | met |
| mirror_stress (project's own) | at most 2 %, codes 0 and 31 | 0.060 % | 0.644 % at fs_hot | finger-level schematic with drawn sa and sb | met |
| input_pins (project's own) | at most 5 mV | under 0.001 mV | 0.0002 mV at ff_hot | schematic | met |
| thd_500k (project's own) | at most −40 dB | −36.3 dB | −35.9 dB at sf_cold (−39.3 dB at fs_hot, the best) | extracted | missed at every corner (pending) |
| offset_sigma (stretch) | at most 5 mV | 3.44 mV, 30 samples | tt samples only | extracted | met |
| thd_stretch (stretch) | at most −46 dB | −46.4 dB | −45.4 dB at sf_cold | extracted | missed at sf_cold, and at 0 °C on ff, tt and fs transistors (Duntra design review, finding 43) |
| headroom_stacked_rival (stretch) | at least 1.4 V, ss_cold | not judged | 1.61 V (no good supply) at ss_cold | schematic rival | met |
| level_shift_loops_drawn (drawn ota alone) | at most 10 % | 0 % | 0 % at every corner | extracted | met (run S2) |

The planted circuit faults sink_divider_one_unit and damping_tail_short_unit fail the headroom and model_agreement rows in run S1, and the planted layout fault bypass_plate_on_d2 fails LVS in run S2. Run S1 ends with `SIGNOFF OPEN duntra`: every item that fails is in the pending list, which holds the rows of the start-up calibration loop (not built yet) and the thd_500k row of the project's own, missed at every corner after three recorded attempts. The THD stretch row, missed at sf_cold and at 0 °C on ff, tt and fs transistors, is printed and gates nothing. The thinnest margins are those of M1 at fs_hot, 70 °C, code 0 and 1.6 V (19.5 mV over the 50 mV that the saturation rows add), M4 at the same point (22.1 mV) and THD, which comes nearer its limit at 0 °C on ff transistors than at any of the five corners (Duntra design review, finding 43). The Duntra design notes give the device table per corner, the walls, the loop phase margins, the common-mode window, the distortion attempts, every sizing tried and the design failures. The Duntra range crossings page gives the shortest benches at the crossings of the specified ranges.

## 3. Use

The flow steps are make targets, listed in the following table.

| Command | Does |
|---|---|
| `make layout` | draws the transconductor core with Magic into `build/gds/ota.gds`, which every sign-off run reads |
| `make views` | writes the generated netlists again into `build/views`, for the sign-off's rebuilt check |
| `make sim` | trimmed AC response at tt, with its figures printed, after building the GDS that it reads |
| `make test` | the measurement tests, then the GDS, the generated views and the compiled model if they are out of date, then `signoff run` on every configuration, then the pending list |
| `make png` | the layout picture `doc/ota_layout.png` |
| `make wells` | areas and perimeters of the drawn wells, for `spice/ota_wells.sp` |
| `make pair-drc` | two cores abutted side by side and flipped edge to like edge, checked by Magic's full rules and the kit's KLayout deck, outside CI |
| `make loop-margins` | phase margins of both level-shifter loops at the five corners, outside CI |
| `make crossings` | shortest benches at the crossings of the specified ranges, writing the Duntra range crossings page, outside CI |
| `make curves` | trimmed response at the five corners, drawn into `doc/response.png`, outside CI |
| `make thd-curves` | THD against tone frequency (50 kHz to 1 MHz) and amplitude (50 to 200 mVpp) at tt and sf_cold, drawn into `doc/thd.png` with the table `doc/thd.rst`, outside CI |
| `make tables` | result and characteristics tables of the sign-off run in `build/signoff/duntra`, written to `doc/results.rst`, `doc/characteristics.rst` and `doc/range_margins.rst` (`RUN=S1` names the run) |
| `make model` | the Verilog-A transconductor compiled by OpenVAF into `build/model/ota.osdi` (the model bench compiles its own copy in its run folder) |
| `make sweep` | the model's cutoff at all 32 codes at every corner and at 0, 27 and 70 °C, writing `doc/sweep.csv`, `doc/sweep.png` and `doc/sweep.rst`, outside CI |
| `make bad-inputs` | the filter with a missing or shifted reference, a trim pin at mid-supply and vcm outside its window at the five corners, writing the bad inputs page, outside CI |

`make bench BENCH=thd CORNER=ss_cold` runs one bench at one corner. `.ci/run` installs the Debian packages that it needs, runs `make layout views model` and `make test`, and ends with the summary lines of the three test runners.

The project needs these tools on the path:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off of every row at every corner, DRC, LVS and extraction of the drawn core |
| `ngspice` | every simulation, called by signoff and by the tests |
| `magic` | the layout script, with the kit under `$PDK_ROOT` (default `/opt/pdk`) |
| `tclsh` | the measurement tests, the netlist generators and the model benches |
| `openvaf` | the Verilog-A transconductor, compiled for ngspice |
| `gnuplot` (Debian package gnuplot-nox) | the curves of the datasheet, outside CI |
| `make`, `patch` | flow steps and planted faults |
| `$PYTHON_EXE` with the klayout module | the layout picture and the well areas, outside CI |
| `klayout` | the kit's DRC deck in `make pair-drc`, outside CI |

The plot targets check for gnuplot before they simulate and replace a picture only once the new one is whole. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is in the pending list, which `make test` prints.

## 4. Files

The project is laid out as follows.

| Path | Holds |
|---|---|
| `model/` | the Verilog-A transconductor `ota.va` and `ota_model.sp`, which places it in the ota's subcircuit |
| `spice/` | one subcircuit a block: `ota`, `bias_gen`, `trim_dac`, `out_buffer`, the top `duntra`, and `ota_wells`, the well junctions placed beside every ota |
| `layout/` | the Magic script of the transconductor core, its finger plan, and the scripts for its picture, well areas and abutment check |
| `benches/` | ngspice decks, one a bench, the shared fixture, and the design runs of `benches/design.toml` that CI does not run |
| `benches/measure/` | measurement includes (trim search, response and Q fit, THD, settling, lowest good supply, least margin, peaking, loop overshoot, loop margin, replica choice, mean supply current, node levels against the rails, gain at one frequency, cutoff against a 100 Hz gain, copy error of a mirror) and the model's parameter fit `characterise.tcl` |
| `tests/` | test decks of the measurement includes, test inputs of the parameter fit and of the table generator, known misses and planted faults |
| `signoff/` | sign-off configurations of the filter and the drawn core, the locked limits and the pending list |
| `doc/` | Duntra datasheet, Duntra design notes, Duntra design review, Duntra range crossings, the layout picture, the bad inputs page, the response curve, the THD curves, the code sweep and the result tables, with their scripts `curves.tcl` and `thd_curves.tcl` (sharing `plot_runs.tcl`) and `tables.tcl` |

`spice/trim_dac.sp` is generated by `tclsh spice/trim_dac.tcl` and is not edited by hand. The unit arrays in `spice/bias_gen.sp` and `spice/out_buffer.sp` are written by `spice/units.tcl`, whose command line stands above each array. The rest of those two files is hand-written. `benches/ota_replica.sp` is generated from `spice/ota.sp` by `tclsh benches/ota_replica.tcl`, `benches/ota_fingers.sp` from `spice/ota.sp` and the finger plan `layout/finger_plan.tcl` by `tclsh benches/ota_fingers.tcl`, the probed transconductor of the loop-margin runs is written at run time by `benches/probe_ota.tcl`, `doc/crossings.rst` is written by `make crossings`, `doc/response.png` by `make curves`, `doc/thd.png` and `doc/thd.rst` by `make thd-curves`, `doc/results.rst`, `doc/characteristics.rst` and `doc/range_margins.rst` by `make tables`, `doc/bad_inputs.rst` by `make bad-inputs` (`benches/bad_inputs.tcl`), and `doc/sweep.csv`, `doc/sweep.png` and `doc/sweep.rst` by `make sweep` (`benches/sweep.tcl`). The model benches write their decks' steps and the netlist without the ota into their run folders at run time.
