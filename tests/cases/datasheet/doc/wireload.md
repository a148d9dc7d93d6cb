# Wire loads doubled

Written by `python -m caylo.records wireload` (`make wireload`). Do not edit by hand.

The eye and slicer benches ran at tt, ss and ff with cwire = 0.30 fF on every local net and the clock trunk's wire capacitance doubled with it. Nothing analog is drawn on ASAP7, so this stands for the layout step. Every figure is from the schematic. The limits given are the specification's, which hold at the nominal wire load; at doubled load only the stretch row on eye width (0.45 UI at ss) applies.

Commands, with their exit status:

- `signoff sim signoff/caylo.toml eye --corner tt,ss,ff --out build/records/wireload-eye -j 8 --at cwire=3e-16` (0)
- `signoff sim signoff/caylo.toml slicer --corner tt,ss,ff --out build/records/wireload-slicer -j 8 --at cwire=3e-16` (0)

## Eye at the receive pad

| Corner | Height (mV) | Width (UI) | Quiet height (mV) | Crosstalk loss (mV) | Bits | CPU (s) | Run |
|---|---|---|---|---|---|---|---|
| tt | 101.6 | 0.884 | 103.4 | 1.8 | 128 | 211 | ran |
| ss | 78.4 | 0.828 | 84.3 | 5.9 | 128 | 204 | ran |
| ff | 112.6 | 0.900 | 110.6 | -2.0 | 128 | 209 | ran |

## Slicer offset

| Corner | Raw offset, worst (mV) | Residual after trim, worst (mV) | Sigma (mV) | Seeds | CPU (s) | Run |
|---|---|---|---|---|---|---|
| tt | 17.7 | 2.40 | 8.0 | 20 | 89 | ran |
| ss | 16.9 | 2.03 | 8.2 | 20 | 91 | ran |
| ff | 19.9 | 2.74 | 7.7 | 20 | 90 | ran |

## Against the limits

- crosstalk loss at tt 1.8 mV against 30 mV: met
- eye width at ss 0.828 UI against the stretch 0.45 UI: met
- eye height at ss 78.4 mV against 60 mV: met
- crosstalk loss at ss 5.9 mV against 30 mV: met
- crosstalk loss at ff -2.0 mV against 30 mV: met
- residual offset at tt 2.40 mV against 8 mV: met
- residual offset at ss 2.03 mV against 8 mV: met
- residual offset at ff 2.74 mV against 8 mV: met
