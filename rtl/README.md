# RX16 lane logic

The lane logic trains the receiver from reset to lock and then closes the CDR loop on `clk2g`. After reset it searches the DCO band, calibrates the offsets with the eq input shorted, searches the fine code, lets the loop settle, and declares lock on a clean PRBS7 stream. With the resume strap high it skips training and starts tracking at preset codes, which is how the lane deck runs it. While locked it watches for signs that the lock is gone, which hold for any data, and then waits for the signal and trains again by itself. A host reads the trained codes and the status through an APB3 port on `pclk`, which is asynchronous to `clk2g`.

In the lane deck the logic runs inside ngspice through `d_cosim` as the library `build/cosim/rx16_cosim.so`, built from `rx16_cosim.v`.

## Ports of rx_digital

| Port | Direction | Bits | Meaning |
|---|---|---|---|
| clk2g | in | 1 | 2 GHz clock from div2 |
| rst_n | in | 1 | active-low asynchronous reset |
| resume | in | 1 | resume strap, sampled at reset release |
| q | in | 16 | demux2 bits, data on even indices and edges on odd |
| preset_band, preset_fine, preset_trims, preset_eqos | in | 5, 20, 40, 6 | resume codes, with `preset_fine` as {integer, 12-bit fraction} |
| preset_boost, preset_kp, preset_ki | in | 4 each | resume boost and loop gains |
| pclk, presetn, psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 1, 1, 8, 32 | APB3 slave |
| band, fine | out | 5, 8 | DCO codes |
| trims | out | 40 | sampler trims, trim k at bits 5k+4:5k, two's complement |
| eqos | out | 6 | lane offset DAC, two's complement |
| lvl | out | 8 | eq levels {cell3, cell2, cell1, cell0}, two bits each |
| cal | out | 1 | term calibration short |
| early_count, late_count | out | 8 each | votes since reset release, saturating at 255 |
| word, word_valid, word_clk | out | 32, 1, 1 | data word at 500 MHz, earliest bit in `word[0]` |
| prdata, pready, pslverr | out | 32, 1, 1 | APB3 read data and response |
| state, cause, locked | out | 4, 4, 1 | sequencer state, last failure or lock-loss cause, and lock on `clk2g` |

`rx_digital` has three parameters. `FRACTION` (12) is the width of the fine integrator's fraction. `KP_HIGH` and `KI_HIGH` (both 4) are the largest gains that CONFIG accepts and that the straps are clamped to. Only the loop-gain study builds the logic with other values.

## Co-simulation ports

The tables below give every field of the input vector `din[101:0]` and the output vector `dout[83:0]` of `rx16_cosim`. In a `d_cosim` instance you list `din[101]` first and `din[0]` last, and the same for `dout`. `cosim_ports.py` holds the same fields as `DIN_FIELDS` and `DOUT_FIELDS` for the deck generator.

| din field | Bits | Meaning |
|---|---|---|
| eqos_preset | 101:96 | lane offset DAC |
| ki_preset | 95:92 | integral gain |
| kp_preset | 91:88 | proportional gain |
| boost_preset | 87:84 | boost code |
| trim7_preset … trim0_preset | 83:79 … 48:44 | sampler trims, trim k at bits 44+5k+4 : 44+5k |
| fraction_preset | 43:32 | fine integrator fraction |
| fine_preset | 31:24 | fine integrator integer part |
| band_preset | 23:19 | DCO band |
| resume | 18 | resume strap |
| rst_n | 17 | active-low asynchronous reset |
| clk2g | 16 | 2 GHz clock from div2 |
| q | 15:0 | demux2 bits, data on even indices and edges on odd |

| dout field | Bits | Meaning |
|---|---|---|
| eqos | 83:78 | lane offset DAC |
| band | 77:73 | DCO band |
| fine | 72:65 | DCO fine code |
| trim7 … trim0 | 64:60 … 29:25 | sampler trims, trim k at bits 25+5k+4 : 25+5k |
| lvl | 24:17 | eq levels {cell3, cell2, cell1, cell0}, two bits each |
| cal | 16 | term calibration short |
| early_count | 15:8 | early votes since reset release, saturating at 255 |
| late_count | 7:0 | late votes since reset release, saturating at 255 |

The input vector is carried on four Verilog ports, `din_high`, `din_upper`, `din_lower` and `din_low` for bits 101:72, 71:48, 47:24 and 23:0. The output vector is carried on three, `dout_high`, `dout_middle` and `dout_low` for bits 83:56, 55:28 and 27:0. The vlnggen shim sets and reads bits with a 32-bit shift, so it cannot drive a port wider than 32 bits, and Verilator lists ports grouped by storage width. Every port here is 17 to 32 bits wide, so all seven fall in one group and keep their declared order. The flat node list of the instance is therefore exactly `din[101:0]` and `dout[83:0]`.

The wrapper holds the host port in reset (`pclk` and `presetn` low, the other APB inputs low), so nothing in the deck drives it. The word, the APB outputs and `state`, `cause` and `locked` are left inside. The lane deck drives `eqos_preset` from the trained `eqos` code and takes `eqos` out on the nets `eqos5` to `eqos0`.

## Modules

| Module | Function |
|---|---|
| rx_digital | lane logic top: reset synchroniser, the blocks below, the output selection between training and resume, and the vote tallies |
| rx_deser | 8 data bits a cycle into `word[31:0]`, earliest bit in `word[0]`, with `word_valid` and `word_clk` |
| cdr_pd | Alexander votes over the 8 bit pairs of a cycle, with the signed sum and the early and late counts |
| cdr_loop | second-order bang-bang loop filter, output `fine[7:0]` |
| freq_acq | transition and edge-error counter, no-signal check, band search, fine search with re-centring, and the lock watch |
| offset_cal | eqos search, then a trim search for each of the eight samplers |
| prbs_chk | PRBS7 checker with a saturating error count, a count of clean words and a count of sync losses |
| train_seq | training states, time-outs and failure causes, loss of lock and retraining, and the codes that the analog side sees during training |
| rx_regs | APB3 slave, configuration crossing and read-back |
| rx_resume | samples the straps, or the configuration, at reset release and drives the codes in resume mode |
| rx_boost | boost code to the four eq cells' levels |

Every module uses `clk2g` and an active-low asynchronous reset, and every flop is reset. `rx_digital` synchronises the release of `rst_n` with two flops, so the lane leaves reset on the second `clk2g` edge after `rst_n` rises. `band` resets asynchronously to its slowest code 0. The host side of `rx_regs` resets from `presetn`, and its `clk2g` side leaves that reset through its own two-flop synchroniser, so it runs while the lane is in reset.

Work that belongs at 500 MHz runs on one-in-four enables of `clk2g`: the PRBS checker on `word_valid` and the sequencer's timer on its own quarter count. There is no generated clock.

## Training sequence

`train_seq` leaves RESET on the cycle after `rx_resume` has sampled the strap. Without `resume` it trains through the states below in order, and each state ends in FAILED with its cause if it runs past its time-out. With `resume` high it goes straight to TRACKING. Each block's start, the checker's clear and enable, `track`, `cal` and the restart of the state timer follow a state change by one cycle.

| state | Name | What happens | Exit |
|---|---|---|---|
| 0 | RESET | lane in reset or straps not yet sampled | straps sampled |
| 1 | BAND_SEARCH | no-signal check, then the band search, `fine` at 0 | search done |
| 2 | OFFSET_CAL | `cal` high, eqos and trim searches at the found band | calibration done |
| 3 | FINE_SEARCH | successive approximation on `fine`, band step on a rail, final count check | search done |
| 4 | PHASE_SETTLE | loop tracking from `{fine, 12'h800}` | 2048 cycles, with the loop's `fine` off both rails |
| 5 | PRBS_CHECK | checker cleared and running | 64 consecutive clean words |
| 6 | LOCKED | loop tracking, errors counted, lock watched | loss of lock |
| 7 | TRACKING | resume mode, loop tracking, errors counted, lock watched | loss of lock |
| 8 | SIGNAL_WAIT | band 0, `fine` 0, the no-signal check repeated | transitions at both trim extremes |
| 15 | FAILED | `cal` and `track` low, band, trims and eqos held, `fine` at the acquired code | reset |

`locked` is high in LOCKED and TRACKING. `cause` is 0 until the first failure or loss of lock, then holds the last cause raised until the next reset, through a retrain and the next lock. The first training after reset ends in FAILED on any failure, NO_SIGNAL included, and stays there until the lane is reset.

| cause | Name | Raised when |
|---|---|---|
| 0 | none | |
| 1 | BAND_TOP | band 31 still reads a count above 1024 at fine 255 |
| 2 | NO_SIGNAL | a no-signal window reads fewer than 128 transitions |
| 3 | EQOS_RAIL | eqos ended on −32 or +31 |
| 4 | TRIM_RAIL | a trim ended on −16 or +15 and eqos did not rail |
| 5 | FINE_RAIL | fine ended on 0 or 255 after the band step, or no band step was possible |
| 6 | FREQ_CHECK | the final 16-window count lies outside 16384 ± 32 |
| 7 | PRBS_TIMEOUT | PRBS_CHECK ran past its time-out |
| 8 | STATE_TIMEOUT | any other state ran past its time-out |
| 9 | SIGNAL_LOST | a lock-watch window read fewer than 128 transitions |
| 10 | FINE_HELD | the loop's `fine` sat on 0 or 255 for 1024 cycles, or edge errors ended lock after it had touched a rail |
| 11 | SYNC_LOST | the PRBS checker lost sync while CONTROL's pattern check was set |
| 12 | LOCK_LOST | a lock-watch window read 16 or more edge errors |

The time-outs are parameters of `train_seq`, counted in `clk2g` cycles from the entry to the state. The timer advances every fourth cycle, so a state fails between 1 and 8 cycles after its limit, never before it. LOCKED, TRACKING, SIGNAL_WAIT and FAILED have no time-out.

| Parameter | Cycles | Longest normal stay |
|---|---|---|
| RESET_LIMIT | 64 | 1 cycle |
| BAND_SEARCH_LIMIT | 16384 | 34 windows, about 9800 cycles |
| OFFSET_CAL_LIMIT | 16384 | 8348 cycles |
| FINE_SEARCH_LIMIT | 131072 | two searches with every coarse bit confirmed, about 72000 cycles |
| PHASE_SETTLE_CYCLES | 2048 | |
| PHASE_SETTLE_LIMIT | 8192 | 2048 cycles |
| PRBS_CHECK_LIMIT | 16384 | about 70 words once synchronised |
| RAIL_HOLD_CYCLES | 1024 | |

## Loss of lock

In LOCKED and TRACKING, `freq_acq` measures back-to-back windows of 254 cycles with the trims as calibrated, and lock ends on any of these signs:

- A window with fewer than 128 transitions (SIGNAL_LOST). The samplers read one level, as they do when the input has gone and their offsets all lie on one side.
- A window with 16 or more edge errors (LOCK_LOST). An edge error is an edge sample that differs from the two equal data samples beside it. An open eye sampled at its centre never gives one, whatever the data, while sampler noise with no input gives hundreds a window and clocks that slip through the eye give 20 to 50.
- The loop's `fine` held on 0 or 255 for 1024 cycles (FINE_HELD). Edge errors after the loop has touched a rail since lock also count as FINE_HELD, because a railed loop lets the clocks slip.
- A loss of sync in the PRBS checker while the pattern check in CONTROL is set (SYNC_LOST). With the bit clear, which is its reset value, the checker's sync loss only counts in ERRORS, because mission data after training is not PRBS7.

None of these depends on the data's pattern or density, apart from a pattern that holds fewer than 128 transitions in 2032 bits. A signal gap whose sampler noise happens to mimic data with balanced votes and no edge errors is not seen, and the pattern check is the guard against it.

On a loss, `locked` falls, the cause is recorded, the loss count in STATUS rises, `resumed` is cleared in `rx_resume`, and the sequencer enters SIGNAL_WAIT. There `freq_acq` runs the no-signal check of the band search, one window with the trims high and one with them low, and repeats it for as long as a window reads quiet. Once both windows see transitions the band search goes on from band 0, and the sequencer follows it into BAND_SEARCH. This retrain runs the same states as the first training, with two differences. Any failure returns to SIGNAL_WAIT with its cause instead of ending in FAILED, so the lane tries again for as long as it runs. PHASE_SETTLE goes straight to LOCKED unless the pattern check is set, because the far end may be sending its own data by then. A gap of any length therefore ends in LOCKED once the signal is back, with no host write.
## Frequency acquisition

`freq_acq` counts transitions in the stream `q[0]`, `q[1]` … `q[15]`, then the next cycle's `q[0]`, over a window of 254 cycles, or of 4064 cycles for a 16-window measurement. The count is 1024 (16384) at the right frequency and rises when the DCO is slow. Each measurement starts 32 cycles after the codes change, so the DCO and the demux have settled.

Every window also counts edge errors, which only the lock watch uses. The no-signal check runs two windows at band 0 with every trim forced to +15, then to −16. A window with fewer than 128 transitions ends the search with NO_SIGNAL and band 0. The band search then steps band up from 0 with `fine` at 0 until a window reads 1024 or less and takes the band below it, or band 0. If band 31 still reads above 1024, one more window runs at band 31 with `fine` at 255. If that window reads 1024 or less, band 31 is kept for the fine search, and otherwise the search ends with BAND_TOP.

The fine search sets the bits of `fine` from bit 7 down and keeps a trial bit when the count is above its target, because the DCO still runs slow. Bits 7 to 4 take one window each. A window that reads exactly 1024 is measured again over 16 windows, and the bit is decided on that. Bits 3 to 0 take 16 windows each. If `fine` ends outside the middle half of its range (below 64 or above 191), band steps one toward the middle, down for a low code and up for a high one, and the search runs again once. A fine range spans about two band steps, so the band beside it holds the rate near mid-range, and a drift after lock cannot run `fine` onto a rail. There is no step below band 0 or above band 31, where the code is kept. A code on 0 or 255 after the step, or with no step possible, ends with FINE_RAIL. Note that the step needs a fine range of more than about one and a half band steps, or the band beside a code near the edge of the middle half cannot reach the rate. Last, a 16-window count outside 16384 ± 32 ends with FREQ_CHECK.

The loop starts from `{fine, 12'h800}`. While `track` is low, `cdr_loop` loads that start code continuously, so its output equals the acquired code when `train_seq` switches `fine` to it.

## Offset calibration

With `cal` high, `offset_cal` first searches `eqos` and then the trim of each sampler from 0 to 7. Each search is a binary search on the offset-binary code, from the most significant bit. Every step waits 64 cycles for the new code to reach the decisions and then counts the ones in exactly 256 decisions. For eqos these are the decisions of the four data samplers, `q[0]`, `q[2]` … `q[14]` over 32 cycles. For the trim of sampler k they are `q[k]` and `q[k+8]` over 128 cycles. A positive eqos and a positive trim both raise the ones density, as the sampler's trim DAC does on transistors, so a bit is kept unless the ones exceed 128. The trims stay at 0 during the eqos search.

A result on a rail sets its saturation flag. The calibration always runs all nine searches, so every flag is valid when it ends, and `train_seq` then reports EQOS_RAIL ahead of TRIM_RAIL. The whole calibration takes 8348 cycles.

## PRBS checker

`prbs_chk` checks each `word` on `word_valid` against x^7 + x^6 + 1, with `b[n] = b[n-6] ^ b[n-7]`. While it hunts, it checks the word against its own last seven bits. A word with no error, whose history holds a one, synchronises it. An all-zero history satisfies the recurrence, so a stuck-at-zero input never synchronises, and a stuck-at-one or inverted stream fails every bit. Once synchronised, the checker runs its own reference from the seven bits it locked on and compares every bit with it, so one wrong bit counts once. Eight consecutive words with errors drop the lock, and the checker hunts again.

The error count is 16 bits and stops at 65535. Errors count only while the checker is synchronised, so an outage shows as a few words of errors and then a loss of sync. The checker therefore also counts its losses of sync, up to 255. That count survives a clear and resets only with the lane, so a loss is never hidden by a retrain. The count of consecutive clean words stops at 255 and restarts at 0 on a word with an error. `train_seq` clears the checker on entry to PRBS_CHECK, to TRACKING, and to LOCKED straight from PHASE_SETTLE in a retrain, and the checker holds its counts while it is disabled, so they stay readable in FAILED.

## Host registers

`rx_regs` is an APB3 slave with no wait states. `pready` is always high. An access to any address that is not in the map, including an unaligned one, returns `pslverr` high and `prdata` 0, and a write there has no effect. A write to a read-only register, and a CONFIG write that is refused, also return `pslverr` high and change nothing.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | CONFIG | rw | [3:0] boost (reset 12), [7:4] kp (reset 1, 1 to 4), [11:8] ki (reset 1, 0 to 4) |
| 0x04 | STATUS | ro | [3:0] state, [7:4] cause, [8] locked, [23:16] losses of lock since reset, saturating at 255 |
| 0x08 | CODES | ro | [4:0] band, [15:8] fine, [21:16] eqos |
| 0x0C | TRIMS0 | ro | trim k of samplers 0 to 3 at [8k+4:8k] |
| 0x10 | TRIMS1 | ro | trim 4+k of samplers 4 to 7 at [8k+4:8k] |
| 0x14 | FLAGS | ro | [7:0] trim saturated, one bit a sampler, [8] eqos saturated |
| 0x18 | ERRORS | ro | [15:0] PRBS error count, [16] checker synchronised, [31:24] losses of sync since reset, saturating at 255 |
| 0x1C | CONTROL | rw | [0] pattern check (reset 0): a loss of sync in the PRBS checker ends lock |

Write CONFIG while the lane is in reset. A write toggles a strobe, which crosses to `clk2g` through two flops, and the `clk2g` side takes the configuration word on the toggle. The lane samples it once, at its reset release. While the lane is out of reset, seen on `pclk` through two flops, a CONFIG write is refused with `pslverr`, and CONFIG reads the boost and gains in use, which in resume mode are the straps. CONFIG also refuses, with `pslverr`, gains outside the range that the loop study shows stable: kp from 1 to 4 and ki from 0 to 4 (CDR loop gains, section Choice). The straps cannot be refused, so `rx_resume` clamps them to the same range. The configuration is used in training mode only, and in resume mode the straps set boost and the gains. A retrain keeps the boost and gains in use.

CONTROL can be written at any time. Its pattern check crosses to `clk2g` through two flops and takes effect at once. Set it while the far end sends PRBS7 and you want a lost pattern to retrain the lane, and clear it before the far end sends its own data.

The read-back fields cross to `pclk` through a two-phase request and acknowledge handshake rather than per-bit synchronisers, because the error count and the codes can change while you read them. Each acknowledged request captures all fields on one `clk2g` edge and holds them until `pclk` has copied them, so every read returns the fields of one instant. A field change reaches `prdata` within two rounds of the handshake, each about three `pclk` and three `clk2g` cycles.

## Phase detector

Pair j compares data `q[2j]`, edge `q[2j+1]` and the next data bit, which is `q[2j+2]` for pairs 0 to 6 and the next cycle's `q[0]` for pair 7. A pair votes only when its two data bits differ. If the edge sample equals the later data bit the clock is late and the vote is +1, which raises `fine`. If it equals the earlier bit the clock is early and the vote is −1.

Pairs 0 to 6 are voted straight from `q`. Pair 7 of a cycle is voted on the next cycle, together with that cycle's pairs 0 to 6, so each count covers the 8 pairs that end in one cycle. The first pair 7 after reset release is not counted. The sum (−8 to +8) and the two counts (0 to 8) are registered two edges after `q` is captured.

## Loop filter

The loop sums the votes of four consecutive cycles into a window W (−32 to +32) and updates once per window, every 2 ns. The gains are 4-bit unsigned multipliers:

| Path | Value |
|---|---|
| proportional term P | kp × W / 4 codes, rounded toward zero |
| integrator step | ki × W in units of 2^−12 code |
| integrator | 8 integer bits and 12 fraction bits, saturating at 0 and at 255 + 4095/4096 |
| output | fine = clamp(integer part + P, 0, 255) |

With kp = 4 one vote moves `fine` by one code through the proportional path. With ki = 4 a full window of 32 votes moves the integrator by 1/32 code. Because |ki × W| stays below 4096, a window changes the integer part by at most one code.

The gains are static while the loop tracks, so the loop holds their odd multiples from −7 to +7 in registers and looks up each vote's two products instead of multiplying. Sums of the products over the last two, three and four cycles slide every cycle, and the last cycle of a window picks them up. Counting from the edge that captures the window's last cycle, the loop loads these registers:

| Edge | Registers |
|---|---|
| 1 | `vote_sum` in `cdr_pd` |
| 2 | the last vote's products, and the sums of the three votes before it |
| 3 | P and its rounding flag, and the fraction plus ki × W in carry-save form with its low half added |
| 4 | P added to the integer part and to its two neighbours, and the fraction's high half |
| 5 | `fine`, the integer part and the fraction, stepped by the fraction's carry |

Counting from the `clk2g` edge that captures the first cycle of a window, `fine` changes on edge 8, or edge 5 after the capture of the window's last cycle. A window that holds n voted cycles reaches `fine` 4 + n edges after its first voted cycle. The demux's own `clk2g` rank adds one more cycle between the samplers and `q`, so the loop latency from the samplers to the DCO code is 9 cycles of `clk2g`, including the four-cycle window.

## Reset and resume

`rx_resume` samples `resume` and the presets on the first `clk2g` edge after the lane leaves reset. The presets must be static from before `rst_n` rises until then.

With `resume` high, `band`, `fine`, the trims, `eqos` and `lvl` equal the preset values from the moment `resume` and the presets are applied, through reset and after it, until a loss of lock clears `resumed` and the lane trains from band 0. The integrator starts from `{fine_preset, fraction_preset}` and the loop starts tracking two edges after the straps are sampled, once its output register holds the preset code. The sequencer goes from RESET to TRACKING, and `cal` stays low throughout.

With `resume` low, the outputs hold their reset values through reset: `band`, `fine`, the trims, `eqos` and `lvl` at 0 and `cal` low. At release `rx_resume` samples boost and the gains from CONFIG, and `train_seq` drives `band`, `fine`, the trims, `eqos` and `cal` as the training proceeds.

The vote tallies `early_count` and `late_count` count in both modes from the lane's reset release, and each stops at 255.

## Boost map

Cell c (0 is the first) gets level (b + 3 − c) / 4 in integer division, where b is the boost code limited to 12. Each code step raises one cell by one level in rotation, starting with cell 0, so codes 0 to 12 are distinct and codes 13 to 15 equal 12.

| Boost | 0 | 1 | 2 | 3 | 4 | 8 | 12 |
|---|---|---|---|---|---|---|---|
| cell0 cell1 cell2 cell3 | 0 0 0 0 | 1 0 0 0 | 1 1 0 0 | 1 1 1 0 | 1 1 1 1 | 2 2 2 2 | 3 3 3 3 |

## Building the co-simulation library

Run this from the repository root:

```
make -f rtl/rtl.mk cosim
```

The target runs `ngspice -- vlnggen` in `build/cosim/` and writes nothing outside it. ngspice exits 0 even when the Verilator build fails, so the target checks that `build/cosim/rx16_cosim.so` exists. A build takes about 20 s on one core.

In the lane deck, load the library with `delay=1p`, because `d_cosim` otherwise delays its outputs by 1 ns. Set `queue_size` to at least the 102 inputs, for example 512, and give every bridge 1 ps delays. For example:

```
.model lane_logic d_cosim simulation="build/cosim/rx16_cosim.so" delay=1p queue_size=512
.model to_logic adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=1p t_fall=1p
```

`rtl.mk` also has `rtl-lint` (Verilator `-Wall`), `rtl-synth` (Yosys with `read_slang`) and `rtl-test`.

## Verification

`tests/test_rtl.py` runs every check below with pytest. Each Icarus bench prints its checks as it runs and closes with `failures = N`. The run takes about 110 s on one core, including a library build.

| Bench | What it checks |
|---|---|
| `tb_rx16.sv` | presets through reset with `cal` watched on every edge in resume mode, TRACKING after resume, the reset values and the entry into the band search without `resume`, the detector's sign on late, early and quiet patterns including pair 7 across cycles and 300 random cycles, the deserialiser's bit order and cadence, the loop direction, first update and latency, the clamp at both rails, a top rail held past 1024 cycles that ends TRACKING with FINE_HELD, clears `resumed` and restarts the band search at band 0, the tally saturation and all 16 boost codes |
| `tb_freq_acq.sv` | a behavioural DCO and sampler stream of PRBS7 at a known data rate: band and fine within 2 codes of the ideal in band 12 and band 0, a coarse bit that reads 1024 decided on 16 windows, a band step up with a short fine range, a band step down after the data rate falls, FINE_RAIL, BAND_TOP, NO_SIGNAL on a dead input and on samplers that stop toggling with the trims low, FREQ_CHECK when the data rate moves during the check, re-centring down and up, no step at band 0 or 31 or within the middle half, watch windows that report quiet on a stuck input and edge errors on random edge samples and on edge 7 alone but nothing on PRBS7, windows back to back with the trims never forced, and a band search start that drops a window in flight |
| `tb_offset_cal.sv` | behavioural samplers with known offsets and 1 mV rms of noise: eqos within 3 steps of the mean of the data samplers, every residual within 4 mV, at least 256 decisions a step, trims at 0 during the eqos search, a trim beyond reach at either rail with only its flag set, and eqos beyond reach |
| `tb_prbs_chk.sv` | synchronisation within 3 words, clean words saturating at 255, injected errors counted exactly, no lock on stuck-at-zero, stuck-at-one or inverted PRBS7, a dropped lock and a new one after a bit slip with one `sync_lost` pulse, saturation at 65535, a frozen and a cleared checker, and the sync-loss count kept through a clear, saturating at 255 and cleared by reset |
| `tb_rx_regs.sv` | with `pclk` at 7.3 ns and at 0.37 ns: reset values, a CONFIG write crossing to `clk2g` and reading back, every read-back field, `pslverr` and zero data on unmapped and unaligned addresses, reads of a counter that changes every cycle, which stay consistent and never run backward, unstable gains refused and the range's ends taken, CONFIG refused and reading the gains in use while the lane runs, CONTROL written while it runs and crossing within three cycles, `pslverr` on a write to each read-only register, and the loss counts in STATUS and ERRORS |
| `tb_train_seq.sv` | the state order to LOCKED, the resume path, each cause from its block, EQOS_RAIL ahead of TRIM_RAIL, and each time-out with its cause and its length, with `cal`, `track`, the codes and `locked` checked on every cycle, lock ended by each sign with its cause, a rail held for 1024 cycles but not for fewer, edge errors after a rail touch as FINE_HELD, the retrain pulse and the loss count, a sync loss ignored without the pattern check, a retrain's failure back to SIGNAL_WAIT, the repeated no-signal check, PRBS_CHECK skipped or run by the pattern check, and NO_SIGNAL final in the first training |
| `tb_training.sv` | `rx_digital` around a behavioural front end: a CONFIG write in reset, training from reset to LOCKED with offsets and a data rate in band 9, 1000 clean words after lock, the status read over APB, NO_SIGNAL with no data, TRIM_RAIL with its flag read over APB, and a resumed lane that leaves TRACKING when the data stops and locks again from band 0 once it returns |

Besides the benches, `tests/test_rtl.py` runs these checks:

- The resume bench with the early and late votes swapped, the PRBS bench against a checker that locks on an all-zero history, the sequencer bench against one that reports EQOS_RAIL for a trim rail, and the sequencer bench against one that ignores a fine code held on a rail. Each copy must fail.
- Every module read by the flow's default frontend (`read_verilog -defer -sv`, one file at a time) with `rx_digital` elaborated, and a copy with a `return` statement put back, which must fail.
- A generated bench that drives every `din` field and reads every `dout` field by the positions in `cosim_ports.py`, and the same bench with one field shifted, which must fail.
- Verilator lint with `-Wall`, and Yosys synthesis of each module.
- The logic depth of `freq_acq`, `offset_cal`, `prbs_chk`, `train_seq`, `rx_regs`, `rx_resume` and `rx_digital`, mapped by Yosys and ABC to the kit's RVT SS library, with at most nine cells on the longest path between flops, inverters included.
- The library built by `make`, with its port order read back from the generated headers, in an ngspice deck. The deck has a `d_cosim` instance, adc_bridge inputs, dac_bridge outputs, a 2 GHz pulse clock through 50 Ω, a constant `q`, `resume` high and a preset. Every output field must equal its preset every 250 ps before and after reset release, and `cal` must stay low at every time point.

Generic Yosys synthesis (`synth -flatten`) gives these cell counts, flops included, and the depth check gives the cells on the longest path between flops:

| Module | Cells | Flops | Cells between flops |
|---|---|---|---|
| rx_deser | 62 | 59 |  |
| cdr_pd | 144 | 28 |  |
| cdr_loop | 1499 | 277 |  |
| rx_resume | 326 | 87 | 4 |
| rx_boost | 13 | 0 |  |
| freq_acq | 871 | 154 | 7 |
| offset_cal | 621 | 144 | 7 |
| prbs_chk | 890 | 155 | 9 |
| train_seq | 546 | 74 | 6 |
| rx_regs | 586 | 285 | 4 |
| rx_digital | 5719 | 1277 | 9 |

Every path stays within nine cells, including the paths behind the one-in-four enables, so the flow needs no multicycle exceptions for them. Timing closure at 440 ps is judged by the flow's STA.
