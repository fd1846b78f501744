# Duntra

Duntra is a trimmable second-order Butterworth gm-C low-pass filter with a 2 MHz cutoff, for the baseband channel of a low-IF receiver on SKY130. It runs from 1.4 to 1.6 V over 0 to 70 °C and drives the 2 pF sampling capacitor of the next stage. Four identical transconductors form a two-integrator loop. Each is an NMOS pair with a level-shifted cascode PMOS mirror load, in which source followers drive the gates of the diode and cascode pfets so that the input side drops two saturation voltages instead of two gate voltages. A 5-bit current DAC scales all four tail currents together to trim the cutoff, and a source follower buffers the output.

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
                              4.8 pF                      1.8 pF

   iref --->[bias_gen]--- nref ---->[trim_dac]--- tail1..tail4 ---> gm1..gm4
                      \-- nbs  ---> follower sinks of gm1..gm4
   trim0..trim4 ------------------->[trim_dac]
```

## 2. Results

Every figure below comes from run S1 of the Duntra design notes (`signoff run signoff/duntra.toml`, 2026-12-25), on the schematic with the kit's models. No layout has been drawn or extracted, and the Verilog-A model is not built yet. A row is open when it misses at some corner, and every open row stands in the pending list with its best figure. The two rows marked as the project's own are not in the specification. They hold the pfet saturation margins of the headroom bench on their own.

| Row | Limit | tt | Worst corner and value | Source | Status |
|---|---|---|---|---|---|
| cutoff_trimmed | 1.92 to 2.08 MHz | 2.003 MHz (code 11) | no value at sf_cold, 1.985 MHz at ss_cold | schematic | open |
| cutoff_code0 | at most 1.8 MHz, 0 and 70 °C | 1.342 MHz at 0 °C | 1.555 MHz at ff_hot, 0 °C | schematic | met |
| cutoff_code31 | at least 2.2 MHz, 0 and 70 °C | 2.684 MHz at 70 °C | 0.411 MHz at sf_cold, 0 °C | schematic | open |
| passband_gain | −1 to 1 dB | −0.326 dB | no value at sf_cold, −0.336 dB at ff_hot | schematic | open |
| peaking | at most 0.5 dB | 0.004 dB | no value at sf_cold, 0.004 dB elsewhere | schematic | open |
| thd | at most −40 dB | −47.5 dB | no value at sf_cold, −45.9 dB at fs_hot | schematic | open |
| noise | at most 200 µV | 105.5 µV | tt only | schematic | met |
| supply_current | at most 130 µA | 48.9 µA | tt only | schematic | met |
| q_typical | 0.672 to 0.742 | 0.703 | tt only | schematic | met |
| stopband | at least 20 dB | 23.28 dB | no value at sf_cold, 23.18 dB at ss_cold | schematic | open |
| passband_gain_mismatch | −1 to 1 dB, 10 samples | −0.643 dB (worst sample) | tt samples only | schematic | met |
| thd_mismatch | at most −40 dB, 10 samples | −43.6 dB (worst sample) | tt samples only | schematic | met |
| headroom | at most 1.4 V | 1.33 V | 1.61 V (no good supply) at ff_hot and fs_hot | schematic | open |
| pfet_saturation (project's own) | at least 0 mV | 81.1 mV | −30.1 mV at fs_hot | schematic | open |
| cascode_diode_saturation (project's own) | at least 0 mV | 184.9 mV | −11.8 mV at fs_hot | schematic | open |
| mirror_stability | at most 1 dB | 0.008 dB | 4.50 dB at sf_cold | schematic | open |
| startup | at most 100 µs | 36.3 µs | 41.5 µs at ss_cold | schematic | met |
| model_agreement | −3 to 3 % | not built | not built | none | open |
| offset_sigma (stretch) | at most 5 mV | 4.78 mV, 30 samples | tt samples only | schematic | met |
| thd_stretch (stretch) | at most −46 dB | −47.5 dB | no value at sf_cold, −45.9 dB at fs_hot | schematic | missed at fs_hot, not measured at sf_cold |
| headroom_stacked_rival (stretch) | at least 1.4 V, ss_cold | not judged | 1.61 V at ss_cold | schematic | met |

The filter does not work at sf_cold. The cutoff there peaks at 1.45 MHz at code 5, because the level-shifted load takes about 1.0 V of the 1.4 V supply and leaves the pair in triode. At fs_hot the same load leaves M1 and M4 with less than the saturation margin that the headroom row asks for. The Duntra design notes, section 5, give the walls, the device table per corner and every sizing tried.

## 3. Use

Two commands cover the work:

| Command | Does |
|---|---|
| `make sim` | trimmed AC response at tt, with its figures printed |
| `make test` | the measurement tests, then `signoff run` on every configuration, then the pending list |

`make bench BENCH=thd CORNER=ss_cold` runs one bench at one corner. `.ci/run` installs the Debian packages that it needs, runs `make test`, and ends with the tests' summary line.

The project needs these tools on the path:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off of every row at every corner |
| `ngspice` | every simulation, called by signoff and by the tests |
| `tclsh` | the measurement tests and the netlist generators |
| `make`, `patch` | flow steps and planted faults |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is in the pending list, which `make test` prints.

## 4. Files

The project is laid out as follows.

| Path | Holds |
|---|---|
| `spice/` | one subcircuit a block: `ota`, `bias_gen`, `trim_dac`, `out_buffer` and the top `duntra` |
| `benches/` | ngspice decks, one a bench, and the shared fixture |
| `benches/measure/` | measurement includes (trim search, response, THD, settling, lowest good supply, peaking) |
| `tests/` | test decks of the measurement includes, known misses and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | Duntra design notes and Duntra design review |

`spice/trim_dac.sp` is generated by `tclsh spice/trim_dac.tcl` and is not edited by hand. The unit arrays in `spice/bias_gen.sp` and `spice/out_buffer.sp` are written by `spice/units.tcl`, whose command line stands above each array. The rest of those two files is hand-written.
