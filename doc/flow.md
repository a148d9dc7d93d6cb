# Slice logic through the stock flow

Written by `python -m caylo.flow record` (`make flow`) from the runs in `build/flow`. Do not edit by hand.

The slice logic goes through the kit's stock OpenROAD flow in two levels. One lane (`caylo_lane`) is synthesised, placed, routed and abstracted once, and the slice (`caylo_slice`) places sixteen copies of it in two rows of eight around the register block and routes the whole. Each level is timed alone at the kit's slow and fast libraries, with the 5 % derate of its constraints, after extraction. Every figure below comes from a routed layout.

The flow does not run in CI. The clean run below took 1.1 CPU hours in the flow's steps, most of it in the detailed router's pin access and first pass over the asap7 cells, which would not fit beside the lane's benches in CI's budget of 3 CPU hours. The flow rows stand in `signoff/pending` with the figures below.

## Runs

| Run | Commit | Planted fault | Threads | CPU of the steps (s) | Result |
|---|---|---|---|---|---|
| clean | 2b01403 | none | 4 | 3884 | finished, lane macro only |
| fault | f4b1883 | tests/faults/flow_crossing_bound_ns.patch | 2 | 3411 | finished, lane macro only |

The clean run stopped after the lane macro, so its figures bound the slice's from one side only: a row that the lane misses, the slice misses too, and a row that the lane meets is not yet shown for the slice. The slice level was not routed in this record.

## Rows

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| `flow_setup_slack` | `flow.setup_slack_ns` | 0.005797 | ≥ 0 ns | met by the lane; the slice not routed |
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

- the lane alone: setup set by the lane slow corner, hold by the lane fast corner

## Planted fault

With `tests/faults/flow_crossing_bound_ns.patch` applied to a copy, the worst setup slack of the lane, where the run stopped, was -0.3621 ns, so the row `flow_setup_slack` caught it.
