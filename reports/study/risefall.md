# Rise and fall delay ratio, formula against simulation

The sizing deck predicts the delay ratio t_pLH/t_pHL of nand3_sym_1 and nor3_sym_1 from the step-input delay formulas of Static CMOS Logic Circuits, Section 4.4, once with the Elmore correction of its stacks and once without. The risefall testbench simulates the extracted netlist at typ_1p20V_25C and slow_1p08V_125C with each input switching alone and then with every input switching together, and the output carries the load of the sizing deck's prediction (10 fF). The specification's row states the conditions as "sizing deck's predicted rise/fall delay ratio against the simulated one, at 10 fF and a 0.1 ns input slew". `make study` wrote this page. It runs `signoff sim signoff/clerva.toml` on the benches risefall_nand3_sym_1 and risefall_nor3_sym_1, and then `python -m benches.study.tables`, which reads the simulated figures from that run's spec/values.csv and the formula figures from the sizing deck's sizing.json on each extracted netlist. The error is (predicted - simulated) / simulated.

## Verdict

The judged figure is the largest |error| of the corrected prediction over the single inputs, at each corner. Its limit comes from the rows risefall_prediction_nand3_sym_1 and risefall_prediction_nor3_sym_1 of signoff/clerva.limits.toml. The binding row column is the figure that the testbench printed, which agrees with the one recomputed from the delays and the deck's ratios within rounding.

| Gate | Corner | Load (fF) | Worst input | Judged error (%) | Binding row (%) | Limit (%) | Result |
|---|---|---|---|---|---|---|---|
| nand3_sym_1 | typ_1p20V_25C | 10 | A | 14.76 | 14.76 | 15 | met |
| nand3_sym_1 | slow_1p08V_125C | 10 | A | 15.66 | 15.66 | 15 | missed |
| nor3_sym_1 | typ_1p20V_25C | 10 | C | 13.36 | 13.36 | 15 | met |
| nor3_sym_1 | slow_1p08V_125C | 10 | C | 16.55 | 16.55 | 15 | missed |

These are listed misses:

- nand3_sym_1 misses the limit at slow_1p08V_125C. With input A switching, the corrected prediction of 0.8416 is 15.66 % below the simulated ratio of 0.9979, and the limit is 15 %.
- nor3_sym_1 misses the limit at slow_1p08V_125C. With input C switching, the corrected prediction of 0.7776 is 16.55 % below the simulated ratio of 0.9318, and the limit is 15 %.

## nand3_sym_1

nand3_sym_1 is a 3-input NAND with output Y and inputs A, B and C. The inputs that do not switch are held high.

| Corner | Switching | t_pLH (ps) | t_pHL (ps) | Simulated ratio | Predicted, Elmore | Error, Elmore (%) | Predicted, no correction | Error, no correction (%) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A | 120.48 | 114.82 | 1.0493 | 0.8944 | -14.76 | 0.8944 | -14.76 |
| typ_1p20V_25C | B | 126.85 | 120.99 | 1.0485 | 0.9150 | -12.73 | 0.8944 | -14.69 |
| typ_1p20V_25C | C | 132.20 | 122.77 | 1.0768 | 0.9548 | -11.33 | 0.8944 | -16.94 |
| typ_1p20V_25C | all together | 71.36 | 139.22 | 0.5126 | 0.2780 | -45.77 | 0.2981 | -41.84 |
| slow_1p08V_125C | A | 167.46 | 167.81 | 0.9979 | 0.8416 | -15.66 | 0.8416 | -15.66 |
| slow_1p08V_125C | B | 176.92 | 179.73 | 0.9844 | 0.8612 | -12.51 | 0.8416 | -14.50 |
| slow_1p08V_125C | C | 184.79 | 185.12 | 0.9982 | 0.8991 | -9.93 | 0.8416 | -15.69 |
| slow_1p08V_125C | all together | 91.60 | 201.13 | 0.4554 | 0.2613 | -42.62 | 0.2805 | -38.40 |

## nor3_sym_1

nor3_sym_1 is a 3-input NOR with output Y and inputs A, B and C. The inputs that do not switch are held low.

| Corner | Switching | t_pLH (ps) | t_pHL (ps) | Simulated ratio | Predicted, Elmore | Error, Elmore (%) | Predicted, no correction | Error, no correction (%) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A | 144.10 | 143.54 | 1.0039 | 0.9008 | -10.27 | 0.9008 | -10.27 |
| typ_1p20V_25C | B | 152.97 | 153.52 | 0.9964 | 0.8736 | -12.33 | 0.9008 | -9.59 |
| typ_1p20V_25C | C | 153.44 | 160.97 | 0.9533 | 0.8260 | -13.36 | 0.9008 | -5.50 |
| typ_1p20V_25C | all together | 168.79 | 80.22 | 2.1041 | 2.9720 | +41.25 | 2.7025 | +28.44 |
| slow_1p08V_125C | A | 210.80 | 217.94 | 0.9672 | 0.8476 | -12.37 | 0.8476 | -12.37 |
| slow_1p08V_125C | B | 226.99 | 234.83 | 0.9666 | 0.8221 | -14.95 | 0.8476 | -12.31 |
| slow_1p08V_125C | C | 230.55 | 247.42 | 0.9318 | 0.7776 | -16.55 | 0.8476 | -9.03 |
| slow_1p08V_125C | all together | 242.49 | 109.51 | 2.2144 | 2.7947 | +26.21 | 2.5429 | +14.83 |
