# Lane at both temperature ends

Written by `python -m caylo.records lane-all` (`make lane-all`). Do not edit by hand.

The transistor lane ran PRBS7 on the codes that the logic trained on the model, at tt, ss and ff, each at -40 C and at 125 C with the corner's supply and passives. Every figure is from the schematic (block characterisation, training on the model, then the transistor deck). A run passes here when it compared at least 127 bits with no error.

Command: `signoff sim signoff/caylo.toml lane --corner tt,ss,ff --out build/records/lane-all -j 8 --at temp=-40,125` (exit status 0).

| Corner | Temp (C) | Bits | Errors | Eye height (mV) | Eye width (UI) | Reference codes | Delay I, Q | Model error, height / width (%) | Energy (pJ/bit) | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 144 | 0 | 105.6 | 0.884 | 27, 27, 28, 28 | 38, 38 | 0.6 / 5.4 | 0.292 | 1176 | pass |
| tt | 125 | 144 | 0 | 96.4 | 0.872 | 28, 28, 28, 27 | 21, 21 | 0.6 / 5.0 | 0.317 | 1131 | pass |
| ss | -40 | 144 | 0 | 92.0 | 0.868 | 27, 27, 27, 28 | 33, 33 | 0.5 / 6.0 | 0.227 | 1160 | pass |
| ss | 125 | 144 | 0 | 78.2 | 0.828 | 27, 28, 27, 28 | 35, 35 | 3.0 / 6.8 | 0.246 | 1113 | pass |
| ff | -40 | 144 | 0 | 112.9 | 0.896 | 28, 28, 28, 28 | 34, 34 | 1.5 / 4.9 | 0.384 | 1193 | pass |
| ff | 125 | 144 | 0 | 106.3 | 0.884 | 28, 27, 28, 27 | 43, 44 | 1.7 / 4.5 | 0.417 | 1132 | pass |

## Re-centre after drift

Each run also characterised the blocks at the other end of the temperature range, trained the slice's 16 lanes and a nominal lane there on the model, re-centred them at the run's own temperature, and ran the transistor lane on the nominal lane's re-centred codes (model, then schematic). Slicers outside count those of the 16 lanes outside their opening at an estimated 1e-12, with the codes held and after the re-centre; the drift tolerance is the change from the training temperature at which the first of them leaves it with the codes held, > where none leaves. A run passes here when all 16 lanes re-centred, none outside, and the transistor lane compared at least 127 bits with no error.

| Corner | Temp (C) | Trained at (C) | Re-centre (us) | Re-centred / fell back | Slicers outside, held / re-centred | Drift tolerance (C) | Bits | Errors | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 125 | 2.38 | 16 / 0 | 1 / 0 | 59.2 | 144 | 0 | pass |
| tt | 125 | -40 | 2.00 | 16 / 0 | 4 / 0 | 61.8 | 144 | 0 | pass |
| ss | -40 | 125 | 2.26 | 16 / 0 | 0 / 0 | 39.4 | 144 | 0 | pass |
| ss | 125 | -40 | 1.92 | 16 / 0 | 0 / 0 | 48.7 | 144 | 0 | pass |
| ff | -40 | 125 | 2.53 | 16 / 0 | 57 / 0 | 72.1 | 144 | 0 | pass |
| ff | 125 | -40 | 2.36 | 16 / 0 | 60 / 0 | 76.7 | 144 | 0 | pass |

## Failures

None.
