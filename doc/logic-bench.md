# Logic bench

The logic bench closes the loops of `rx_digital` around the bit-by-bit link model in `model/bitlink.py`. cocotb drives the Verilator build of `rx_digital` one `clk2g` cycle at a time. In each cycle it reads `band`, `fine`, `trims`, `eqos`, `cal` and `lvl`, advances the model by one `clk2g` period of the DCO at those codes, drives the 16 sampled bits on `q` and gives `clk2g` the period that the DCO gives, which is two DCO periods. An Icarus test then checks that no output of `rx_digital` is unknown after reset.

You run the whole bench from the project root:

```
python3 benches/logic.py
```

It builds in `$SIGNOFF_DIR/logic` when signoff sets that folder, and in `build/logic` otherwise. Each case prints one line with its name, result and CPU time as it finishes. The bench exits non-zero when it cannot run, for example when Verilator or Icarus fails to build the logic, a tool is missing or the simulator crashes. It then prints no figures.

## Link model

The model takes stated typical block figures, so the logic bench shares no results with the block benches.

| Quantity | Value in the model |
|---|---|
| Data | PRBS7 from the bench transmitter at 16 Gb/s, offset by a stated ppm |
| Pulse response at the sampler inputs | 12 mV pre-cursor, 200 mV main cursor, 40 mV and 10 mV post-cursors at top boost, knots half a UI apart with linear interpolation |
| Eye at the bit centre | 276 mV at top boost, 176 mV at boost 0, where the tail after half a UI is twice as large |
| DCO | 32 bands 3% apart, 256 fine codes of 250 ppm, so a fine range spans 2.1 band steps |
| Samplers | phase s at s/8 of the DCO period, offsets +12, −7, +4, −15, +9, −3, +18 and −11 mV for samplers 0 to 7, noise 1 mV rms from a fixed seed |
| Chain offset | +25 mV, shared by all eight samplers |
| trim | 3 mV a step, a positive code raises the ones density, as the sampler's DAC does |
| eqos | 2 mV a step, a positive code adds a positive differential |
| cal | the sampler inputs see zero differential |

Bit `q[i]` is sampler i mod 8, taken i eighths of a DCO period after phase 0 at the start of the cycle. So `q[2j]` is data bit j of the cycle and `q[2j+1]` is the edge after it.

A case puts the data rate in band b by scaling the DCO table so that a quarter of the rate lies halfway between band b and band b + 1 at fine 0. That is 1.5% above band b at fine 0, or fine 60, below the middle half of the fine range, so the fine search re-centres such a rate to band b − 1 near fine 180, except in band 0. Training always starts from reset at band 0. The band search stops at the first band that is fast at fine 0 and takes the band below. When band 31 is still slow at fine 0, one more window at fine 255 decides whether band 31 can reach the rate, so only a rate above band 31 at fine 255 ends in `BAND_TOP`.

A case can also remove the input (the sampler inputs then see their offsets and noise alone), step or ramp the transmitter's rate with the bit grid kept continuous, send 16384 random bits in place of PRBS7 as the far end's own data, and read or write the registers over APB while the lane runs.

## Cases

| Case | Set-up | Expected outcome |
|---|---|---|
| band_low_0ppm, band_low_plus300ppm, band_low_minus300ppm | rate in band 0, transmitter at 0, +300 and −300 ppm | LOCKED in band 0 |
| band_high_0ppm, band_high_plus300ppm, band_high_minus300ppm | rate in band 30, transmitter at 0, +300 and −300 ppm | LOCKED in band 29, re-centred |
| rate_in_band_31 | rate 4% above band 31 at fine 0, beyond band 30's reach | LOCKED in band 31 |
| rate_above_band_31 | the same table 8% slower, so the rate lies above band 31 at fine 255 | FAILED with `BAND_TOP` |
| count_exactly_1024 | band 3 at fine 0x55 runs at exactly a quarter of the rate, so the last fine bit sees 16 windows of exactly 1024 | LOCKED, fine handed over within one code of 0x55 |
| fine_rail_band_gap | the step from band 15 to band 16 is 8%, wider than the fine range, and the rate lies in the gap | fine reaches 255 in band 15, band steps to 16 for a new search, FAILED with `FINE_RAIL` |
| eqos_beyond_reach | chain offset 130 mV, so every sampler is more than 112 mV off | FAILED out of OFFSET_CAL with `EQOS_RAIL` or `TRIM_RAIL` |
| trim_beyond_reach | sampler 5 at −140 mV, which eqos cannot serve because it follows the data samplers | FAILED out of OFFSET_CAL with `EQOS_RAIL` or `TRIM_RAIL` |
| no_signal_from_reset | no input from reset on | FAILED with `NO_SIGNAL`, band back at 0 |
| signal_lost_in_settle | input lost once the sequencer enters PHASE_SETTLE | FAILED with `PRBS_TIMEOUT` |
| resume_tracking | `resume` high with presets at the trained codes | outputs equal the presets through reset, TRACKING and locked from release on, `cal` never rises |
| apb_configuration | pclk at 7.322 ns, CONFIG written in reset to boost 8, kp 4 and ki 2 | CONFIG reads back, an unmapped read gives `pslverr`, `lvl` follows the boost, LOCKED, and STATUS, CODES, TRIMS0, TRIMS1 and ERRORS agree with the lane |
| signal_gap_2us, signal_gap_100us | lock in band 0, then the input removed for 2 µs or 100 µs and restored | lock left in the gap with SIGNAL_LOST or LOCK_LOST, SIGNAL_WAIT at the gap's end, LOCKED again from the band search within 50 µs of the signal's return with no host write, one loss in STATUS, a sync loss in ERRORS, then error-free tracking |
| mission_data_after_lock | lock, then 50 µs of random data with the pattern check off | `locked` high throughout, ERRORS shows a sync loss and the checker out of sync, no loss of lock counted |
| pattern_check_on | lock, CONTROL's pattern check written while locked, then random data, then PRBS7 again | lock left with SYNC_LOST, a retrain through PRBS_CHECK, LOCKED again within 50 µs, both counts raised |
| drift_onto_fine_rail | resumed at code 250 of band 9, then a drift of +3000 ppm at 0.25 ppm a cycle | TRACKING left with FINE_HELD, LOCKED again in a faster band within 50 µs, error-free tracking |
| rate_step_beyond_reach | lock, then a +2% step, beyond the loop's slew | lock left with LOCK_LOST, LOCKED again within 50 µs, error-free tracking |
| supply_step_while_tracking | lock, then the transmitter stepped by −1000 ppm as a tracking run starts and back by +1000 ppm as the next one starts, a 10 mV supply step at the DCO's 100 ppm/mV | both tracking runs stay locked with error-free words and the frequency within one code, still LOCKED |
| fine_near_rail_drift | code 3 of band 12 at the rate, then a drift of −1000 ppm after lock | fine handed over in the middle half, in band 11, still LOCKED with error-free words and the frequency within one code |
| resume_then_gap | resumed at the trained codes, then a 2 µs gap | TRACKING left, a retrain from the band search with `cal` high, so `resumed` is cleared, LOCKED within 50 µs |
| config_refused_while_running | CONFIG written in reset with kp 6 ki 4, kp 0 ki 1 and kp 2 ki 5, then with kp 2 ki 1, then written again in FINE_SEARCH | the three unstable writes refused with `pslverr` and CONFIG unchanged, the stable write taken, the write in training refused while CONFIG reads the gains in use, LOCKED with the boost in use |

A training case also checks the following, from reset release until the lane locks or fails:

- `band` is 0 through reset.
- The lane locks within 50 µs of model time. A case stops after 100 000 `clk2g` cycles.
- No `clk2g` period is shorter than 440 ps.
- Every sampler's residual offset (its offset, the chain offset and eqos, less its trim) is within 10 mV.

Once a case is locked, it tracks for 2048 cycles. The mean DCO frequency must then lie within one fine code of a quarter of the rate, `locked` must stay high and `cal` low, and the words must pass a PRBS7 check with no error. A case that fails stays in the bench and counts its failed checks.

## Figures

| Figure | Meaning |
|---|---|
| `failures` | failed checks over all cases, where a case that crashes before its checks end counts as one |
| `cases` | cases that cocotb ran |
| `cal_fail_cases` | cases in which calibration cannot succeed, which flagged it and passed |
| `reset_unknown_outputs` | output bits of `rx_digital` that were x or z at any `clk2g` cycle from reset on |
| `logic_depth` | cells on the deepest register-to-register path of `rx_digital`, mapped to the kit's slow library |
| `cpu_s` | CPU seconds of the bench and of the tools that it ran |

## Reset test

`tests/rtl/reset_test.sv` drives every input of `rx_digital` to a known value with the APB port idle, applies reset, releases it and runs 400 cycles with a PRBS15 on `q`. It does this once in training mode and once in resume mode. Each output bit is watched on the falling edges of `clk2g` from two cycles after reset is applied, and the test prints `reset_unknown_outputs` as the number of output bits that were ever unknown. With the reset of `word` removed from `rx_deser`, it reports 32.

## Planted fault

`tests/faults/cdr_pd_vote_swapped.patch` swaps the early and late votes in `rtl/cdr_pd.sv`. You apply it to a copy of the project with `patch -p1`. On such a copy, the cases that must lock end in `PRBS_TIMEOUT`, and the resume case keeps its frequency but delivers words with errors. The sign-off runs the bench on the patched copy and needs `failures` above zero. No run of the patched copy is recorded here, so its count of failures is not given.

## Results

The figures below come from the logic bench in the whole CI run of commit 3df44a7. They are figures of the RTL on the link model with the stated typical figures above, not of transistors. The training cases ran at the reset gains, kp 1 and ki 1.

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 26 |
| cal_fail_cases | 2 |
| reset_unknown_outputs | 0 |
| logic_depth | 9 |
| cpu_s | 192 |

| Cases | Band | Lock time |
|---|---|---|
| band_low_0ppm, band_low_plus300ppm, band_low_minus300ppm | 0 | 16.82 µs |
| count_exactly_1024 | 3 | 17.34 µs |
| fine_near_rail_drift | 11, handed over at fine 122 | 21.03 µs |
| rate_in_band_31 | 31 | 27.21 µs |
| band_high_0ppm, band_high_plus300ppm, band_high_minus300ppm | 29 | 33.24 to 35.28 µs |

Both gap cases left lock 0.04 µs into the gap, because the edge errors of the sampler noise filled the watch window already under way. They, resume_then_gap and rate_step_beyond_reach ended lock as LOCK_LOST, pattern_check_on as SYNC_LOST and drift_onto_fine_rail as FINE_HELD, at +1400 ppm once fine had touched its top rail. Each locked again from the band search 16.56 to 16.82 µs after the signal returned, or after the loss in pattern_check_on, and 25.07 and 25.82 µs after the rate step and the drift, which moved the lane to fine 139 to 144 of band 0 and to band 10. Every lane that locked again then tracked with no word error and within 3 ppm of the rate. In supply_step_while_tracking the loop moved fine between codes 53 and 63 through the two 1000 ppm steps with no word error. Through 50 µs of mission data `locked` stayed high, and ERRORS counted one sync loss.

While tracking at kp 1 and ki 1, fine stayed within 2 to 7 codes in each case that reports its range, for example 57 to 62 in band_low_0ppm. In apb_configuration, which writes kp 4 and ki 2, it moved over 41 codes, from 39 to 79. The reset gains are chosen in CDR loop gains, section Choice.
