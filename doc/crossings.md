Written by `python -m caylo.crossings`, which rebuilds it from its run folders with `--from-runs`.

# Block benches at crossed corners

Each block's own bench was run once at four crossings of the specification's ranges, outside CI, with `signoff sim signoff/caylo.toml BENCH` and the options in the table below. The runs started between 2026-12-20 20:45 and 2026-12-21 12:14 UTC. All figures are schematic: kit transistors with ideal resistors and capacitors and 0.15 fF on every local net. The budgets are the sign-off rows that read these figures and the block budgets of the architecture's table of blocks and ports. A budget marked "at ss" applies at the two crossings on the slow process and one marked "at ff" at the two on the fast process. Every other budget applies at all four. Values are rounded here to four digits.

| Crossing | Process | vdd (V) | Temperature (°C) | rscale | cscale | Options | CPU s, all blocks |
|---|---|---|---|---|---|---|---|
| slow_cold | ss | 0.665 | -40 | 1.2 | 1.1 | `--corner ss --at temp=-40` | 742 |
| fast_hot_low | ff | 0.665 | 125 | 0.8 | 0.9 | `--corner ff --at temp=125 --at vdd=0.665` | 726 |
| passives_low_ss | ss | 0.665 | 125 | 0.8 | 0.9 | `--corner ss --at rscale=0.8 --at cscale=0.9` | 901 |
| passives_high_ff | ff | 0.735 | -40 | 1.2 | 1.1 | `--corner ff --at rscale=1.2 --at cscale=1.1` | 811 |

## Own runs

signoff sim refuses `--at rscale` and `--at cscale` for a deck that does not name the parameter, even where the bench's cells read it. Such a run is replaced by an own run, marked in the tables below. The bench's deck is placed behind a header with the crossing's models, temperature and parameters, the cells come from the netlists in build/circuits, and ngspice runs it in batch. The figures are the "name = number" lines of its log. The parameters are stated again after the deck, because the deck's own `.param` defaults would otherwise win, and the run echoes the values it resolved. A run whose resolved values, analysis temperature, deck or cells differ from the crossing and the current sources is recorded as failed.

The method was checked at the locked corner ss, where an own run must give every figure of `signoff sim` within 1 %.

| Bench | Figures compared | Largest difference | In figure | CPU s, both runs | Result |
|---|---|---|---|---|---|
| rx_dac | 15 | 0.00323 % | settle_ns | 28 | pass |
| tx_serializer | 6 | 0.0024 % | power_uw | 149 | pass |
| delay | 10 | 0.00062 % | power_uw | 188 | pass |

## tx_serializer

| Figure | Budget | slow_cold | fast_hot_low | passives_low_ss | passives_high_ff | Result |
|---|---|---|---|---|---|---|
| setup_margin_ps | ≥ 0 | 48.5 | 57.5 | 45 | 62.5 | pass |
| hold_margin_ps | ≥ 0 | 61.5 | 56.5 | 62 | 54.5 | pass |
| errors | ≤ 0 | 0 | 0 | 0 | 0 | pass |
| Run by | | signoff sim | signoff sim | own run | own run | |
| CPU seconds | | 67 | 65 | 66 | 65 | |

Where the budgets come from:

- setup_margin_ps: q stable from 40 ps before its UI (block budget).
- hold_margin_ps: q stable until 20 ps after its UI (block budget).
- errors: no bit outside its window (block budget).

Runs:

- own run: signoff sim refuses --at rscale/cscale for a deck that does not name them.
- rscale is read by neither the deck nor its cells, so the passives crossings vary cscale alone.

## tx_driver

| Figure | Budget | slow_cold | fast_hot_low | passives_low_ss | passives_high_ff | Result |
|---|---|---|---|---|---|---|
| rup_ohm | 37.5 to 62.5 | 56.08 | 41.88 | 44.49 | 54.11 | pass |
| rdn_ohm | 37.5 to 62.5 | 57.21 | 41.33 | 46.84 | 52.52 | pass |
| sag_mv | ≤ 10 at ss | 0.3471 | 0.5962 | 0.5674 | 0.3814 | pass |
| crossing_error_ps | ≤ 2 at ss | 0.1683 | 0.2592 | 1.283 | 1.054 | pass |
| Run by | | signoff sim | signoff sim | signoff sim | signoff sim | |
| CPU seconds | | 32 | 18 | 18 | 22 | |

Where the budgets come from:

- rup_ohm: pull-up 50 ohm within 25 % (block budget).
- rdn_ohm: pull-down 50 ohm within 25 % (block budget).
- sag_mv: row driver_sag_ss.
- crossing_error_ps: row driver_crossing_ss.
- VOH 170 mV: no figure, because the bench sets its stand-in bias to 170 mV itself, so VOH is judged on the tx_bias bench.

## tx_bias

| Figure | Budget | slow_cold | fast_hot_low | passives_low_ss | passives_high_ff | Result |
|---|---|---|---|---|---|---|
| voh_mv | 153 to 187 | 161 | 161 | 161.5 | 177.7 | pass |
| settle_ns | | 0.6 | 1.1 | 1.35 | 0.6 | |
| Run by | | signoff sim | signoff sim | signoff sim | signoff sim | |
| CPU seconds | | 45 | 45 | 50 | 48 | |

Where the budgets come from:

- voh_mv: row voh_every_corner.
- iref 20 µA: no figure, because the bench drives the block from an ideal 20 µA source.

## rx_slicer

| Figure | Budget | slow_cold | fast_hot_low | passives_low_ss | passives_high_ff | Result |
|---|---|---|---|---|---|---|
| decision_ps | ≤ 60 at ss | 39.07 | 33.3 | 44.37 | 26.16 | pass |
| input_ff | ≤ 5 | 1.54 | 2.11 | 1.501 | 2.271 | pass |
| offset_mv | | -4 | -6 | -4 | -8.5 | |
| Run by | | signoff sim | signoff sim | signoff sim | signoff sim | |
| CPU seconds | | 18 | 14 | 17 | 13 | |

Where the budgets come from:

- decision_ps: decision at 5 mV, stated at ss (block budget).
- input_ff: input capacitance (block budget).
- raw offset sigma ≤ 15 mV: no figure, because the bench simulates one nominal device, and the sigma comes from the mismatch seeds of the slicer bench.

## rx_dac

| Figure | Budget | slow_cold | fast_hot_low | passives_low_ss | passives_high_ff | Result |
|---|---|---|---|---|---|---|
| inl_lsb | ≤ 1 | 0.001261 | 0.03274 | 0.1306 | 0.04834 | pass |
| settle_ns | ≤ 10 | 1.516 | 0.9992 | 0.2584 | 1.75 | pass |
| settle_full_ns | ≤ 10 | 6.517 | 3.995 | 4 | 6.511 | pass |
| code28_mv | | 79.81 | 79.74 | 79.48 | 88.34 | |
| full_scale_mv | | 179.6 | 179.3 | 178.4 | 199 | |
| Run by | | signoff sim | signoff sim | own run | own run | |
| CPU seconds | | 12 | 10 | 10 | 10 | |

Where the budgets come from:

- inl_lsb: block budget.
- settle_ns: mid-scale step to half an LSB (block budget).
- settle_full_ns: full-scale step to half an LSB (block budget).

Runs:

- own run: signoff sim refuses --at rscale/cscale for a deck that does not name them.

## rx_deserializer

| Figure | Budget | slow_cold | fast_hot_low | passives_low_ss | passives_high_ff | Result |
|---|---|---|---|---|---|---|
| errors | ≤ 0 | 0 | 0 | 0 | 0 | pass |
| start_states_ok | ≥ 4 | 4 | 4 | 4 | 4 | pass |
| capture_margin_ps | ≥ 0 | 55 | 60 | 55 | 60 | pass |
| Run by | | signoff sim | signoff sim | own run | own run | |
| CPU seconds | | 462 | 464 | 642 | 547 | |

Where the budgets come from:

- errors: every word captured (block budget).
- start_states_ok: from each of the divider's four start states.
- capture_margin_ps: capture inside the slicer's hold (block budget).

Runs:

- own run: signoff sim refuses --at rscale/cscale for a deck that does not name them.
- Neither rscale nor cscale is read by the deck or its cells, so the passives crossings are the locked corners ss and ff.

## clk_amp

| Figure | Budget | slow_cold | fast_hot_low | passives_low_ss | passives_high_ff | Result |
|---|---|---|---|---|---|---|
| duty_error_ps | -3 to 3 | 0.8267 | 0.3453 | -0.7401 | 1.435 | pass |
| settle_ns | ≤ 2 | 1.173 | 0.5365 | 0.546 | 1.163 | pass |
| duty_error_100_ps | | 0.3531 | -0.2476 | -1.301 | 0.9469 | |
| duty_error_200_ps | | 0.9453 | 0.6599 | -0.386 | 1.602 | |
| Run by | | signoff sim | signoff sim | signoff sim | signoff sim | |
| CPU seconds | | 7 | 6 | 6 | 5 | |

Where the budgets come from:

- duty_error_ps: 150 mV at the pad, far end of the trunk (block budget).
- settle_ns: bias settling (block budget).

## clk_delay (bench `delay`)

| Figure | Budget | slow_cold | fast_hot_low | passives_low_ss | passives_high_ff | Result |
|---|---|---|---|---|---|---|
| step_max_ps | ≤ 4 | 2.66 | 2.889 | 3 | 2.58 | pass |
| step_min_ps | ≥ 0.1 | 2.32 | 2.32 | 2.32 | 2.16 | pass |
| range_ps | ≥ 65 | 160.8 | 174.2 | 180.1 | 151.5 | pass |
| range_ps | ≥ 102.5 at ff | 160.8 | 174.2 | 180.1 | 151.5 | pass |
| phase_cut_ps | ≤ step_max_ps | 2.29 | 2.31 | 2.41 | 1.99 | pass |
| min_pulse_ps | | 121.9 | 121.5 | 121.6 | 121.7 | |
| Run by | | signoff sim | signoff sim | own run | own run | |
| CPU seconds | | 99 | 104 | 91 | 100 | |

Where the budgets come from:

- step_max_ps: row delay_step.
- step_min_ps: row delay_monotonic.
- range_ps: row delay_range.
- range_ps: row delay_range_full_opening, a fast-corner row.
- phase_cut_ps: a one-step change cuts no phase by more than one step (block budget), taken as the run's largest.

Runs:

- own run: signoff sim refuses --at rscale/cscale for a deck that does not name them.
- rscale is read by neither the deck nor its cells, so the passives crossings vary cscale alone.

## Failures

None.
