RX16 design review
==================

The plan of RX16 was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand, and each finding below changed the plan. The cases S1 to S5 were raised later by a second reading of the plan and the specification, in which nothing was simulated, and each was entered here as a rule for its part. A reading of the changed plan added R12 to R16, and a reading of the first lane's netlists, benches and tests, with runs on another machine, added F1 to F12. The review of the model and the corner landings added the findings from R17 on. The table gives the failing case, its severity, the fix, and the test or run that now covers it. A finding whose part is not built yet stands in ``signoff/pending`` under the key given in its last column, and its rule is stated here so that the part is built to it.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The logic is in reset at t = 0 and drives reset codes, so the lane cannot start in tracking at the trained codes without hours of calibration and acquisition on transistors.
     - blocks every PRBS row
     - A fast-resume port, sampled at reset release, presets band, the fine integrator with its fraction, the trims, boost and loop gains. With ``resume`` high the logic goes straight to tracking with ``cal`` low.
     - ``tests/test_rtl.py`` (preset through reset, ``cal`` never rises); the lane bench runs in resume mode.
   * - R2
     - A transition count over 2032 bits cannot see an error below about 2950 ppm, so fine could end on a rail that a ±64 check passes.
     - blocks lock time
     - Band search with fine at its low rail, last four fine windows of 16 × 2032 bits, a band step and a new search when fine ends on a rail, and a failure cause when the count is outside 1024 ± 2.
     - ``tests/rtl/tb_freq_acq.sv``, and the logic bench's cases ``count_exactly_1024`` and ``fine_rail_band_gap`` (``benches/logic.py``).
   * - R3
     - The 50 ns coupling time constant against a 12 ns compare leaves up to 400 mV on the coupling capacitors when the transmitter holds a bit through the operating point.
     - blocks every PRBS row
     - The bench transmitter holds zero differential through the operating point, the ring starts from ``.ic`` without ``uic``, and cml2cmos is DC-coupled. The lane fails if the eq input's differential DC exceeds 5 mV at the first compared bit or a clk2g edge is missing.
     - The lane bench's start-up check at tt, and ``tests/test_lane.py`` for the idle transmitter, the ring's start without ``uic`` and a transmitter parked at one through the operating point, which the check must fail.
   * - R4
     - With 1 ns bridge delays and a 2 ns loop update, the first vote reaches the DCO near bit 96, so the launch phase must be right without help.
     - blocks PRBS rows at the slow corners
     - Bridge delays of 1 ps. Short clock runs of the whole front end at the trained codes give the data clocks' edges at the samplers, the model gives the pad-to-sampler delay at the trained boost, and the first bit is launched so that each clock's crossing plus the sampler's decision delay falls at the model's lock phase. The lane prints the early-minus-late vote balance.
     - The sampler bench and the model's block runs measure the sampler's decision instant, the lane launches on it and prints ``vote_balance`` and ``eye_centre_offset_ps``. ``make launch-shift`` runs the ss_hot lane as placed and 0.2 UI late, and ``tools/launch_shift.py`` fails unless the two vote balances have opposite signs (``tests/test_launch_shift.py``). On commit 6625d89 the balance read −0.250 as placed and +0.312 shifted, with no errors in either lane (schematic).
   * - R5
     - Long runs reach about 760 mVppd at cell 1, the cells compress, and with a fixed tail the output common mode falls at ss_hot.
     - degrades eye and model agreement
     - Replica-biased loads hold I·RL, cell 1 carries the most degeneration, every pair keeps Vds ≥ Vdsat at the slow corners, and the model's equaliser is the transistor pulse response from a full-swing transient.
     - The ctle bench's swing scope (``make ctle-swing``) prints ``compression_db`` and ``vds_margin_mv``; the lane bench takes the model's pulse response from a full-swing transient. Still open: through the channel at ss_hot_rclow the chain compresses by 2.7 dB and the least Vds − Vdsat is −28 mV (``eq_headroom``).
   * - R6
     - One clk2g rank cannot catch sixteen launches 31.25 ps apart at the slow library.
     - blocks PRBS rows at the slow corners
     - Samplers 0 to 3 are re-timed on phase 7 and 4 to 7 on phase 3, a 1:2 stage splits each group over alternate cycles, and clk2g then sees launches 125 ps apart.
     - The demux2 bench (``make demux2``) prints the passing window at the slow and fast corners.
   * - R7
     - Four band bits and eight thermometer fine wires cannot tile a 2.3:1 spread at 250 ppm.
     - blocks DCO rows and lock time
     - band[4:0] at about 3 to 4 % a step, fine[7:0] binary with no step above 500 ppm, and each fine range at least two band steps.
     - The dco bench at every corner prints the largest fine step, the least band overlap and the reach (rows ``dco_fine_step``, ``dco_reach_low`` and ``dco_reach_high``). In the sign-off run of commit 8e0b992 (schematic) the ring ran at all five corners, ss_hot_rclow among them, with a largest fine step of 372 to 442 ppm, band steps of at most 3.2 to 4.2 % and a least overlap of 2.38 to 2.56 band steps.
   * - R8
     - Offset calibration at the start band runs the logic and samplers up to 2.3 times too fast.
     - blocks lock on silicon, hidden by the model
     - Band resets to its slowest code, the band search steps upward, the logic is timed at 440 ps, and calibration follows the band search.
     - ``tests/rtl/tb_train_seq.sv``, and every training case of the logic bench, which checks that no clk2g period falls below 440 ps.
   * - R9
     - Fifteen gate levels do not fit a 2 GHz cycle at the slow library.
     - blocks flow setup slack
     - At most nine levels a stage, multicycle constraints of 4 on the enabled paths, ``pclk`` asynchronous to clk2g.
     - ``tools/logic_depth.py`` in ``tests/test_rtl.py`` and the logic bench (``logic_depth``). The flow's slack is not built yet (``rx16:spec:flow_setup_slow`` and the other flow rows).
   * - R10
     - Sampler seeds and DCO sweeps would have cost about 36 CPU hours in CI.
     - CI time-out
     - Noiseless transients allow one decision per step and a binary search. The DCO benches use at most 40 short runs, and only one lane case is trained on transistors.
     - Each command bench prints ``cpu_s``, and ``.ci/run`` prints the CPU time of each bench.
   * - R11
     - The ideal Rs·Cs zero moves 1.5 times higher at R 0.8 and C 0.8, and the lowest eq common mode was paired only with the hottest corner.
     - degrades boost and headroom margin
     - Three slow corners: ss_hot, ss_hot_rclow and ss_cold.
     - ``signoff run`` at all five corners.

   * - R12
     - A fault on a model row reruns the model bench at every corner after the other checks, which triples its time in CI.
     - CI time
     - The fault that moves the model's lock cases aims at a row held at tt alone, ``calibration_lock_time``, on a short bench.
     - The fault ``sampler_trim_inverted`` in ``signoff/rx16.toml`` fails ``spec:calibration_lock_time``: the calibration bench at tt runs the patched sampler, the logic bench's stated DCO and eq, and the lane case and four lock cases trained on them, and prints the lock time as ``nan``. The lane bench runs 96 lock cases at every corner.
   * - R13
     - Training always starts at band 0, so lock "from every start band" is the same run every time, and a start at band 31 runs clk2g beyond its timing.
     - blocks the lock rows
     - The lock cases shift the corner's DCO table so that the data rate lies in each of the 32 bands, at −300, 0 and +300 ppm, each from reset.
     - The lane bench's 96 lock cases a corner (rows ``lock_time`` and ``lock_cases``, the model bench's until the two benches merged). In the sign-off run of commit 8e0b992 every corner ran 96 cases, with a worst lock time of 26.9 to 27.8 µs (model).
   * - R14
     - Crossed fine bits 7 and 6 do not move the lock time, because the search lands on the physical code and the loop's dither rarely crosses a carry.
     - a fault that is never caught
     - The crossed fine bits aim at the DCO's fine-step row, and the inverted trim DAC at the model's lock row.
     - The fault entries ``dco_fine_bits_crossed`` (the DCO bench at tt on band 31's fine steps must miss ``dco_fine_step``) and ``sampler_trim_inverted`` (the calibration bench at tt must report lock cases that did not lock) in ``signoff/rx16.toml``.
   * - R15
     - The worst chain offset (51 mV) plus the sampler's needs at least 57 mV of reach, against 37.5 to 43 mV of trim.
     - rework of the logic and model
     - A lane offset DAC ``eqos[5:0]`` on the last eq cell, searched before the per-sampler trims, carried by the logic from the start.
     - ``offset_cal`` searches ``eqos`` and then the trims (``tests/rtl/tb_offset_cal.sv``, the logic bench's cases ``eqos_beyond_reach`` and ``trim_beyond_reach``). The DAC is ``circuits/eq_offset.sp``, and the ctle bench prints ``eqos_step_mv`` and ``eqos_range_mv``, 2.06 to 2.80 mV and 64.9 to 88.3 mV at the three slow corners in the sign-off run of commit 8e0b992 (schematic). Still open: the DAC's common-mode drop and the trim DAC's reach (``eq_offset_common_mode``, ``trim_dac_range``).
   * - R16
     - The launch-shift case needs a centred launch from the model, and a second ss_hot lane inside the CI bench doubles its time.
     - a case that cannot pass
     - The case comes with the model's launch, as a make target outside the CI run whose result is recorded.
     - ``make launch-shift`` runs the unshifted and the shifted ss_hot lane side by side and checks that the vote balance changes sign (``tests/test_launch_shift.py``). On commit 6625d89 the balance read −0.250 as placed and +0.312 shifted, with no errors in either lane (schematic).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix or rule
     - Covering test, run or pending key
   * - S1
     - With no signal at the pads, untrimmed samplers can give 2032 transitions a window at any DCO frequency, so the band search climbs to the top band and clk2g runs faster than the 440 ps that the logic is timed at.
     - can hang training on silicon
     - Rule for ``freq_acq``: before each band step, force the trims to both extremes; if the samplers stop toggling at either one there is no signal, so band returns to its slowest code and the sequencer reports the failure.
     - ``tests/rtl/tb_freq_acq.sv`` and the logic bench's case ``no_signal_from_reset``.
   * - S2
     - A single window that reads exactly 1024 can clear a fine bit wrongly, and the later bits cannot correct it.
     - fails training
     - Rule for ``freq_acq``: a window that reads exactly 1024 decides its bit on 16 windows.
     - ``tests/rtl/tb_freq_acq.sv`` and the logic bench's case ``count_exactly_1024``.
   * - S3
     - Lock can settle next to the low rail of fine, and a later drift of temperature or supply pushes fine onto the rail with no rule to change band.
     - bit slips after lock
     - Rule for ``freq_acq`` and the DCO: after the fine search, a fine code outside the middle half of its range moves band one step towards the centre and searches again, and the fine range is sized for the measured drift.
     - Built with R20: the logic bench's case ``fine_near_rail_drift`` and ``tests/rtl/tb_freq_acq.sv``. A drift beyond the band's reach ends lock with FINE_HELD and retrains (R19).
   * - S4
     - An NMOS calibration short at 0.665 V cannot silence a live 50 Ω line at a 0.45 V common mode, so offset calibration accepts a wrong trim.
     - wrong trims on silicon
     - The term's short is complementary, with its on-resistance at ss_hot stated in the circuit. A slow-corner bench that runs the trim search with PRBS7 on the pads is still to come.
     - The short is in ``circuits/term.sp``; the bench stands in ``signoff/pending`` (``review_cal_short_bench``).
   * - S5
     - Trimming at boost 0 cancels eq-cell offsets amplified by the high DC gain of code 0, which leaves the wrong correction at the boost code in use.
     - sampler offset above the limit
     - Rule for ``offset_cal``: calibrate at the configured boost code, and include eq-cell mismatch in a fixed-seed calibration run.
     - ``offset_cal`` runs at the configured boost (``tests/rtl/tb_training.sv``). The fixed-seed run with transistor eq-cell mismatch waits (``review_cal_at_boost``).


Findings of the first lane's review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covering test, run or pending key
   * - F1
     - On a clean clone of another machine a fresh channel fit gave 259 elements against 233 committed, because the least-squares refinement stopped at its evaluation cap and where it stopped depended on the BLAS kernel.
     - CI red on another machine
     - The skin branches stop below the fit band, and the fit fails unless it converges. The test rebuilds the ladder from the committed netlist, checks its fit error and delay, and renders it back byte for byte. Package versions are pinned.
     - ``tests/test_channel.py``.
   * - F2
     - CI stopped at its first failing step, so a test failure skipped the sign-off, and a failed sign-off skipped the CPU-time table and the pending list.
     - failures hidden in CI
     - ``tools/check.sh`` runs every step, prints the CPU times and ``signoff/pending`` always, and exits with the worst status. It runs ``signoff run`` on each configuration in ``signoff/``.
     - ``.ci/run``.
   * - F3
     - The lane had no operating point at tt and ff_cold, because a 1 TΩ shunt is too weak for gmin stepping and the transient fallback dropped the ring's ``.ic``.
     - blocks every PRBS row
     - ``rshunt=1e10`` and the fallback switched off in the lane, dco and ctle decks.
     - The lane bench at tt (``make lane``).
   * - F4
     - The eye was cut at ±UI/2 around the clock, so a centred 0.68 UI eye sampled 25 ps early read 0.436 UI.
     - wrong eye figures
     - The eye is swept over ±1 UI with each instant kept with its bit, fails when still open at the sweep limit, and reports the centre's offset from the clock.
     - ``tests/test_measure.py`` (shifts of ±25 and ±30 ps).
   * - F5
     - The docs read a negative vote balance as early sampling, against the definition in the measurement code.
     - wrong diagnosis
     - A negative balance means late votes dominate. The lane prints the eye centre's offset beside the balance.
     - The lane bench's ``vote_balance`` and ``eye_centre_offset_ps``.
   * - F6
     - The lane's figure code had no test, and the start-up DC was averaged over all 127 compared bits.
     - a wrong gate can pass
     - The DC is fitted with the channel's cursors over the first 64 compared bits. A test on synthetic waveforms with a known lag, three flipped bits, a known DC and a known supply current, and a parked-transmitter case that the start-up check must fail.
     - ``tests/test_lane.py``.
   * - F7
     - Only the lane and model benches printed ``cpu_s``, a pending key named here did not exist, and S1 to S5 were credited to a reading with no record.
     - false report
     - Every command bench prints ``cpu_s``, keys are real, and the origin of S1 to S5 is stated above.
     - ``tools/bench_times.py`` in ``.ci/run``.
   * - F8
     - Absolute paths of one machine were committed in the channel README, the table generator and ``.ci/run``.
     - CI red on another machine
     - Relative commands, ``$PDK_ROOT``, and the interpreter found on ``PATH``.
     - ``.ci/run`` on a clean clone.
   * - F9
     - One figure had two values in the README and the pending list, and a logic depth came from no script.
     - false report
     - Every figure in the README and the pending list is taken from one recorded ``signoff run`` and names it. The logic bench now prints the depth as ``logic_depth``.
     - The README's results table.
   * - F10
     - A generic mapping of ``cdr_loop`` gives 14 levels from the integrator to its product, against nine, and the loop latency is about 11 cycles of clk2g against 9.
     - flow setup slack
     - ``cdr_loop`` holds its gains' odd multiples in registers and slides its window sums, which gives eight levels and a latency of 5 edges after a window's last cycle, 9 cycles of clk2g from the samplers to the DCO code. The logic bench prints the deepest path of ``rx_digital``.
     - ``tools/logic_depth.py``, run by ``tests/test_rtl.py`` on every module and printed by the logic bench.
   * - F11
     - The loop gains (kp 2, ki 1) have no run behind them, and about 8 codes of proportional step give roughly ±0.25 UI of dither.
     - lock margin
     - kp 1 and ki 1, chosen from runs of the logic on the model at 0 and ±300 ppm. The loop then dithers by 0.089 UI peak to peak on the model, against 0.285 UI with kp 2 and ki 1.
     - ``make loop-gains`` (``model/loop_gains.py``, on the model), recorded in ``doc/loop-gains.md``. CONFIG resets to kp 1 and ki 1, and the lane presets them.
   * - F12
     - The sampler test's both-orders case reversed a reversed list, the sampler bench printed the constant seed count, two measurement functions had tests but no user, and the lane deck omitted the co-simulation's ``queue_size``.
     - weak tests
     - Each fixed: both orders tested, the count run printed, the unused functions removed, ``queue_size=512`` set.
     - ``tests/test_sampler.py``, the sampler bench, ``tests/test_lane.py``.


Findings of the review of the model and corner landings
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R17
     - Benches took each other's runs from a shared store of decks inside one sign-off run, and the store's key left out the co-simulation library and the OSDI model.
     - breaks the sign-off's rules
     - Every bench runs every deck that its figures come from, and the store is removed.
     - ``tests/test_ngspice.py`` (every run reaches the simulator) and the whole CI run.
   * - R18
     - CI cost about 380 CPU minutes once no run was shared: the lane bench 1235 to 1259 CPU s a corner, the model bench about 800, the DCO bench 374 to 799, the sampler bench 320 to 442, and the two circuit faults about 40 minutes on two cores after every other check. A 2-core machine would not finish inside CI's 120 minutes.
     - nothing lands
     - The lane deck, its clock runs and the model's DCO points run at a 3 ps largest step, and the lane deck with KLU. The model's anchor bands take one window on a coarse step. A clock run within two codes of the target ends the search. The DCO bench takes its crossings on a cubic and guesses each operating point, so its runs settle without reruns. The inverted-trim fault runs the rowless calibration bench at tt, and the crossed-fine-bits fault the DCO bench's fine-step scope at tt.
     - ``tools/bench_times.py`` (``tests/test_bench_times.py``) prints each bench's CPU time at every corner and each fault's CPU and wall time, and ``tools/check.sh`` the whole run's CPU minutes and wall time, in every CI run. The whole CI run of commit 6625d89 took 216.5 CPU minutes and 37 minutes on 8 cores, with every row and fault that was met still met. It stays above the aim of 200 CPU minutes (``ci_cpu_budget``).
   * - R19
     - LOCKED was final. With the input removed for 2 µs during tracking the lane stayed LOCKED with no cause while the checker counted 138 errors and lost sync, and with the rate moved 0.1% after lock at fine 3 fine ran onto its rail with thousands of errors, still LOCKED.
     - fails on silicon
     - LOCKED and TRACKING end on a lock-watch window that reads fewer than 128 transitions (SIGNAL_LOST) or 16 or more edge errors (LOCK_LOST), on fine held on a rail for 1024 cycles (FINE_HELD), or on a checked sync loss (SYNC_LOST, R31). The lane records the cause, counts the loss, waits in SIGNAL_WAIT and trains again by itself. Edge errors were added to the quiet window because calibrated samplers with no input toggle on their own noise, so a gap rarely reads quiet.
     - Logic bench cases ``signal_gap_2us``, ``signal_gap_100us``, ``drift_onto_fine_rail`` and ``rate_step_beyond_reach``, each of which fails on the logic before the fix; ``tests/rtl/tb_train_seq.sv`` and ``tests/rtl/tb_freq_acq.sv``.
   * - R20
     - The band search takes the band below the first fast band and one window cannot see 750 ppm, so the rate could land at fine 3, where a 0.1% drift puts fine on its rail.
     - fails on silicon
     - After the fine search, a code outside the middle half of the fine range moves band one step toward the middle and searches fine again. A fine range spans about two band steps, so the code lands near mid-range.
     - Logic bench case ``fine_near_rail_drift`` (code 3 of band 12 at the rate, handed over in band 11 at code 122, then a −1000 ppm drift with error-free words), which fails on the logic before the fix; ``tests/rtl/tb_freq_acq.sv``.
   * - R21
     - A CONFIG write in FINE_SEARCH read back the new value and took effect only at the next reset, and kp 6 with ki 4 trained, passed PRBS_CHECK and then made errors.
     - misleads the host
     - A CONFIG write is refused with ``pslverr`` while the lane is out of reset, and CONFIG then reads the boost and gains in use. Gains outside kp 1 to 4 and ki 0 to 4, the range that ``make loop-gains`` passed, are refused over APB and clamped on the straps.
     - Logic bench case ``config_refused_while_running``, which fails on the logic before the fix; ``tests/rtl/tb_rx_regs.sv``.
   * - R22
     - Errors count only while the checker is in sync, so a 20 µs outage read as 129 errors, and a resumed lane at −600 ppm read 0 while 170 words were wrong.
     - hides outages
     - The checker counts its losses of sync in ERRORS [31:24], saturating at 255 and kept through a retrain until the lane is reset, whether or not the pattern check ends lock.
     - Logic bench cases ``mission_data_after_lock``, ``pattern_check_on`` and the two gap cases, which read the count over APB; ``tests/rtl/tb_prbs_chk.sv``.
   * - R23
     - The stock flow's default Verilog frontend (``read_verilog -defer -sv``) stopped at ``return`` in ``cdr_loop``, ``prbs_chk``, ``train_seq`` and ``rx_regs``.
     - blocks the flow
     - Every function assigns its result to its name, so both the default frontend and ``read_slang``, which ``tools/logic_depth.py`` and ``make rtl-synth`` use, read the logic.
     - ``tests/test_rtl.py`` reads every module with ``read_verilog -defer -sv`` and elaborates ``rx_digital``, and a copy with one ``return`` put back must fail. The flow bench is not built yet (``rx16:spec:flow_*``).
   * - R24
     - The ring moved by 358 to 515 ppm for each millivolt of supply at the five corners. The loop cannot act for about 104 UI, so a 4.5 mV step used the half eye at ss_hot.
     - fails on silicon
     - The clock path's tails mirror the bias block's reference diode on ``iref`` with no copy between, the band switches are SLVT with plate holds small enough that their leakage barely moves the plates, and a 300 kΩ steal from the reference diode cancels part of the ring's own move. The ring now moves by +6.4 to +89.6 and −82.6 ppm/mV (ss_hot_rclow) at the five corners.
     - The DCO bench's ``supply_ppm_per_mv`` at every corner (the supply scope, ``make dco-supply``, outside CI since the merged lane bench), and the logic bench case ``supply_step_while_tracking``, which steps the ring by 1000 ppm each way while tracking with no word error (design notes, "Supply rejection and analog margins").
   * - R25
     - The replica's load was 4 fins against 3 for one eighth of a cell, and its tail skipped a copy, so the cells sat 18 to 24 mV above the reference at ss_hot_rclow.
     - erodes headroom
     - The replica is one eighth of a cell in load (3 fins and eight times ``rload``) and in tail chain (a 1-fin sink from ``nbias``, a PMOS diode and copy). The error amplifier's output stage runs at its mirror's density, so it has no systematic offset, and ``rload`` is 525 Ω so that the PMOS loads still carry current at ss_hot_rclow. Every cell lies within 1.5 mV of the reference.
     - ``tests/test_bias.py`` (operating points at the five corners, codes 12 and 0, each cell within 10 mV of ``vref``) and the ctle bench's ``output_cm_min_v`` and ``output_cm_max_v``.
   * - R26
     - ``clk_buf``'s tail sat on ``nbias`` in triode and carried 0.31 to 0.41 mA, set by the ring's common mode and vdd.
     - supply and corner drift of the clock path
     - The tail is 137 fins on the reference diode, 0.32 to 0.35 mA and at least 40 mV above Vdsat at every corner, and the size comments of the clock path are restated from the operating points.
     - Operating points of the clock generator at the five corners (design notes, "Clock buffer tail in triode"), and the DCO bench's duty cycle and phase error.
   * - R27
     - The DCO bench returned the third attempt of a code whatever its residual, and the supply runs took a fourth run with no check.
     - erodes the fine-step margin
     - A run still outside its residual after its attempts goes on at most four times more, each settling for 16 cycles and measured over windows of 16 cycles, and then fails the bench. The supply runs and the model's table take the same rule at their own tolerances.
     - ``tests/test_dco.py`` (a run that settles on its second attempt, one that never settles, the supply pair and the model table refusing unsettled runs, the longer windows of a further attempt).
   * - R28
     - The ctle AC sweep held every sampler clock low, so at ss_hot_rclow code 12 read 0.41 dB more boost and code 0 0.42 dB less than with four samplers evaluating.
     - erodes the boost margin
     - The sweep runs every code with the samplers precharged and with phases 0 to 3 evaluating, and reports the lower boost at codes 1 to 12 and the higher one at code 0.
     - The ctle bench's ``boost_max_db`` and ``boost_min_db``, and ``tests/test_ctle.py``.
   * - R31
     - Ending LOCKED on the PRBS checker's sync loss would drop the link as soon as mission data replaces PRBS7, and a retrain would then fail PRBS_CHECK.
     - fails on silicon
     - The checker's sync loss ends lock only while the pattern check in CONTROL is set, a bit the host can write at any time and which takes effect at once. A retrain with the bit clear locks on the settled phase without PRBS_CHECK.
     - Logic bench cases ``mission_data_after_lock`` (50 µs of random data keep ``locked`` high) and ``pattern_check_on``.
   * - R33
     - Cascoding the two 1-fin sinks left the ring at about 406 ppm/mV, because the PMOS copies carried the move.
     - a fix that misses
     - No copy stands between the reference and the ring's tails (R24). With the copies gone the ring's own path moved it by −113 to +104 ppm/mV, through its tail's output conductance at the top bands and its on band switches at ss_hot_rclow, which the SLVT switches and the steal take in.
     - The DCO bench's ``supply_ppm_per_mv`` (``make dco-supply``), three recorded attempts in the design notes.
   * - R34
     - A retrain into a gap that outlasts one window would end in NO_SIGNAL, which is final, and a resumed lane in TRACKING had no exit.
     - fails on silicon
     - After a loss of lock the lane waits in SIGNAL_WAIT, repeating the no-signal check window by window, and every failure of a retrain returns there. NO_SIGNAL is final only in the first training after reset. TRACKING ends on the same signs as LOCKED and clears ``resumed``, so the retrain runs from band 0 in training mode.
     - Logic bench cases ``signal_gap_100us`` and ``resume_then_gap``, which fail on the logic before the fix; ``tests/rtl/tb_train_seq.sv``.
   * - R35
     - 200 CPU minutes lies below the floor of the lane and model benches' fixed runs unless a large item is cut.
     - CI time
     - A costed floor in the README. The large item cut is the lane deck's step, from 2 to 3 ps with the clock runs and the model's operating-band DCO points, checked on the ss_hot lane at 2, 3 and 4 ps, then at ss_cold and ff_cold.
     - The ss_hot lane at 3 ps kept 0 errors, 207.9 mV and 0.490 UI against 206.5 mV and 0.477 UI at 2 ps (design notes, "Lane step"), and the whole CI run (CPU total above).


Findings of the review of the budget, logic and analog-margin landings
----------------------------------------------------------------------

The findings R36 to R46 of this review belong to the clock path, the eq chain and the logic, and are entered with the parts that mend them. R36, R37, R39 and R40 are entered below with the clock path's changes; R38 and R41 to R46 stand in ``signoff/pending`` until their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R36
     - One 7-fin reference diode (σ 11.3 mV, about 17% of every tail per σ) set the ring, cross-coupled and clock-buffer tails. At ss_hot_rclow, band 11 fine 132, from a cold start, the ring swung 146 mV with 48.5% clocks, 77 mV and falling at 1σ on that diode, and stopped at 2σ.
     - fails on silicon
     - The clock path's tails mirror ``nclk``, a 100-fin diode at the old density (255 to 271 µA), fed from the 20 µA input through cascoded, degenerated mirrors of many fins at a low density, about 2.8% of the tails' current per σ in all. The clock bench runs the bias block and clock path with a threshold offset on every device (30 mV/√fins), from a cold start at the operating code with the lane's loads.
     - The clock bench at ss_hot_rclow inside CI (rows ``clock_duty_min``, ``clock_duty_max``, ``clock_swing``, ``clock_seeds``), and ``make clock-mismatch`` with 50 seeds at the three slow corners. With the offsets on the bias block alone, four seeds at ss_hot_rclow kept 119.6 mV of swing (0.80 of nominal) and 47.6 to 49.1% duty. With every offset (commit 4fdf5b1) the least swing was 105.3, 286.8 and 298.6 mV at ss_hot_rclow, ss_hot and ss_cold over the seeds that ran, and the DC-coupled converters' own mismatch spread the duty to 24.2 to 72.4% at ss_hot_rclow. ``cml2cmos`` is now AC-coupled into self-biased inverters, and over 50 seeds at ss_hot_rclow with every offset (commit 07104a5) every seed ran, with duty cycles of 47.33 to 52.93%, in the CI run of commit 2bf19c6 too. Seed 2 swung 94.7 mV there, and 3 of 50 seeds less than 100 mV, through the bias block's offsets (101.4 mV with those alone). The reference chain's input and steal devices now have four times their fins at the same densities, and the steal is degenerated, which took seed 2 to 110.5 mV in the four seeds of the clock bench, but over 50 seeds seed 36 still swings 98.3 mV (listed as ``clock_swing_fifty_seeds``; design notes, "Clock reference").
   * - R37
     - The off fine plates were held by 2 to 16 MΩ, so a plate that turned off started at 0 V and its NMOS conducted on the negative swing for tens of ns. At ss_hot band 31, fine 95 to 96 ran −964 ppm after 4 ns where the static step is +243 ppm.
     - loop on the wrong gain
     - Every off fine plate is pulled to vdd by a PMOS switch on its NMOS switch's gate, in series with a resistor of 0.4 ns over its capacitance, so it settles in well under a nanosecond and draws nothing while on. The DCO bench changes the code mid-run at the operating band and prints each step within 2 ns and after 4 ns beside the static one.
     - The DCO bench's mid-run steps at every corner (row ``dco_fine_step_early_sign``) and ``tests/test_dco.py`` (a ring that runs the wrong way at first, a known step of either sign). After 4 ns every step has its static sign; within 2 ns the two 127/128 carries still read the wrong sign at every corner, because the ring's edges jump early by up to 25 ps at a carry, so the row stays open with three recorded attempts.
   * - R39
     - The benches fed ``iref`` from an ideal 20 µA source, so the ring's supply figure held only for an ideal reference (+136 ppm/mV at ss_cold through a 1:1 8-fin PMOS mirror on vdd).
     - a budget on an ideal part
     - The IP needs a reference of 5 MΩ or more output resistance, stated in the README. Every bench feeds ``iref`` through ``reference_source``, 20 µA in parallel with 5 MΩ from vdd. At 0.6 MΩ the reference would move by 83 ppm/mV and ss_hot_rclow would have no margin left.
     - ``make dco-supply`` at the five corners through that source: −15.6, +67.9, −92.3, +78.0 and −10.6 ppm/mV at tt, ss_hot, ss_hot_rclow, ss_cold and ff_cold with the resized reference chain (commit 4bfe4f6 at tt, ss_cold and ff_cold, 51c6031 at ss_hot and ss_hot_rclow, the same netlist, schematic), against −19.7, +62.0, −96.6, +73.3 and −12.4 ppm/mV before it (commit 4fdf5b1).
   * - R40
     - About 46 fF of tail gate-drain capacitance hung on the undecoupled reference line, so a 10 mV supply step in 50 ps moved the ring's phase by −3.4 ps in 3 ns at tt and −7.1 ps at ss_cold.
     - margin
     - The clock reference diode carries 2 pF to vss, the PMOS mirror's gates 6 pF to vdd, and the steal 400 fF from vdd with a supply-sensing pair, so the bias slows the ring after a step as much as the ring itself runs ahead.
     - The DCO bench's supply scope steps vdd by 10 mV in 50 ps at the operating code and prints the phase moved 6.5 ns later (``supply_step_phase_ps``, ``make dco-supply``): +0.79, −4.03, +5.09, −4.48 and +0.06 ps at the five corners with the resized chain (the runs above), against +0.64, −4.09, +5.15, −4.54 and −0.01 ps before it (commit 4fdf5b1, schematic), and ``tests/test_dco.py`` (a known phase step of either sign).
   * - R56
     - 100 fins at 20 µA would copy a tenth of the ring's tail current, and tails 14 times larger would put 1.3 pF on a 1.9 kΩ diode.
     - the ring stops
     - The 100-fin diode runs at 260 µA, mirrored up from the 20 µA input, and the steal is scaled with it (20.3 kΩ into a 56-fin diode over 2.5 kΩ, a 56-fin copy over 2.5 kΩ, with the sensing pair) so that it keeps its share.
     - The bias copies bench at every corner (row ``bias_copies``), the DCO bench's supply figure and the clock bench.
   * - R47
     - Re-centring moved tt from band 24 to 23, ss_cold from 31 to 30 and ff_cold from 11 to 10, but the model's table simulated only the band that holds the rate at fine 0 and interpolated band 23 from band 16 (3.8588 GHz in the model, 3.8380 GHz on transistors). The lane's first clock run missed by 17.5, 20.1 and 10.1 codes, and the tt lane ran fine 125 where the logic trained 108.
     - a row read off the wrong codes
     - The table applies the logic's re-centring rule to its own target code and then simulates the trained band's fine 0 and 255 and its target code on the lane's step, so the model trains where it simulated.
     - ``tests/test_dco.py`` (the rule in both directions and at bands 0 and 31); the lane bench prints the first clock run's distance from the target (``first_clock_error_codes``), −0.39 to +0.48 codes at the five corners in the CI run of commit 386638b, one clock run each.
   * - R48
     - The inverted trim DAC ran a bench with no row and was caught by a message, so no circuit fault moved a row of the model.
     - a requirement unmet
     - The calibration bench holds the row ``calibration_lock_time`` at tt, and the fault ``sampler_trim_inverted`` must fail it.
     - The sign-off's fault check on ``spec:calibration_lock_time``.
   * - R49
     - The sign-off took 249 to 295 CPU minutes, because the model and lane benches each ran the DCO table, the boost search and the sampler runs at every corner, and the logic was built for cocotb 14 times. On two cores it passed CI's 120 minutes.
     - nothing lands on 2 cores
     - One lane bench runs the block runs once a corner, the lane case and the 96 lock cases, then the lane deck. ``make cocotb`` builds the logic once for every bench that trains it on the link model, and a bench whose sources differ from that build's builds its own. The DCO supply runs and the ctle full-swing transient, which feed no row, moved to make targets, and the boost search takes fewer full-swing transients.
     - ``.ci/run`` prints the CPU time of every bench and the whole run (README, "Sign-off cost"). The CI run of commit 386638b took 163.5 CPU minutes and 29 minutes on 8 cores, with 15 CPU minutes of 180 kept for the flow.
   * - R50
     - At ss_hot_rclow band 31 fine 255 from a cold start, run 2 read 7.1 ppm to come, and runs 5 and 6 then moved the point by 225 ppm, because short follow-on runs cannot see a slow drift.
     - a row's figure
     - After a cold start a point is accepted only after one run of 16 cycles.
     - ``tests/test_dco.py`` (a drift slower than the short window, which the old rule accepts).
   * - R51
     - ``benches/dco.py`` imported ``model.lane``, which imported ``benches``; two product files imported ``tests.logic``; ``model/run.py`` held three benches with the clock search, the launch placement and the lane's measurements.
     - structure
     - Every bench and its deck writers are in ``benches/`` (``lane.py``, ``calibration.py``, ``launch.py``, ``lane_measure.py``, ``lane_deck.py``, ``blocks.py``, ``measure.py``, ``ngspice.py``), the cocotb harness of the logic is in ``benches/lane_logic/``, and ``model/`` holds the link model alone. The DCO bench is split into its deck writer, its measurements, its run planning, the model's table and the bench.
     - The test suite.
   * - R52
     - In one lane bench a lock case that did not lock, or a clock run that was refused, ended the bench, and the sign-off then discarded every figure of the corner.
     - rows mask each other
     - A lock case that does not lock prints ``lock_time_us = nan``; a refused clock run, a failed lane measurement or DC left at the first compared bit prints the lane's rows as ``nan``; the bench goes on and exits 0. It exits non-zero only when a simulation itself fails or cannot run.
     - ``tests/test_lane.py`` (a refused clock run, DC at the first compared bit, a garbled wave, a lane case that does not lock) and ``tests/test_training.py`` (the lock figures with a failed case in both orders).
   * - R53
     - The merged bench costs 1320 to 1545 CPU s a corner in one process, so the slowest corner alone took about 26 minutes.
     - CI time
     - Once the lane case has trained, the 96 lock cases run in a second process beside the clock runs and the lane deck, on the same build.
     - The lane bench prints the CPU time of each step; in the CI run of commit 386638b each corner took 976 to 1164 s of wall time for 1168 to 1383 CPU s, 289 to 322 of them in the lock cases.
   * - R54
     - The calibration bench exited 1 when a case did not lock, so the fault left its row with no value, which is no catch.
     - a required fault uncaught
     - Once its simulations have run, the bench prints ``lock_time_us = nan`` for a case that did not lock and exits 0.
     - ``signoff sim`` of the calibration bench at tt on a copy with the patch (the row fails with no finite value, the bench exits 0), and the sign-off's fault check, which counted the fault as caught in the CI run of commit 386638b.
