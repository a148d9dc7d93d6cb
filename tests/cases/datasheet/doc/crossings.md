Written by `python -m caylo.crossings`, which rebuilds it from its run folders with `--from-runs`.

# Block benches at crossed corners

Each block's own bench was run once at four crossings of the specification's ranges, outside CI, with `signoff sim signoff/caylo.toml BENCH` and the options in the table below. The runs started between 2026-12-20 20:45 and 2026-12-20 22:43 UTC. All figures are schematic: kit transistors with ideal resistors and capacitors and 0.15 fF on every local net. The budgets are the sign-off rows that read these figures and the block budgets of the architecture's table of blocks and ports. A budget marked "at ss" applies at the two crossings on the slow process and one marked "at ff" at the two on the fast process. Every other budget applies at all four. Values are rounded here to four digits.

| Crossing | Process | vdd (V) | Temperature (°C) | rscale | cscale | Options | CPU s, all blocks |
|---|---|---|---|---|---|---|---|
| slow_cold | ss | 0.665 | -40 | 1.2 | 1.1 | `--corner ss --at temp=-40` | 782 |
| fast_hot_low | ff | 0.665 | 125 | 0.8 | 0.9 | `--corner ff --at temp=125 --at vdd=0.665` | 783 |
| passives_low_ss | ss | 0.665 | 125 | 0.8 | 0.9 | `--corner ss --at rscale=0.8 --at cscale=0.9` | 990 |
| passives_high_ff | ff | 0.735 | -40 | 1.2 | 1.1 | `--corner ff --at rscale=1.2 --at cscale=1.1` | 920 |

## Own runs

signoff sim refuses `--at rscale` and `--at cscale` for a deck that does not name the parameter, even where the bench's cells read it. Such a run is replaced by an own run, marked in the tables below. The bench's deck is placed behind a header with the crossing's models, temperature and parameters, the cells come from the netlists in build/circuits, and ngspice runs it in batch. The figures are the "name = number" lines of its log. The parameters are stated again after the deck, because the deck's own `.param` defaults would otherwise win, and the run echoes the values it resolved. A run whose resolved values, analysis temperature, deck or cells differ from the crossing and the current sources is recorded as failed.

The method was checked at the locked corner ss, where an own run must give every figure of `signoff sim` within 1 %.

| Bench | Figures compared | Largest difference | In figure | CPU s, both runs | Result |
|---|---|---|---|---|---|
| rx_dac | 15 | 0.00323 % | settle_ns | 28 | pass |
| tx_serializer | 6 | 0.0024 % | power_uw | 149 | pass |
| delay | 10 | 0.000555 % | range_ps | 448 | pass |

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

## clk_delay (bench `delay`)

| Figure | Budget | slow_cold | fast_hot_low | passives_low_ss | passives_high_ff | Result |
|---|---|---|---|---|---|---|
| step_max_ps | ≤ 4 | 2.66 | 2.91 | 3.01 | 2.57 | pass |
| step_min_ps | ≥ 0.1 | 2.24 | 2.36 | 2.36 | 2.17 | pass |
| range_ps | ≥ 65 | 160.9 | 174.3 | 180.2 | 151.5 | pass |
| range_ps | ≥ 102.5 at ff | 160.9 | 174.3 | 180.2 | 151.5 | pass |
| phase_cut_ps | ≤ step_max_ps | 2.29 | 2.31 | **3.14 FAIL** | 2.31 | FAIL |
| min_pulse_ps | | 121.9 | 121.5 | 120.8 | 121.4 | |
| Run by | | signoff sim | signoff sim | own run | own run | |
| CPU seconds | | 139 | 161 | 180 | 209 | |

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

- clk_delay at passives_low_ss: phase_cut_ps = 3.14, budget ≤ step_max_ps (3.01). Both figures come from a transient with a 3 ps time step, about the size of the step being judged. The same deck run at a 1 ps step gave phase_cut_ps 3.00 ps against step_max_ps 3.03 ps.
