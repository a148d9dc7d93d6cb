# Lane at both temperature ends

Written by `python -m caylo.records lane-all` (`make lane-all`). Do not edit by hand.

The transistor lane ran PRBS7 on the codes that the logic trained on the model, at tt, ss and ff, each at -40 C and at 125 C with the corner's supply and passives. Every figure is from the schematic (block characterisation, training on the model, then the transistor deck). A run passes here when it compared at least 127 bits with no error.

Command: `signoff sim signoff/caylo.toml lane --corner tt,ss,ff --out build/records/lane-all -j 8 --at temp=-40,125` (exit status 0).

| Corner | Temp (C) | Bits | Errors | Eye height (mV) | Eye width (UI) | Reference codes | Delay I, Q | Model error, height / width (%) | Energy (pJ/bit) | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 144 | 0 | 105.4 | 0.888 | 28, 27, 27, 28 | 12, 13 | 0.8 / 5.0 | 0.291 | 1076 | pass |
| tt | 125 | 144 | 0 | 96.5 | 0.872 | 27, 27, 27, 27 | 21, 21 | 0.5 / 5.0 | 0.317 | 1043 | pass |
| ss | -40 | 144 | 0 | 91.9 | 0.868 | 27, 28, 27, 27 | 33, 33 | 0.5 / 6.0 | 0.227 | 1099 | pass |
| ss | 125 | 144 | 0 | 77.9 | 0.832 | 28, 28, 28, 27 | 13, 14 | 3.4 / 6.2 | 0.245 | 1079 | pass |
| ff | -40 | 144 | 0 | 112.9 | 0.896 | 28, 28, 28, 28 | 34, 34 | 1.5 / 4.5 | 0.384 | 1071 | pass |
| ff | 125 | 144 | 0 | 107.4 | 0.884 | 28, 28, 28, 28 | 19, 20 | 0.7 / 4.5 | 0.415 | 1057 | pass |

## Failures

None.
