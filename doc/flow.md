# Slice logic through the stock flow

Written by `python -m caylo.flow record` (`make flow`) from the runs in `build/flow`. Do not edit by hand.

The slice logic goes through the kit's stock OpenROAD flow in two levels. One lane (`caylo_lane`) is synthesised, placed, routed and abstracted once, and the slice (`caylo_slice`) places sixteen copies of it in two rows of eight around the register block and routes the whole. Each level is timed alone at the kit's slow and fast libraries, with the 5 % derate of its constraints, after extraction. A level whose setup slack after its clock tree lies more than 100 ps below zero is not routed.

The flow does not run in CI. The clean run below took 1.3 CPU hours in the flow's steps, most of it in the detailed router's pin access and first passes over the lane's asap7 cells, and CI's budget of 3 CPU hours does not leave that much beside the lane's benches (failure notes, flow inside the sign-off run). The flow rows stand in `signoff/pending` with the figures below.

## Runs

| Run | Commit | Planted fault | Threads | CPU of the steps (s) | Result |
|---|---|---|---|---|---|
| clean | 0bf9259 | none | 6 | 4761 | finished, the slice stopped after its clock tree |
| fault | c2c8b0b | tests/faults/flow_crossing_bound_ns.patch | 2 | 178 | stopped after the lane's clock tree, lane macro only |

The slice level was placed, but its worst setup slack after the clock tree was -400 ps at the slow library with wires estimated, so it was not routed. The setup row takes that figure, and the other rows and the tables below are the lane macro's, each from its routed layout.

## Rows

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| `flow_setup_slack` | `flow.setup_slack_ns` | -0.4005 | ≥ 0 ns | **not met** |
| `flow_hold_slack` | `flow.hold_slack_ns` | 0.006654 | ≥ 0 ns | met by the lane; the slice not routed |
| `flow_violations` | `flow.route_violations` | 0 | ≤ 0 | met by the lane; the slice not routed |

## Size

| Figure | Value |
|---|---|
| Standard cells of one lane | 10359 |
| Cell area of one lane (µm²) | 1375 |
| Core area of one lane (µm²) | 2476 |

## Slack by level and corner

| Level | Corner | Worst setup slack (ps) | Worst hold slack (ps) |
|---|---|---|---|
| lane | slow | 5.8 | 42.9 |
| lane | fast | 294.3 | 6.7 |

- the lane: setup set by the lane slow corner, hold by the lane fast corner
- the placed slice misses setup by 400 ps after its clock tree, more than routing was seen to move it (100 ps), so it was not routed

## Planted fault

With `tests/faults/flow_crossing_bound_ns.patch` applied to a copy, the run stopped after the lane's clock tree with a worst setup slack of -0.3629 ns at the slow library, wires estimated, so the row `flow_setup_slack` caught it.
