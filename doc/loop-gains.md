# CDR loop gains

`cdr_loop` is a second-order bang-bang loop. It sums the Alexander votes of four `clk2g` cycles into a window W of −32 to +32 and updates `fine` once a window. The proportional path adds kp × W / 4 codes to the integer part of the integrator, and the integral path adds ki × W / 4096 codes to the integrator. In training the gains come from the kp and ki fields of CONFIG, and in resume mode from `preset_kp` and `preset_ki`. CONFIG resets to the chosen kp 1 and ki 1, and the lane bench resumes with them. This page describes the study that sets them, its results and how you rerun it.

## Running the study

Run the study from the project root:

```
make loop-gains
```

The target runs `model/loop_gains.py`. The script builds `rx_digital` with Verilator in `build/loop_gains/verilator` and runs every gain pair in one cocotb simulation around the link model in `model/bitlink.py`. Each run prints one line as it ends. The script then prints a table of the runs and the worst case of each pair, writes the runs as CSV to `build/loop_gains/gains.csv` or to the path you give as its argument, and names the chosen pair. It uses one core for about 400 CPU seconds. It exits non-zero when the build or a run fails, when a run leaves no record or when no pair passes.

## Set-up

Every run starts the logic in resume mode and lets it track. The model takes its stated typical figures, which `doc/logic-bench.md` lists.

| Item | Value |
|---|---|
| Gains | kp 1, 2, 4 and 8, each with ki 0, 1, 2 and 4 |
| Transmitter | PRBS7 at 16 Gb/s offset by 0, +300 and −300 ppm, with seed 7 for every run |
| Presets | band 0, the integrator at the data rate (59.557 codes), trims and eqos at their trained codes, boost 12 |
| Start | sampling phase 0.29 to 0.33 UI late of the eye centre at the first cycle after reset |
| Length | 2000 `clk2g` cycles to settle, then 24 000 cycles measured |

## Measurements

The model knows where every sample falls on the transmitted bit grid. After each `clk2g` cycle the study records the position of the next sample on phase 0 and takes its distance from the eye centre, less whole bits. The eye centre is the middle of the horizontal eye opening at zero threshold. At boost 12 the model puts it 0.098 UI after the bit centre, because the post-cursors are larger than the pre-cursor. The other three data samplers sit 1, 2 and 3 UI later, off by that many UI times the DCO's frequency error, which stays below 0.004 UI over the chosen pair's fine range. Phase 0 therefore stands for all four.

| Figure | Meaning |
|---|---|
| pk-pk | peak-to-peak phase error over the measured cycles, in UI |
| rms | rms phase error about the eye centre, so the mean is included |
| mean | mean phase error over the measured cycles |
| settle | first cycle after reset release from which the mean of the last 256 errors stays within 0.05 UI of the measured mean, 255 being the lowest value it can show |
| held | the least-squares drift of the phase error over the measured cycles is within 0.1 UI, so the loop holds the transmitter's frequency |
| fine | range of `fine` over the measured cycles |
| word errors | errors that a PRBS7 check counts on the 6000 measured words, where one wrong bit counts three times |

`tests/test_loop_gains.py` checks the phase measurement. A constant offset must read back exactly, a DCO held at the nominal rate must drift by 8 × ppm × 10⁻⁶ UI a cycle against an offset transmitter, and an empty, non-finite or discontinuous series must raise an error.

## Choice

A pair passes when it has an integral gain and each of the three offsets holds frequency, gives no word error, stays in TRACKING and settles within 2048 cycles, the time that PHASE_SETTLE allows. Among the pairs that pass, the study takes the one with the smallest worst-case peak-to-peak error. The table gives the worst case over the three offsets, from the model run of `make loop-gains` on commit 244df94.

| kp | ki | pk-pk (UI) | rms (UI) | \|mean\| (UI) | settle (cycles) | fine | held | word errors |
|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0.056 | 0.049 | 0.049 | 269 | 55 to 63 | yes | 0 |
| 1 | 1 | 0.089 | 0.021 | 0.001 | 333 | 55 to 64 | yes | 0 |
| 1 | 2 | 0.093 | 0.021 | 0.003 | 360 | 55 to 64 | yes | 0 |
| 1 | 4 | 0.093 | 0.021 | 0.003 | 314 | 56 to 63 | yes | 0 |
| 2 | 0 | 0.198 | 0.034 | 0.024 | 255 | 51 to 69 | yes | 0 |
| 2 | 1 | 0.285 | 0.067 | 0.005 | 255 | 48 to 71 | yes | 0 |
| 2 | 2 | 0.289 | 0.072 | 0.002 | 259 | 48 to 71 | yes | 0 |
| 2 | 4 | 0.290 | 0.073 | 0.002 | 262 | 48 to 71 | yes | 0 |
| 4 | 0 | 0.639 | 0.158 | 0.034 | 255 | 39 to 79 | yes | 0 |
| 4 | 1 | 0.661 | 0.158 | 0.016 | 255 | 38 to 81 | yes | 0 |
| 4 | 2 | 0.661 | 0.159 | 0.007 | 255 | 38 to 81 | yes | 0 |
| 4 | 4 | 0.661 | 0.160 | 0.004 | 255 | 38 to 81 | yes | 0 |
| 8 | 0 | 952.861 | 277.036 | 66.153 | 26000 | 0 to 128 | no | 124954 |
| 8 | 1 | 952.861 | 277.036 | 66.153 | 26000 | 0 to 128 | no | 124954 |
| 8 | 2 | 952.861 | 277.036 | 66.153 | 26000 | 0 to 128 | no | 124954 |
| 8 | 4 | 952.861 | 277.036 | 66.153 | 26000 | 0 to 128 | no | 124954 |

The rows for kp 1 to 4 are the same as before the logic could leave lock. At kp 8 the clocks slip from the start, the edge errors end TRACKING, and the lane spends the run retraining from band 0, so its rows are the same for every ki and their phase figures measure that retraining rather than a dither.

The study chooses kp 1 and ki 1, which CONFIG takes at reset and the lane bench presets. At tt the transistor lane then compared 127 bits with no errors and a vote balance of −0.34 (`make lane`, schematic). The sampling phase then dithers by 0.089 UI peak to peak (5.6 ps) and 0.021 UI rms (1.3 ps) about the eye centre, and `fine` moves over 55 to 64 at ±300 ppm. With ki 2 or 4 the dither is within 0.005 UI of that. Each doubling of kp multiplies the dither by two to three, because the phase that a bang-bang loop overshoots by grows with its proportional step times its latency of 9 cycles. At kp 8 the loop slips bits at every offset.

The shipped logic refuses a CONFIG write with kp outside 1 to 4 or ki above 4 and clamps the straps to that range (`KP_HIGH` and `KI_HIGH` of `rx_digital`, both 4). The study builds `rx_digital` with `KP_HIGH` at 8 and `KI_HIGH` at 4, the largest gains of its grid, so that the straps reach every pair.

Pairs with ki 0 are left out although kp 1 with ki 0 has the least dither. Without the integral path the loop holds a frequency offset only through a standing phase offset, which is 0.049 UI at +300 ppm and grows with the offset.

## Limits of the study

The link model has no DCO phase noise and no transmitter jitter, so the figures give the loop's own dither. Tracking of jitter from those sources favours higher gains. The loop gain in frequency is the gain times the fine step, so a DCO whose fine step is twice the model's 250 ppm behaves like the rows with both gains doubled.
