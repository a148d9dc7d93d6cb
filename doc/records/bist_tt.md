# Built-in self-test of lane 5 at tt

Written by `python -m caylo.bist --lane 5 --corner tt` (`make bist`). Do not edit by hand.

The slice logic ran in Icarus on the link model with the committed block figures of tt. Lane 5 was enabled alone and trained, then checked PRBS31, then scanned the margin map of slicer 0 every 2 delay codes and every 2 reference codes. Every figure is from the model. Openings are counted in codes of the scanned grid.

## Run

| Item | Value |
|---|---|
| Command | `python -m caylo.bist --lane 5 --corner tt` |
| Commit | c24e1d6 |
| Tree | clean |
| Training | done, trained, no flag |
| Scan | finished |

## Figures

| Figure | Value | Unit |
|---|---|---|
| bist.trained | 1 |  |
| bist.train_us | 12.260 | us |
| bist.reference_code0 | 28 |  |
| bist.reference_code1 | 29 |  |
| bist.reference_code2 | 23 |  |
| bist.reference_code3 | 24 |  |
| bist.delay_code_i | 26 |  |
| bist.delay_code_q | 26 |  |
| bist.bit_slip | 15 |  |
| bist.gearbox_phase | 0 |  |
| bist.prbs31_errors | 0 |  |
| bist.prbs31_bits | 65184 |  |
| bist.map_slicer | 0 |  |
| bist.map_delay_codes_scanned | 32 |  |
| bist.map_delay_codes_passing | 29 |  |
| bist.map_widest_reference_opening | 35 |  |
| bist.map_widest_at_delay_code | 30 |  |
| bist.map_reference_opening_at_trained | 29 |  |
| bist.map_delay_opening_at_trained | 22 |  |
| bist.delay_step_breaches | 0 |  |
| bist.cpu_s | 48.8 | s |
