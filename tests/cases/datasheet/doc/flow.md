# Slice logic through the stock flow

Written by `python -m caylo.flow record` (`make flow`) from the runs in `build/flow`. Do not edit by hand.

The slice logic goes through the kit's stock OpenROAD flow in two levels. One lane (`caylo_lane`) is synthesised, placed, routed and abstracted once, and the slice (`caylo_slice`) places sixteen copies of it in two rows of eight around the register block and routes the whole. Each level is timed alone at the kit's slow and fast libraries, with the 5 % derate of its constraints, after extraction. Every figure below comes from a routed layout.

The flow does not run in CI. The clean run below took 1.1 CPU hours in the flow's steps, most of it in the detailed router's pin access and first pass over the asap7 cells, which would not fit beside the lane's benches in CI's budget of 3 CPU hours. The flow rows stand in `signoff/pending` with the figures below.

## Runs

| Run | Commit | Planted fault | Threads | CPU of the steps (s) | Result |
|---|---|---|---|---|---|
| clean | abc1234 | none | 8 | 4100 | finished |
| fault | abc1234 | tests/faults/flow_crossing_bound_ns.patch | 8 | 4300 | finished |

## Rows

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| `flow_setup_slack` | `flow.setup_slack_ns` | 0.0875 | ≥ 0 ns | met |
| `flow_hold_slack` | `flow.hold_slack_ns` | 0.0112 | ≥ 0 ns | met |
| `flow_violations` | `flow.route_violations` | 0 | ≤ 0 | met |

## Size

| Figure | Value |
|---|---|
| Standard cells in the slice, sixteen lanes included | 142512 |
| Cell area (µm²) | 16012 |
| Core area of the slice (µm²) | 41235 |
| Cells of one lane / of the slice level | 8120 / 12592 |
| Core area of one lane (µm²) | 2210 |
| Routing violations in the lane / at the slice level | 0 / 0 |

## Slack by level and corner

| Level | Corner | Worst setup slack (ps) | Worst hold slack (ps) |
|---|---|---|---|
| lane | slow | 87.5 | 40.0 |
| lane | fast | 310.0 | 40.0 |
| slice | slow | 310.0 | 40.0 |
| slice | fast | 310.0 | 11.2 |

- setup set by the lane slow corner, hold by the slice fast corner

## Planted fault

With `tests/faults/flow_crossing_bound_ns.patch` applied to a copy, the worst setup slack of the slice was -0.412 ns, so the row `flow_setup_slack` caught it.
