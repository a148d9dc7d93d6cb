# Sign-off run

Written by `python -m caylo.records signoff` from the output of the last `signoff run signoff/caylo.toml` (report.json, spec/values.csv and spec/table.md). Do not edit by hand.

## Run

| Item | Value |
|---|---|
| Command | `signoff run signoff/caylo.toml` |
| Commit | 0f8ae4b |
| Tree | clean |
| signoff | 1.6c |
| Verdict | SIGNOFF PASS |
| Checks | passed: lock, spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals |

The commit and the state of the tree are those of the checkout when the record was written.

## Checks

| Check | Status | Items passed | Seconds |
|---|---|---|---|
| lock | pass | 2 of 2 | 0 |
| logic | n/a | 0 of 0 | 0 |
| liberty | n/a | 0 of 0 | 0 |
| arcs | n/a | 0 of 0 | 0 |
| reference | n/a | 0 of 0 | 0 |
| spec | pass | 46 of 46 | 3186 |
| rebuilt | n/a | 0 of 0 | 0 |
| goals | n/a | 0 of 0 | 0 |
| faults | pass | 6 of 6 | 1249 |

## Rows

| Row | Limit | Status | Item |
|---|---|---|---|
| `eye_height` | at least 60 | met on the schematic | pass |
| `eye_width` | at least 0.55 | met on the schematic | pass |
| `xtalk_height_loss` | at most 30 | met on the schematic | pass |
| `eye_width_wire2` | at least 0.45 | met on the schematic (stretch) |  |
| `slicer_residual_offset` | at most 8 | met on the schematic | pass |
| `slicer_raw_offset` | no limit | measured on the schematic (stretch) |  |
| `slicer_seeds` | at least 20 | met on the schematic | pass |
| `delay_step` | at most 4 | met on the schematic | pass |
| `delay_range` | at least 65 | met on the schematic | pass |
| `delay_monotonic` | at least 0.1 | met on the schematic | pass |
| `lane_energy` | at most 0.6 | met on the schematic | pass |
| `training_time` | at most 50 | met on the schematic | pass |
| `timing_margin_1e12` | at least 0.3 | met on the schematic (stretch) |  |
| `lane_prbs_tt` | at most 0 | met on the schematic | pass |
| `lane_bits_tt` | at least 127 | met on the schematic | pass |
| `lane_prbs` | at most 0 | met on the schematic | pass |
| `lane_bits` | at least 127 | met on the schematic | pass |
| `model_eye_height` | at most 20 | met on the schematic | pass |
| `model_eye_width` | at most 20 | met on the schematic | pass |
| `logic_failures` | at most 0 | met | pass |
| `logic_checks` | at least 8 | met | pass |
| `reset_unknowns` | at most 0 | met | pass |
| `flow_setup_slack` | at least 0 | met | pass |
| `flow_hold_slack` | at least 0 | met | pass |
| `flow_violations` | at most 0 | met | pass |
| `delay_range_full_opening` | at least 102.5 | met on the schematic | pass |
| `voh_every_corner` | at least 153, at most 187 | met on the schematic | pass |
| `driver_sag_ss` | at most 10 | met on the schematic | pass |
| `driver_crossing_ss` | at most 2 | met on the schematic | pass |
| `lanes_trained_every_corner` | at least 16 | met on the schematic | pass |
| `deserializer_code_walk` | at most 0 | met on the schematic | pass |
| `data_errors` | at most 0 | met on the schematic | pass |
| `data_words` | at least 65536 | met on the schematic | pass |
| `data_words_lane` | at least 4096 | met on the schematic | pass |
| `data_latency` | at most 20 | met on the schematic | pass |
| `recentre_time` | at most 3 | met on the schematic | pass |
| `recentre_not_retrained` | at most 0 | met on the schematic | pass |
| `recentre_lane_recentred` | at least 1 | met on the schematic | pass |
| `recentre_inside_opening` | at most 0 | met on the schematic | pass |
| `recentre_lane_prbs` | at most 0 | met on the schematic | pass |
| `recentre_lane_bits` | at least 127 | met on the schematic | pass |
| `rx_data_launch_earliest` | at least 10 | met on the schematic | pass |
| `rx_data_launch_latest` | at most 45 | met on the schematic | pass |
| `tx_data_settle` | at least 300 | met on the schematic | pass |
| `tx_data_hold` | at most 20 | met on the schematic | pass |
| `flow_rx_data_setup_slack` | at least 0 | met | pass |
| `flow_rx_data_hold_slack` | at least 0 | met | pass |
| `flow_tx_data_setup_slack` | at least 0 | met | pass |
| `flow_tx_data_hold_slack` | at least 0 | met | pass |

## Values

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| `eye_height` | ss | 79.3191 | mV | schematic |
| `eye_width` | ss | 0.836 | UI | schematic |
| `xtalk_height_loss` | tt | 1.62367 | mV | schematic |
| `xtalk_height_loss` | ss | 6.08759 | mV | schematic |
| `xtalk_height_loss` | ff | -1.98912 | mV | schematic |
| `eye_width_wire2` | ss cwire=3e-16 | 0.828 | UI | schematic |
| `slicer_residual_offset` | tt | 2.77238 | mV | schematic |
| `slicer_residual_offset` | ss | 2.02667 | mV | schematic |
| `slicer_residual_offset` | ff | 3.35864 | mV | schematic |
| `slicer_raw_offset` | tt | 18.698 | mV | schematic |
| `slicer_raw_offset` | ss | 19.1859 | mV | schematic |
| `slicer_raw_offset` | ff | 19.8914 | mV | schematic |
| `slicer_seeds` | tt | 20.0 |  | schematic |
| `slicer_seeds` | ss | 20.0 |  | schematic |
| `slicer_seeds` | ff | 20.0 |  | schematic |
| `delay_step` | tt | 2.71 | ps | schematic |
| `delay_step` | ss | 3.24 | ps | schematic |
| `delay_step` | ff | 2.59 | ps | schematic |
| `delay_range` | tt | 159.834 | ps | schematic |
| `delay_range` | ss | 180.05 | ps | schematic |
| `delay_range` | ff | 151.506 | ps | schematic |
| `delay_monotonic` | tt | 2.15 | ps | schematic |
| `delay_monotonic` | ss | 2.37 | ps | schematic |
| `delay_monotonic` | ff | 2.13 | ps | schematic |
| `lane_energy` | tt | 0.297111 | pJ/bit | schematic |
| `training_time` | tt | 12.476 | us | schematic |
| `training_time` | ss | 11.72 | us | schematic |
| `training_time` | ff | 12.773 | us | schematic |
| `timing_margin_1e12` | tt | 0.669977 | UI | schematic |
| `timing_margin_1e12` | ss | 0.555406 | UI | schematic |
| `timing_margin_1e12` | ff | 0.709539 | UI | schematic |
| `lane_prbs_tt` | tt | 0.0 |  | schematic |
| `lane_bits_tt` | tt | 144.0 |  | schematic |
| `lane_prbs` | tt | 0.0 |  | schematic |
| `lane_prbs` | ss | 0.0 |  | schematic |
| `lane_prbs` | ff | 0.0 |  | schematic |
| `lane_bits` | tt | 144.0 |  | schematic |
| `lane_bits` | ss | 144.0 |  | schematic |
| `lane_bits` | ff | 144.0 |  | schematic |
| `model_eye_height` | tt | 0.263629 | % | schematic |
| `model_eye_height` | ss | 3.00079 | % | schematic |
| `model_eye_height` | ff | 1.49885 | % | schematic |
| `model_eye_width` | tt | 5.45455 | % | schematic |
| `model_eye_width` | ss | 6.76329 | % | schematic |
| `model_eye_width` | ff | 4.91071 | % | schematic |
| `logic_failures` | tt | 0.0 |  | configured |
| `logic_checks` | tt | 43.0 |  | configured |
| `reset_unknowns` | tt | 0.0 |  | configured |
| `flow_setup_slack` | tt | 0.0140296 | ns | configured |
| `flow_hold_slack` | tt | 0.0058134 | ns | configured |
| `flow_violations` | tt | 0.0 |  | configured |
| `delay_range_full_opening` | ff | 151.506 | ps | schematic |
| `voh_every_corner` | tt | 169.465 | mV | schematic |
| `voh_every_corner` | ss | 161.102 | mV | schematic |
| `voh_every_corner` | ff | 177.833 | mV | schematic |
| `driver_sag_ss` | ss | 0.3819 | mV | schematic |
| `driver_crossing_ss` | ss | 0.0565 | ps | schematic |
| `lanes_trained_every_corner` | tt | 16.0 |  | schematic |
| `lanes_trained_every_corner` | ss | 16.0 |  | schematic |
| `lanes_trained_every_corner` | ff | 16.0 |  | schematic |
| `deserializer_code_walk` | ss | 0.0 |  | schematic |
| `deserializer_code_walk` | ff | 0.0 |  | schematic |
| `data_errors` | tt | 0.0 |  | schematic |
| `data_errors` | ss | 0.0 |  | schematic |
| `data_errors` | ff | 0.0 |  | schematic |
| `data_words` | tt | 65552.0 |  | schematic |
| `data_words` | ss | 65632.0 |  | schematic |
| `data_words` | ff | 65568.0 |  | schematic |
| `data_words_lane` | tt | 4097.0 |  | schematic |
| `data_words_lane` | ss | 4102.0 |  | schematic |
| `data_words_lane` | ff | 4098.0 |  | schematic |
| `data_latency` | tt | 14.9509 | ns | schematic |
| `data_latency` | ss | 14.9825 | ns | schematic |
| `data_latency` | ff | 14.9304 | ns | schematic |
| `recentre_time` | tt | 2.244 | us | schematic |
| `recentre_time` | ss | 1.921 | us | schematic |
| `recentre_time` | ff | 2.529 | us | schematic |
| `recentre_not_retrained` | tt | 0.0 |  | schematic |
| `recentre_not_retrained` | ss | 0.0 |  | schematic |
| `recentre_not_retrained` | ff | 0.0 |  | schematic |
| `recentre_lane_recentred` | tt | 1.0 |  | schematic |
| `recentre_lane_recentred` | ss | 1.0 |  | schematic |
| `recentre_lane_recentred` | ff | 1.0 |  | schematic |
| `recentre_inside_opening` | tt | 0.0 |  | schematic |
| `recentre_inside_opening` | ss | 0.0 |  | schematic |
| `recentre_inside_opening` | ff | 0.0 |  | schematic |
| `recentre_lane_prbs` | tt | 0.0 |  | schematic |
| `recentre_lane_prbs` | ss | 0.0 |  | schematic |
| `recentre_lane_prbs` | ff | 0.0 |  | schematic |
| `recentre_lane_bits` | tt | 144.0 |  | schematic |
| `recentre_lane_bits` | ss | 144.0 |  | schematic |
| `recentre_lane_bits` | ff | 144.0 |  | schematic |
| `rx_data_launch_earliest` | tt | 22.5215 | ps | schematic |
| `rx_data_launch_earliest` | ss | 29.9924 | ps | schematic |
| `rx_data_launch_earliest` | ff | 16.85 | ps | schematic |
| `rx_data_launch_latest` | tt | 28.0236 | ps | schematic |
| `rx_data_launch_latest` | ss | 38.5899 | ps | schematic |
| `rx_data_launch_latest` | ff | 20.9794 | ps | schematic |
| `tx_data_settle` | tt | 375.0 | ps | schematic |
| `tx_data_settle` | ss | 350.0 | ps | schematic |
| `tx_data_settle` | ff | 400.0 | ps | schematic |
| `tx_data_hold` | tt | 0.0 | ps | schematic |
| `tx_data_hold` | ss | -10.0 | ps | schematic |
| `tx_data_hold` | ff | 10.0 | ps | schematic |
| `flow_rx_data_setup_slack` | tt | 0.491423 | ns | configured |
| `flow_rx_data_hold_slack` | tt | 0.326513 | ns | configured |
| `flow_tx_data_setup_slack` | tt | 0.074205 | ns | configured |
| `flow_tx_data_hold_slack` | tt | 0.0302711 | ns | configured |

## Open items

None.
