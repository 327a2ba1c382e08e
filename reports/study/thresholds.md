# Switching thresholds, formula against simulation

The sizing deck computes the switching thresholds of nand3_sym_1 and nor3_sym_1 from the equivalent-inverter formulas of Static CMOS Logic Circuits, Section 4.4. V_1 is the threshold with one input switching and the others at the enabling level, and V_n the threshold with every input switching together. The vth testbench finds both by a DC sweep of the extracted netlist at typ_1p20V_25C and slow_1p08V_125C, as the input voltage at which V_out = V_in, so no load and no input slew apply. `make study` wrote this page. It runs `signoff sim signoff/clerva.toml` on the benches vth_nand3_sym_1 and vth_nor3_sym_1, and then `python -m benches.study.tables`, which reads the simulated figures from that run's spec/values.csv and the formula figures from the sizing deck's sizing.json on each extracted netlist. The difference is the simulated threshold less the formula's, in mV, and no limit applies to it.

## nand3_sym_1

nand3_sym_1 is a 3-input NAND with output Y and inputs A, B and C. The inputs that do not switch are held high.

| Corner | Threshold | Formula (V) | Simulated (V) | Difference (mV) |
|---|---|---|---|---|
| typ_1p20V_25C | V_1, A switching | 0.6233 | 0.5767 | -46.5 |
| typ_1p20V_25C | V_1, B switching | 0.6233 | 0.5741 | -49.2 |
| typ_1p20V_25C | V_1, C switching | 0.6233 | 0.5705 | -52.8 |
| typ_1p20V_25C | V_n, all together | 0.6801 | 0.6752 | -4.9 |
| slow_1p08V_125C | V_1, A switching | 0.5546 | 0.5178 | -36.8 |
| slow_1p08V_125C | V_1, B switching | 0.5546 | 0.5169 | -37.7 |
| slow_1p08V_125C | V_1, C switching | 0.5546 | 0.5149 | -39.7 |
| slow_1p08V_125C | V_n, all together | 0.5981 | 0.6077 | +9.6 |

## nor3_sym_1

nor3_sym_1 is a 3-input NOR with output Y and inputs A, B and C. The inputs that do not switch are held low.

The general form of the formulas, which has (V_DD + V_TP), is the judged one and the one that the sizing deck uses. The NOR page of the same section prints V_1 and V_n with (V_DD - V_TP). The deck gives that form's values beside the judged ones, and they are shown here for comparison only.

| Corner | Threshold | General form (V) | NOR page form (V) | Simulated (V) | Difference from general (mV) | Difference from NOR page (mV) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | V_1, A switching | 0.6229 | 0.9872 | 0.6434 | +20.6 | -343.7 |
| typ_1p20V_25C | V_1, B switching | 0.6229 | 0.9872 | 0.6487 | +25.8 | -338.5 |
| typ_1p20V_25C | V_1, C switching | 0.6229 | 0.9872 | 0.6550 | +32.1 | -332.2 |
| typ_1p20V_25C | V_n, all together | 0.5661 | 0.8327 | 0.5480 | -18.1 | -284.7 |
| slow_1p08V_125C | V_1, A switching | 0.5543 | 0.9308 | 0.5925 | +38.2 | -338.3 |
| slow_1p08V_125C | V_1, B switching | 0.5543 | 0.9308 | 0.5956 | +41.3 | -335.2 |
| slow_1p08V_125C | V_1, C switching | 0.5543 | 0.9308 | 0.5991 | +44.9 | -331.7 |
| slow_1p08V_125C | V_n, all together | 0.5100 | 0.7877 | 0.5090 | -1.1 | -278.8 |
