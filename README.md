# RX16

RX16 is a 16 Gb/s NRZ receiver slice on the ASAP7 predictive FinFET kit, delivered as IP: transistor-level ngspice subcircuits, synthesisable SystemVerilog, a bit-by-bit link model in Python and the benches that judge them. It takes a differential pair from a board trace and delivers a 32-bit word at 500 MHz with no reference clock, at 0.7 V ±5% from −10 to 85 °C.

The equaliser is the CDR's data delay line. Four CML delay cells with switched RC source degeneration each add peaking, so the CTLE costs no power beyond the delay line that the samplers need anyway. An eight-phase CML ring DCO near 4 GHz clocks four data and four edge StrongARM samplers (a quarter-rate Alexander phase detector), and the logic closes a second-order bang-bang loop on the DCO's fine code.

```
 bench TX        board trace (RLGC)        RX16
 PRBS7 ──50Ω──┬─[pad]──────────────[pad]─┬─ term ─┬─ eq_cell ─ eq_cell ─ eq_cell ─ eq_cell ─┬─ 4 data samplers ─┐
 800mVppd     150fF                  150fF 2×50Ω   C_ac                                    └─ 4 edge samplers ─┤
                                                 cal short                                    trim[4:0] each   │
      dco_stage ×4 (8 phases, 4 GHz) ─ clk_buf ×8 ─ cml2cmos ×8 ─► sampler clocks                              │
          ▲ band[4:0] fine[7:0]                     └─ div2 ─► clk2g ─► demux2 (8→16 bits) ◄──────────────────┘
          └──────────────────────── rx_digital (SystemVerilog, 2 GHz) ◄── 16 bits ── word[31:0] @ 500 MHz
```

## Results

The figures below come from the whole CI run of commit 20e8f31 (`bash .ci/run` on a clean clone, with `CI=true`, an empty home and the shared folder beside it), which ended in SIGNOFF OPEN with exit status 0. The analog figures are from the schematic (ngspice on the kit's BSIM-CMG models with junction areas and 0.15 fF of wire on every local net). Nothing is extracted, because nothing analog is drawn on ASAP7. The trained codes, lock phase, lock times and BER are from the RTL trained on the link model, whose parameters are schematic figures of the same corner. `signoff/pending` lists what is not met yet.

| Figure | Limit | tt | ss_hot | ss_hot_rclow | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| trained band, fine + fraction (model) | none | 23, 78 + 25/4096 | 30, 153 + 8/4096 | 11, 126 + 8/4096 | 30, 112 + 94/4096 | 9, 155 + 16/4096 |
| band, fine + fraction that the lane starts at | none | 23, 78 + 0/4096 | 30, 153 + 0/4096 | 11, 126 + 0/4096 | 30, 112 + 1655/4096 | 9, 155 + 160/4096 |
| first clock run from the target | within 2 codes | −0.26 codes | −0.18 codes | −0.26 codes | +0.40 codes | +0.04 codes |
| boost code (model) | none | 8 | 10 | 12 | 12 | 10 |
| lock phase after the best instant (model) | none | +0.180 UI | +0.083 UI | +0.143 UI | +0.089 UI | +0.247 UI |
| worst lock time of 96 cases (model) | ≤ 50 µs | 37.1 µs | 36.4 µs | 36.0 µs | 36.2 µs | 35.7 µs |
| lane errors in 127 compared bits | 0 | 0 | 0 | 0 | 0 | 0 |
| lane eye height at the decision instants | ≥ 40 mV at the slow corners | 382.5 mV | 245.4 mV | 251.8 mV | 433.5 mV | 402.4 mV |
| lane eye width | ≥ 0.4 UI at the slow corners | 0.66 UI | 0.52 UI | 0.66 UI | 0.46 UI | 0.70 UI |
| vote balance, (early − late)/(early + late) | none | −0.16 | −0.25 | +0.00 | −0.12 | +0.00 |
| ring against the bit rate over the compared bits | none | −198 ppm | +107 ppm | +81 ppm | +854 ppm | +113 ppm |
| lane's phase less the model's lock phase | none | +0.013 UI | −0.014 UI | −0.022 UI | −0.051 UI | −0.017 UI |
| clock runs before the lane | none | 1 | 1 | 1 | 1 | 1 |
| model eye at the lane's decision instants | none (model) | 370.6 mV | 239.5 mV | 248.6 mV | 422.0 mV | 389.0 mV |
| model eye against the lane's | ≤ 20% | 3.1% | 2.4% | 1.3% | 2.7% | 3.3% |
| model eye at the model loop's own instants | none (model) | 328.1 mV | 198.5 mV | 208.3 mV | 366.6 mV | 348.8 mV |
| lane energy, both supplies | ≤ 2.0 pJ/bit at tt | 0.75 pJ/bit | 0.66 pJ/bit | 0.69 pJ/bit | 0.65 pJ/bit | 0.85 pJ/bit |
| BER estimate, log10 (model, stated noise) | ≤ −12, stretch | −383 | −182 | −294 | −271 | −414 |
| boost at 8 GHz, code 12, worse of precharged and evaluating samplers | ≥ 15 dB at the slow corners |  | 19.37 dB | 15.24 dB | 21.41 dB |  |
| boost at 8 GHz, code 0, worse of precharged and evaluating samplers | ≤ 0 dB at the slow corners |  | −1.60 dB | −1.33 dB | −2.10 dB |  |
| sampler offset after trim, worst of 20 seeds and both histories | ≤ 10 mV | 4.25 mV | 5.25 mV | 5.25 mV | 4.75 mV | 4.25 mV |
| DCO fine step, operating band and band 31 | ≤ 500 ppm | 441.4 ppm | 457.0 ppm | 377.6 ppm | 471.5 ppm | 407.4 ppm |
| DCO reach | ≤ 3.96 and ≥ 4.04 GHz | 2.14 to 5.88 GHz | 1.54 to 4.36 GHz | 3.06 to 7.66 GHz | 1.55 to 4.46 GHz | 3.20 to 8.29 GHz |
| largest bias copy error | ≤ 5% (own row) | 4.9% | 14.8% | 14.6% | 13.3% | 4.2% |
| clock path under mismatch, least duty at the worst seed | ≥ 45% (own row) |  |  | 47.3% |  |  |
| clock path under mismatch, greatest duty at the worst seed | ≤ 55% (own row) |  |  | 53.0% |  |  |
| clock path under mismatch, least ring swing | ≥ 100 mV (own row) |  |  | 110.5 mV |  |  |

Every row of the lane, the model and the blocks is met at every corner of its row in this run. The sign-off's failing items are all on the pending list: the six rows of the logic's flow, which is not built yet, and `bias_copies` at the three slow corners, where the `nbias` copy runs 13 to 15% low. The clock bench's four seeds swing 110.5 mV or more with the resized reference chain, but over 50 seeds one swings 98.3 mV (listed as `clock_swing_fifty_seeds`). The three faults were caught, the inverted trim DAC through `calibration_lock_time`, whose bench read `nan` on the patched copy. The calibration bench read 32.4 µs at tt (model). The logic bench (RTL on the link model with stated typical figures) ran 26 cases with no failed check, 2 calibration-failure cases flagged as they must be, no unknown output after reset and a deepest path of 9 cells.

The clock path now ends in the self-biased converter, so its duty holds 47.3 to 53.0% at the worst of the clock bench's seeds, and the lane's clock run and lane deck start every buffer and converter net from the settled state of the model's DCO run (design notes, Clock path mismatch). The eq pulse deck now shunts its nodes and has no transient fallback for its operating point, which had left the ss_cold deck's eq input 140 mV off its common mode in the run of commit c343f12 and the model eye there 40.6% from the lane's (design notes, Clock reference, "Model eye at ss_cold"). The lanes' rings ran −198 to +854 ppm from the bit rate over the compared bits, against the 300 ppm that a lane ring should hold (listed as `lane_ring_rate`). The stage gain, the supply sensitivity and the loaded duty cycle of the DCO feed no row and run outside CI as `make dco-clock` and `make dco-supply`, with their last runs in the design notes. `doc/margins.png` shows the margin of every binding row at every corner of this run, `doc/eye_ss_hot_rclow.png` the eye of its ss_hot_rclow lane beside `doc/eye_tt.png`, and `doc/training_tt.png` the tt model's training of the lane case, and `tools/record_run.py` wrote the run's printed figures to `doc/results.csv`.

`make launch-shift` runs the ss_hot lane bench twice side by side, once as placed and once with its launch 0.2 UI later than the lock phase puts it, each into its own folder under `build/signoff/launch_shift`. The target fails when either run fails, and otherwise `tools/launch_shift.py` prints both vote balances and fails unless they have opposite signs. On commit 6625d89 each run cost about 17 CPU minutes, and the balance was −0.250 as placed and +0.312 with the shift, with no errors in 127 bits in either lane and an eye of 195.2 and 187.1 mV (schematic).

## Sign-off cost

The whole CI run of commit 20e8f31 took 25 minutes on 8 cores and 127.8 CPU minutes (7665 CPU s, from the shell's own account of every step it ran), against 30 minutes and 180 CPU minutes with 15 of them kept for the logic's flow and its fault, so that a 2-core machine finishes inside CI's 120 minutes. `.ci/run` prints each bench's CPU time at every corner, each fault's CPU and wall time, and the whole run's CPU minutes and wall time, and the lane bench prints the CPU time of each of its steps. No bench takes a run from another.

| Bench | Runs at a corner | Corners | CPU s a corner | CPU minutes |
|---|---|---|---|---|
| lane | 13 to 19 DCO table runs beside 2 or 3 eq decks, 14 sampler runs and the eqos deck, 308 to 529 CPU s in all; the lane case's training, 2 to 3; one clock run of 6 ns and the lane deck of 215 bits at 3 ps, 321 to 364; the 96 lock cases in a second process, 186 to 196 | 5 | 823 to 1082 | 75.6 |
| dco | the ring runs of the fine steps and the reach, a cold start settled over 16-cycle windows | 5 | 207 to 394 | 23.2 |
| sampler | 17 decision decks over 20 seeds and the decision instant | 5 | 100 to 131 | 9.9 |
| clock | the operating code, the nominal clock path and 4 mismatch seeds | 1 | 315 | 5.3 |
| ctle | the AC sweep with two sampler loadings and the eqos runs | 3 | 26 to 76 | 2.5 |
| logic | 26 cases, the reset test and the logic depth | 1 | 103 | 1.7 |
| calibration | 7 sampler runs and 5 cases on the link model | 1 | 36 | 0.6 |
| bias_copies | one operating point | 5 | 2 to 4 | 0.2 |
| faults | the DCO bench's fine-step scope at tt clean and planted (286 s), the logic bench planted (89 s), the calibration bench at tt planted (28 s) | | | 6.7 |
| tests, packages and the two builds of the logic | | | | 2.2 |

The spec phase took 1069 s of wall time and the faults after it 288 s. Each lane bench took 715 to 911 s of wall time. The benches start longest first (lane, dco, clock, sampler, ctle and the rest), so the short runs fill the cores that the lanes leave. In the run of commit af1656b, with the benches in their earlier order, the DCO benches at ss_cold and ff_cold started only when the lanes were nearly done, and the run took 32 minutes. The ss_cold lane bench also ran four eq decks there, because its deck had started off its operating point (design notes, Clock reference). The CI run of commit 2bf19c6, with the same benches and the reference chain before its resize, read 147.2 CPU minutes and 27 minutes, most of the difference in the lane's block runs and the DCO bench, and CPU time also moves with the load on the machine.

The model and lane benches are one lane bench that runs each block run once a corner. The model's table simulates the band that the logic trains in, so one clock run a corner lands on the target. The DCO bench's supply runs, stage gain, loaded clock run and mid-run steps, and the ctle bench's full-swing transient, feed no row and run as `make dco-supply`, `make dco-clock`, `make dco-steps` and `make ctle-swing`. `make cocotb` builds the logic once for every bench that trains it on the link model. `doc/design-notes.md` gives the runs behind each cut.

## Getting started

On a fresh machine with the kit under `$PDK_ROOT`, the following runs the whole lane at the typical corner:

```
make lane
```

The following installs what the project needs, builds the logic and runs every test and the sign-off:

```
make test
```

Both need `signoff`, the project's sign-off tool, which judges every row of the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. `make test` runs every step even after one fails, prints the CPU time of each bench and the pending list, and exits with the worst status.

After a whole sign-off run, `make record` writes every figure that the benches printed to `doc/results.csv`, `make eye-plot` draws the eye of the tt lane into `doc/eye_tt.png`, and `make training-plot` draws the tt model's training trace into `doc/training_tt.png`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the levels `dco`, `clockgen`, `eq_chain` and `rx_afe` |
| `channel/` | the RLGC board trace model and its generated ngspice subcircuit |
| `rtl/` | the lane logic and its co-simulation build |
| `model/` | the link model, the logic's training on it and the loop-gain study |
| `benches/` | the benches `lane`, `calibration`, `ctle`, `sampler`, `dco`, `demux2`, `bias_copies` and `logic`, their deck writers and measurements (the DCO bench's in `dco_deck`, `dco_measure`, `dco_runs` and `dco_table`), and the cocotb harness of the logic in `benches/lane_logic/` |
| `tables/` | generated gm/ID and delay tables that the circuits are sized from |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tools/` | the CI steps, the logic depth, the run record, the crossed-corner runs and summary, the eye plot and the training plot |
| `doc/` | the design review, the design notes, the logic bench, the recorded results and the plots |
| `bringup/` | behavioural stand-ins used to close the lane before the transistor blocks existed |
| `tests/` | the project's tests, with the Icarus benches in `tests/rtl/` |

You can run one bench at one corner with `make BENCH CORNER=ss_hot`, where BENCH is `ctle`, `sampler`, `dco`, `demux2`, `calibration` or `lane`. `make logic` runs the logic bench, which has no corner. `make lane-long` runs the ss_hot lane over three PRBS7 periods outside CI and writes its errors, eye width and ring rate, whole and for each period, to `build/signoff/lane_long/summary.txt` (`doc/long-lane.md`). `make ctle-swing` runs the ctle bench's full-swing transient at ss_hot, ss_hot_rclow and ss_cold outside CI, two at a time, and writes the chain's compression and its least Vds − Vdsat with the commit to `build/signoff/ctle_swing/summary.txt`. `make dco-supply` runs the DCO bench's supply scope at the five corners outside CI and writes each corner's `supply_ppm_per_mv` with the commit to `build/signoff/dco_supply/summary.txt`, and `make dco-clock` does the same with its clock scope (`stage_gain` and the loaded clock run) into `build/signoff/dco_clock/summary.txt`.
. `make crossed` runs the ctle, sampler, dco and demux2 benches outside CI at five crossings of process, supply, temperature and the passives, two at a time, and writes each run's exit status and every figure that a row binds, with its limit, to `build/signoff/crossed/summary.txt` (Design notes, Crossed corners).

## Sampler bench

The sampler bench runs the StrongARM alone at the corner over 20 fixed mismatch seeds, each of which sets a threshold offset on every device (σ = 30 mV/√fins). Every decision is one clock edge after a full precharge, and the SR latch holds the previous decision through the operating point. Transients are noiseless, so each offset is found by a binary search on a constant input with one decision a step. Each seed is trimmed by successive approximation at zero input, in one deck with a previous one and a previous zero. A trial bit is dropped only when both histories decide one, because the ones density that `offset_cal` counts then lies above half. The residual offset is searched after both histories, and the worse one counts.

Each decision deck is read at 250 ps, before the sampler's clock falls again. A deck with a decision still under half swing there runs again to 300 ps, where the SR latch has completed it through the next precharge, and the bench prints how many decks did. The trim search runs before the offset search, and a decision that the bench has already taken at the same levels is not simulated again, so the trim's first trial at code 0 is also the first step of the untrimmed search, and the trial of a seed's final code is the first step of its residual search.

The decision instant is found by bisection on the time of a ±50 mV input step, one decision a step, against the 50% crossing of the clock at the sampler's pin. A rising step follows a zero and a falling step a one, so the offset and the history cancel in their mean.

| Figure | Meaning |
|---|---|
| `offset_trimmed_mv` | worst residual magnitude over the seeds and both histories (row `sampler_offset`, at most 10 mV) |
| `seeds` | seeds run (row `sampler_seeds`, at least 20) |
| `offset_trimmed_after_one_mv`, `offset_trimmed_after_zero_mv` | worst residual after each history |
| `offset_untrimmed_mv` | worst offset at code 0 after a one |
| `trim_step_mv` | mean trim step of the sampler without mismatch, positive when a positive code acts as a positive input (inp − inn) |
| `trim_lsb_mv`, `trim_range_mv` | largest step between measured codes, and the smaller reach from code 0 to an end code |
| `decision_delay_ps` | decision instant after the clock's 50% crossing, positive when the sampler takes its input after the crossing |
| `clk_to_q_ps`, `supply_ua` | clock to output at half swing, and the average supply current |

The bench also prints each seed's trim step with its sign, from the seed's offsets after a one at code 0 and at its trimmed code. A seed trimmed to code 0 has no step.

## DCO bench

The DCO bench runs the ring with the lane's bias block, the clock buffers and converters, and on each clock every gate that `rx_afe` hangs on it. Every off band plate of `dco_stage` is held low through a weak resistor, and every off fine plate is pulled to vdd through a PMOS on its switch's gate and a resistor, so no plate floats. A run starts from the state in which the nearest code already run ended (the ring, the tails, the buffers and converters, and every capacitor plate), with the ring's swing scaled to the new code. A frequency counts only once two successive windows of the eight ring crossings agree within 100 ppm, and each crossing is taken on a cubic through two samples either side, because a straight line between samples moved one-cycle windows by 10 to 40 ppm. The largest time step of the table runs is a fiftieth of the expected period, so the integration error is the same at every code and cancels from the fine steps. The loaded run, its unloaded reference and the two ends of the range take a hundredth, because the clock phase error and the reach are absolute figures. Every run from a settled state guesses the bias block's nets and the code-held nets with `.nodeset`, which saves the gmin stepping of each operating point. A point is never taken from a cold start: every run that goes on from one settles and measures over windows of 16 cycles, because one-cycle windows cannot see a slow drift.

| Figure | Meaning |
|---|---|
| `fine_step_ppm` | largest of the carries 63 to 64 and 127 to 128 and the plain step 254 to 255, at the band that holds 4 GHz and at band 31 (row `dco_fine_step`, at most 500 ppm) |
| `f_min_ghz`, `f_max_ghz` | band 0 at fine 0 and band 31 at fine 255 (rows `dco_reach_low` and `dco_reach_high`) |
| `band_step_pct`, `band_overlap` | largest step at fine 0 from band 0 to 1, 30 to 31 and the band that holds 4 GHz to the next, and the least fine range of those lower bands over their step, from the table runs |
| `fine_step_early_wrong_sign` | with `RX16_DCO_SCOPE=steps`, count of mid-run fine steps whose mean within 2 ns of the change has the opposite sign to the static step |

The model's DCO points come from the same runs. The operating band's points take the lane's own 3 ps largest time step, so that the model's table is the ring that the lane runs, and the anchor bands 0, 16 and 31, which only shape the table away from the target, take one window on a fortieth of the expected period, which reads them 1400 to 2700 ppm slow. When the target code of the operating band lies outside the middle half of the fine range, the logic's frequency acquisition steps one band toward the middle and searches fine again, so the table then runs that band at fine 0, 255 and its own target code on the lane's step, and the model trains there on measured points.

With `RX16_DCO_SCOPE=steps` (`make dco-steps`, outside CI, because no row can bind the steps until the carries keep their sign) the bench also changes fine mid-run at the operating band, the band that holds 4 GHz, at every step of `fine_step_ppm` upward, and at the carries 64 to 63 and 128 to 127 downward too, because these are the steps that the loop makes. Band 31 keeps its static steps in `fine_step_ppm` and is not stepped mid-run. Each run starts from the settled table run at the first code, holds it for 1 ns to measure the held frequency, and then switches every differing bit at once in 10 ps, as the lane's bridge does. It prints the mean frequency within 2 ns of the change and from 4 ns to the end of the run, 5 ns after the change, each against the held frequency and beside the static step, and the CPU time of these runs.

With `RX16_DCO_SCOPE=clock` the bench runs the table, then `stage_gain`, the least differential gain of one stage at 1 MHz with the next stage and two clock buffers as its load, at the code nearest 4 GHz and at both ends of the range, and the loaded clock run at that code against an unloaded run on its step. It prints `duty_pct_min`, `duty_pct_max` and `phase_error_ps` of the eight sampler clocks, `loaded_ring_ppm`, the ring's move when the lane's loads are added, `supply_ma` and `ring_to_clk_ps`. No row binds them, so CI does not run the scope. `make dco-clock` runs it at the five corners, two at a time, and writes the commit and each corner's figures to `build/signoff/dco_clock/summary.txt`.

With `RX16_DCO_SCOPE=fine-steps` the bench runs band 31's fine steps and the two ends of the range alone, in about 80 CPU seconds at tt, and prints `fine_step_ppm` of band 31, `f_min_ghz` and `f_max_ghz`. The crossed-fine-bits fault runs that scope at tt.

With `RX16_DCO_SCOPE=supply` the bench finds its own operating code (the band search at fine 0, the band's fine 255, the interpolated target code and the band step of the logic) and runs that code 5 mV below and above the corner's supply, ring and bias alike. It then starts the code from its settled run, measures the ring over two windows of 8 cycles, raises vdd by 10 mV in 50 ps (ring, bias and buffers alike) and reads how far the ring's crossings have moved 6.5 ns after the step against a ring held at the frequency before it. No row binds these figures, so CI does not run the scope. `make dco-supply` runs the scope at the five corners, two at a time, each into its own folder under `build/signoff/dco_supply/`, and writes the commit and each corner's figures to `build/signoff/dco_supply/summary.txt`. Any other value of `RX16_DCO_SCOPE` fails the bench before it runs.

| Figure | Meaning |
|---|---|
| `supply_band`, `supply_fine` | the operating code of the scope |
| `supply_ppm_per_mv` | move of the ring for a millivolt against the mean of the two frequencies, positive when the ring runs faster on the higher supply (at most 100 ppm/mV at every corner) |
| `supply_step_phase_ps` | phase of the ring 6.5 ns after the 10 mV step against the held ring, negative when the ring has run ahead (at most 6.5 ps either way at every corner) |

Every bench feeds `iref` from `reference_source` in `benches/__init__.py`: a 20 µA source from vdd in parallel with the least output resistance that the reference source must have, 5 MΩ, the Norton model of a real source. The current moves by the supply's move over 5 MΩ, and the resistor adds about 50 nA, a quarter of a percent, at the 0.25 V or more from vdd to `iref`.

## Clock bench

The clock bench (`benches/clock_mismatch.py`) runs the bias block and the clock path (ring, eight clock buffers and eight converters) with a threshold offset on every device, drawn for each instance from its own seeded generator with σ = 30 mV/√fins. It finds the corner's operating code as the DCO bench's supply scope does, then starts the nominal circuit and each seed cold at that code with the lane's loads on every clock, lets it settle for 12 cycles and measures the last of two windows of 2 cycles. A seed whose ring stops or whose clock stops switching fails the bench. CI runs 4 seeds at ss_hot_rclow, where the ring swings least, and `make clock-mismatch` runs 50 seeds at ss_hot, ss_hot_rclow and ss_cold and writes the worst seed of each corner with the commit to `build/signoff/clock_mismatch/summary.txt`. `RX16_CLOCK_SEEDS` sets the count, and `RX16_CLOCK_OFFSETS` keeps the offsets of the listed instance paths alone (for example `xclk.xconv`).

| Figure | Meaning |
|---|---|
| `seeds` | seeds run (row `clock_seeds`, at least 4) |
| `swing_mv_min`, `swing_ratio_min` | least differential swing of any ring stage at the worst seed, and over the nominal swing (row `clock_swing`, at least 100 mV, above the 93 mV where the nominal clocks leave 45 to 55%) |
| `duty_pct_min`, `duty_pct_max` | least and greatest duty cycle of the eight clocks at the worst seed (rows `clock_duty_min` and `clock_duty_max`, 45 to 55%) |
| `phase_error_ps_max` | largest phase error of the eight clocks against an even grid |
| `frequency_ppm_max` | largest move of a seed's ring from the nominal ring, which the loop takes up with fine |

## Bias copies bench

The bias copies bench (`benches/bias_copies.py`) runs the operating point of the bias block at the corner with the lane's loads on it: the eq chain with its offset DAC and the sampler bank on `nbias`, `pbias` and `vcm`, as in the ctle bench, and the clock generator's tails on `nclk`. It prints each copy's current against its stated current and the error in %, and `worst_error_pct`, the largest error in magnitude (at most 5% at every corner). The table `COPIES` in the bench states each copy's current once, as a current or as a ratio of the current of the device that it copies, with the reason. The bench costs a few CPU seconds a corner.

## Lane bench

The lane bench runs every block run that the link model needs at the corner once, trains the real logic on the model, runs the 96 lock cases and then the whole lane on transistors. No bench takes a run or a result from another.

The DCO runs give the ring's frequency at fine 0 and 255 of bands 0, 16 and 31, and of the band that holds 4 GHz, and the model's table runs geometric in band and linear in fine between them. The logic re-centres a fine code outside the middle half of its range by one band, so the table applies the same rule to its own target code and then simulates the band that the logic will train in, at fine 0, 255 and the target code. Full-swing PRBS7 transients of the channel and eq chain, with the eight samplers clocked on their phases, give the received wave at the sampler inputs. The chain compresses large swings, so the model takes one period of that wave as it is rather than a superposition of pulses. The boost search runs code 10 first and steps by two codes while the eye rises, first up when the first post-cursor of that deck's fitted pulse lies above −0.07 of the main cursor and first down otherwise. When the first step does not raise the eye it goes the other way, so the post-cursor only orders the search, and the model takes the code with the tallest eye. The sampler runs give the trim DAC's step with its sign, the offsets of eight mismatch seeds and of the sampler without mismatch, and the decision instant after the clock's crossing. The DCO run nearest 4 GHz, which carries the lane's clock loads, gives each sampler clock's static skew, and the model samples each phase at its own place.

`rx_digital` is built for cocotb once by `make cocotb`, and every bench that trains it uses that build. A bench that finds the build missing or made from other RTL sources builds its own and says so. The logic is trained one clk2g cycle at a time, from reset at band 0. It only counts cycles, so clk2g runs at a fixed period while the link model keeps the real time of each DCO period. The lane case runs on the measured table with the transmitter on the bit rate and the lane's own samplers, and tracks for 2048 cycles after lock. Its band, fine code with the integrator's fraction, trims and eqos are the lane's start, and the mean sampling phase of its data samplers while tracking is the lock phase.

The 96 lock cases then run in a second process beside the clock runs and the lane deck. Each scales the measured table, as process and temperature move the ring, so that a quarter of the bit rate lies at fine 128 of one band, and runs the transmitter at −300, 0 or +300 ppm. The samplers take the seed offsets in a rotating order, and the eq chain a stated offset of ±25 mV. A case passes when it locks within 50 µs, the clk2g period never falls below 440 ps, band stays 0 through reset, every residual offset is within 10 mV and, in the lane case, `locked` stays high while it tracks.

Runs of 4 ns of the whole front end with the transmitter idle then give the clock edges at the samplers, and a run counts only when the frequency of its last six DCO periods lies within 100 ppm of the six before. A clock run whose ring lies within two codes of the target ends the search, and the lane then starts at the target's code with the run's clock spacing moved by the fine gain. The first bit is launched so that each data clock's crossing plus the sampler's decision delay falls at the lock phase after the bit's best instant.

The bench transmitter launches 800 mVppd differential into a matched 100 Ω load, so each side's source moves 0.8 V peak to peak behind its 50 Ω. The lane deck holds the transmitter at zero differential through the operating point, starts the ring from `.ic` at the trained code and releases the logic in resume mode with the trained band, integrator, trims, eqos and boost. Its largest time step is 3 ps, as in the clock runs and the model's DCO points, because the trapezoidal rule runs the ring slow by about 1300 ppm at 5 ps and an idle clock run then misjudges the ring that the data's edges hold to shorter steps. The deck is solved with KLU, as every other deck of the project is. Every node carries a 10 GΩ shunt, so that gmin stepping finishes at the sampler latches, and the simulator's transient fallback is switched off, because it drops the ring's `.ic`. The CDR loop stays closed through the logic, which runs in Verilator inside ngspice (`d_cosim`, bridges with 1 ps delays). The logic's codes reach the analog side 8 to 9 ps into the transient, because `d_cosim` drives its outputs to zero in the operating point, so the set bits of the trained band and fine codes are ORed with a hold that falls when the reset ends, and the ring and its capacitor plates start at their codes. After 64 bits to settle, 127 bits are compared with those sent.

A failure of the design does not hide the other rows of the corner. A lock case that does not lock prints `lock_time_us = nan`. A lane case that does not lock prints the model's and the lane's figures as `nan`. A refused clock run or a failed lane measurement prints the lane's rows as `nan`, and DC left on the eq input beyond 5 mV at the first compared bit prints `errors` and `bits` as `nan`. The bench then goes on and exits 0. It exits non-zero only when a simulation fails or cannot run.

| Figure | Meaning |
|---|---|
| `lock_time_us` | worst time from reset release to LOCKED over the lock cases (row `lock_time`, at most 50 µs, model) |
| `lock_cases` | lock cases run (row `lock_cases`, at least 48) |
| `ber_log10` | BER estimate of the lane case with the noise and jitter below (stretch row `ber`, model) |
| `errors`, `bits` | bit errors in the compared bits and the bits compared (rows `prbs_errors` and `prbs_bits`) |
| `eye_height_mv`, `eye_width_ui` | the lane's eye at the sampler inputs, its height at the samplers' decision instants (a decision delay after the data clocks' crossings) |
| `energy_pj_per_bit` | energy per bit from both supplies over the compared bits |
| `model_eye_error_pct` | the lane's eye height against the model's at the lane's own decision instants, which the model's data delay places on its bit grid (row `model_agreement`) |
| `model_tracked_eye_error_pct`, `lock_phase_error_ui` | the same against the model's eye at the instants where its own loop sampled, and the lane's mean sampling phase less the model's lock phase |
| `model_tracked_eye_mv`, `model_lock_phase_eye_mv`, `model_best_eye_mv`, `model_linear_eye_mv` | model eyes at the model loop's instants, at its mean lock phase, at the best phase of the wave, and of the superposed pulses |
| `lock_phase_ui` | mean data sampling instant after the best instant, in UI (model) |
| `band`, `fine`, `boost` | the lane case's trained codes |
| `vote_balance` | (early − late)/(early + late) over the compared bits, negative when the clocks sample late |
| `ring_error_ppm`, `clock_runs`, `clock_drift_ppm` | the ring against the bit rate over the compared bits, the clock runs before the lane, and the last clock run's last six DCO periods against the six before |
| `first_clock_error_codes`, `lane_band`, `lane_fine` | the first clock run's distance from the target in fine codes, and the band and fine code (with the integrator's fraction) that the lane starts at |
| `dc_offset_mv` | DC on the eq input at the first compared bit, fitted with the channel's cursors over the first 64 compared bits |

The BER estimate takes every bit of a PRBS7 period at 64 of the lane case's tracked sampling phases and its residual offset against the bit, with Gaussian noise and jitter. ngspice's devices are silent in transient, so the noise and jitter are stated, not simulated.

| Assumed | Value |
|---|---|
| sampler input-referred noise | 1.0 mV rms |
| transmitter random jitter | 0.3 ps rms |
| ring jitter against the data inside the loop bandwidth | 0.5 ps rms |

`make launch-shift` runs the ss_hot lane as placed and with its launch 0.2 UI later than the model's lock phase puts it, and the two vote balances must have opposite signs.

## Calibration bench

The calibration bench holds the row `calibration_lock_time` at tt. It runs the sampler's offset and trim-step decks at the corner, builds the link model from them with the logic bench's stated DCO table and eq pulse, and trains `rx_digital` from reset on the lane case and on lock cases in bands 0, 10, 21 and 31. It prints the worst lock time, or `nan` when a case does not lock. With the trim DAC's sign inverted in `circuits/sampler.sp`, offset calibration runs every trim to a rail and the cases end in `TRIM_RAIL`, so the fault `sampler_trim_inverted` fails the row. A run costs about 80 CPU seconds at tt.

## Logic bench

The logic bench trains the whole of `rx_digital` from reset around a bit-by-bit link model with stated typical figures, and checks each case's outcome, as `doc/logic-bench.md` describes. Its cases include signal gaps, mission data after training, drifts and steps of the data rate, and host writes while the lane runs, from which the lane must find its way back to LOCKED by itself. The states, causes and registers of the logic are described in `rtl/README.md`. It also runs an Icarus reset test that counts unknown outputs, and prints the deepest path of the logic mapped to the kit's slow library.
