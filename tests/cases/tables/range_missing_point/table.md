| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff after trim | at least 1.92, at most 2.08 | 2.05 | MHz | ff_hot | 1.96 | 2.05 | met on the schematic |
| Cutoff at code 0 | at most 1.8 | 1.7 | MHz | ff_hot temp=0.0 | 1.1 | 1.7 | met on the schematic |
| Cutoff at code 31 | at least 2.2 | 2.6 | MHz | tt temp=70.0 | 2.6 | 3.7 | met on the schematic |
| Output noise | at most 200 | 150 | uV | tt | 150 | 150 | met on the schematic |
| Passband gain in every sample | at least -1, at most 1 | -0.45 | dB | tt sample 2 | -0.45 | -0.1 | met on the schematic |
| Loop overshoot | at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |
| Settling time | at most 100 | 37.5 | us | ss_cold | 12 | 37.5 | met on the schematic |
| Model cutoff error | at least -3, at most 3 |  | % |  |  |  | not measured |
| Offset sigma | at most 5 | 3.15 | mV | tt, sigma of 30 samples | 3.15 | 3.15 | met on the schematic (stretch) |
| Least pfet margin | at least 0 | 2.5 | mV | ff_hot | 2.5 | 80 | met on the schematic |
| Transconductance peaking | at most 1 | 0.03 | dB | ss_cold | 0.02 | 0.03 | met on the schematic |
