# Slice logic through the stock flow

Written by `python -m caylo.flow record` (`make flow`) from the `flow` bench in the CI run of commit 0f8ae4b and its planted fault there. Do not edit by hand.

The slice logic goes through the kit's stock OpenROAD flow in two levels. One lane (`caylo_lane`) is synthesised, placed, routed and abstracted once, and the slice (`caylo_slice`) places sixteen copies of it in two rows of eight around the register block and routes the whole. Each level is timed alone at the kit's slow and fast libraries, with the 5 % derate of its constraints, after extraction. A level whose setup slack after its clock tree lies more than 100 ps below zero is not routed.

The same script is the `flow` bench of the sign-off run (`python -m caylo.flow bench`), which judges the rows on its own run in CI. The clean run below took 9370 CPU s in the flow's steps on 4 threads.

## Runs

| Run | Commit | Planted fault | Threads | CPU of the steps (s) | Result |
|---|---|---|---|---|---|
| clean | 0f8ae4b | none | 4 | 9370 | finished |
| fault | 0f8ae4b with changes to rtl/ or flow/ | tests/faults/flow_crossing_bound_ns.patch | 4 | 217 | stopped after the lane's clock tree |

## Rows

| Row | Figure | Value | Limit | Result |
|---|---|---|---|---|
| `flow_setup_slack` | `flow.setup_slack_ns` | 0.01403 | ≥ 0 ns | met |
| `flow_hold_slack` | `flow.hold_slack_ns` | 0.005813 | ≥ 0 ns | met |
| `flow_violations` | `flow.route_violations` | 0 | ≤ 0 | met |
| `flow_rx_data_setup_slack` | `flow.rx_data_setup_slack_ns` | 0.4914 | ≥ 0 ns | met |
| `flow_rx_data_hold_slack` | `flow.rx_data_hold_slack_ns` | 0.3265 | ≥ 0 ns | met |
| `flow_tx_data_setup_slack` | `flow.tx_data_setup_slack_ns` | 0.0742 | ≥ 0 ns | met |
| `flow_tx_data_hold_slack` | `flow.tx_data_hold_slack_ns` | 0.03027 | ≥ 0 ns | met |

## Size

| Figure | Value |
|---|---|
| Standard cells in the slice, sixteen lanes included | 256793 |
| Cell area (µm²) | 36023 |
| Core area of the slice (µm²) | 77004 |
| Cells of one lane / of the slice level | 15590 / 7353 |
| Core area of one lane (µm²) | 3342 |
| Routing violations in the lane / at the slice level | 0 / 0 |

## Slack by level and corner

| Level | Corner | Worst setup slack (ps) | Worst hold slack (ps) |
|---|---|---|---|
| lane | slow | 14.0 | 45.1 |
| lane | fast | 105.4 | 5.8 |
| slice | slow | 74.2 | 62.8 |
| slice | fast | 95.9 | 14.8 |

## Analog lane pins by level and corner

Slack in ps of the paths from rx_data and to tx_data, timed with the figures of `flow/analog_pins.tcl`.

| Level | Corner | rx_data setup | rx_data hold | tx_data setup | tx_data hold |
|---|---|---|---|---|---|
| lane | slow | 538.6 | 326.5 | 93.6 | 98.3 |
| lane | fast | 492.0 | 399.6 | 190.8 | 30.3 |
| slice | slow | 544.8 | 332.1 | 74.2 | 107.3 |
| slice | fast | 491.4 | 406.3 | 95.9 | 99.9 |

- setup set by the lane slow corner, hold by the lane fast corner
- rx_data: setup set by the slice fast corner, hold by the lane slow corner
- tx_data: setup set by the slice slow corner, hold by the lane fast corner

## Planted fault

With `tests/faults/flow_crossing_bound_ns.patch` applied to a copy, the run stopped after the lane's clock tree with a worst setup slack of -0.3699 ns at the slow library, wires estimated, so the row `flow_setup_slack` caught it.
