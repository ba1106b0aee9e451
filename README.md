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

Every figure below is from the schematic (ngspice on the kit's BSIM-CMG models with junction areas and 0.15 fF of wire on every local net), named by the run that made it. Nothing is extracted, because nothing analog is drawn on ASAP7. The full set of corners, rows and open items is printed by `make test`, and `signoff/pending` lists what is not met yet.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| boost at 8 GHz, code 12 | ≥ 15 dB at the slow corners | 23.95 dB / 17.23 dB / 20.54 dB | tt / ss_hot_rclow / ss_hot | `make ctle CORNER=…` |
| boost at 8 GHz, code 0 | ≤ 0 dB | −0.82 dB / −0.42 dB / −0.91 dB | tt / ss_hot_rclow / ss_hot | `make ctle CORNER=…` |
| sampler offset after trim, worst of 20 seeds after a one and after a zero | ≤ 10 mV | 4.25 mV / 5.25 mV | tt / ss_hot | `make sampler CORNER=…` |
| sampler decision after its clock's 50% crossing | none (model input) | 8.67 ps / 11.40 ps | tt / ss_hot | `make sampler CORNER=…` |
| DCO fine step | ≤ 500 ppm | 246.5 ppm / 203.7 ppm | tt / ss_hot | `make dco CORNER=…` |
| DCO reach | ≤ 3.96 and ≥ 4.04 GHz | 2.49 to 6.19 GHz / 1.76 to 4.49 GHz | tt / ss_hot | `make dco CORNER=…` |
| demux2 passing window | ≥ 60 ps (design) | 90 ps / 82.5 ps / 97.5 ps | tt / ss_hot / ff_cold | `make demux2 CORNER=…` |
| model eye height over a PRBS7 period, boost 12 | none (model) | 405.0 mV, 0.704 UI wide | tt | lane bench at tt, its model steps |
| lane errors in 127 compared bits | 0 | 0 | tt | `make lane` |
| eye at the sampler inputs | none at tt | 310.9 mV at the clocks, 0.54 UI | tt | `make lane` |
| lane energy, both supplies | ≤ 2.0 pJ/bit at tt | 0.84 pJ/bit | tt | `make lane` |
| model eye against the lane's | ≤ 20% | 30.3% | tt | `make lane` |
| logic bench: failed checks, cases, calibration-failure cases, unknown outputs after reset | 0, ≥ 6, ≥ 1, 0 | 0, 15, 2, 0 | none | `make logic` (RTL on the link model) |
| deepest path of the logic at the slow library | 9 cells (design) | 9 cells | none | `make logic` |
| lane errors in 127 compared bits | 0 | 18 | ss_hot | `make lane CORNER=ss_hot` |
| eye at the sampler inputs | ≥ 40 mV, ≥ 0.4 UI at the slow corners | 190 mV, 0.37 UI | ss_hot | `make lane CORNER=ss_hot` |
| lane energy, both supplies | ≤ 2.0 pJ/bit at tt | 0.64 pJ/bit | ss_hot | `make lane CORNER=ss_hot` |
| model eye against the lane's | ≤ 20% | 45.6% | ss_hot | `make lane CORNER=ss_hot` |

The block figures come from the block benches run one corner at a time while the blocks were designed. The ss_hot and ff_cold DCO figures were taken before the last change to the DCO bench, which removed a run with real sampler loads and kept the stated 2 fF loads. The model eye is the superposition of a pulse response taken from a full-swing transistor transient of the channel and eq chain, so it is a model figure built on schematic data. At tt the lane compares 127 bits with no errors after three clock runs that move fine to the loaded ring's 4 GHz, with a vote balance of −0.34 and the eye centre 4.7 ps after the clocks. At ss_hot it compares 127 bits with 18 errors, and its vote balance of −0.44 says that late votes dominate, because the launch leaves out the StrongARM's decision delay and the ring drifts slow through the compare, as the design notes record.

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

After a whole sign-off run, `make record` writes every figure that the benches printed to `doc/results.csv`, and `make eye-plot` draws the eye of the tt lane into `doc/eye_tt.png`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the levels `dco`, `clockgen`, `eq_chain` and `rx_afe` |
| `channel/` | the RLGC board trace model and its generated ngspice subcircuit |
| `rtl/` | the lane logic and its co-simulation build |
| `model/` | the link models, the lane deck, the measurements and the two benches `model` and `lane` |
| `benches/` | the block benches `ctle`, `sampler`, `dco` and `demux2`, and the `logic` bench |
| `tables/` | generated gm/ID and delay tables that the circuits are sized from |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tools/` | the CI steps, the logic depth, the run record and the eye plot |
| `doc/` | the design review, the design notes, the logic bench, the recorded results and the plots |
| `bringup/` | behavioural stand-ins used to close the lane before the transistor blocks existed |
| `tests/` | the project's tests, with the cocotb logic bench in `tests/logic/` and the Icarus benches in `tests/rtl/` |

You can run one bench at one corner with `make BENCH CORNER=ss_hot`, where BENCH is `ctle`, `sampler`, `dco`, `demux2`, `model` or `lane`. `make logic` runs the logic bench, which has no corner.

## Sampler bench

The sampler bench runs the StrongARM alone at the corner over 20 fixed mismatch seeds, each of which sets a threshold offset on every device (σ = 30 mV/√fins). Every decision is one clock edge after a full precharge, and the SR latch holds the previous decision through the operating point. Transients are noiseless, so each offset is found by a binary search on a constant input with one decision a step. Each seed is trimmed by successive approximation at zero input, in one deck with a previous one and a previous zero. A trial bit is dropped only when both histories decide one, because the ones density that `offset_cal` counts then lies above half. The residual offset is searched after both histories, and the worse one counts.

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

## Lane bench

The lane bench first runs the blocks at the corner: DCO runs to find the band and fine code of 4 GHz, full-swing PRBS7 transients of the channel and eq chain at three boost codes for the model's pulse responses, and short runs of the whole front end with the transmitter idle for the clock edges at the samplers. It also repeats the sampler bench's search for the sampler's decision instant in seven short runs. The model picks the boost code with the tallest eye and places the first bit so that its best sampling instant falls on a data clock's 50% crossing plus that decision delay.

The lane deck then holds the transmitter at zero differential through the operating point, starts the ring from `.ic` at the trained code and releases the logic in resume mode with the trained band, fine code, trims and boost. Every node carries a 10 GΩ shunt, so that gmin stepping finishes at the sampler latches, and the simulator's transient fallback is switched off, because it drops the ring's `.ic`. The CDR loop stays closed through the logic, which runs in Verilator inside ngspice (`d_cosim`, bridges with 1 ps delays). After 64 bits to settle, 127 bits are compared with those sent.

The bench prints the errors, the eye at the sampler inputs (its height at the samplers' decision instants, a decision delay after the data clocks' crossings, its width, and the offset of its centre from those instants), the energy per bit from both supplies, the vote balance and the DC left on the eq input at the first compared bit. The vote balance is (early − late)/(early + late), so it is negative when late votes dominate and the clocks sample late. The DC is fitted with the channel's cursors over the first 64 compared bits. The bench fails if that DC exceeds 5 mV or a clk2g edge is missing.

## Logic bench

The logic bench trains the whole of `rx_digital` from reset around a bit-by-bit link model with stated typical figures, and checks each case's outcome, as `doc/logic-bench.md` describes. It also runs an Icarus reset test that counts unknown outputs, and prints the deepest path of the logic mapped to the kit's slow library.
