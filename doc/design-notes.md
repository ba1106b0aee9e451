# Design notes

Each note gives a failure met during design, its cause and its fix. Figures are schematic unless a note says otherwise.

## Devices and kit

**Junction capacitance multiplied by m.** The first eq chain had a bandwidth near 8 GHz and almost no boost. ngspice multiplies `asej`, `adej`, `psej` and `pdej` by the instance's `m`, so areas written for the total fins of an `m > 1` device counted m times (150 fF where 9 fF was meant). Every device is now written with its total fins in `nfin` and no `m`, and the per-fin rule in `circuits/README.md` says so.

**m on a subcircuit instance is ignored.** A sampler bank written as one idle sampler instance with `m=8` loaded the eq output like a single sampler (7.6 µA against 7.7 µA of AC input current at 1 GHz). The benches instantiate all eight samplers.

**Time step collapses on a PWL breakpoint.** Long transients stopped with "Timestep too small" and a step of 1.25e-24 s exactly at the transmitter's PWL corner of bit 127, in the ctle bench and in the lane alike. The simulator lands one rounding step short of the breakpoint. `.options minbreak=1e-15` removes it, and every transient deck of the project sets it.

**No operating point for the dynamic flops.** With the clocks stopped at the operating point, the TSPC flops of demux2 and div2 leave their storage nodes floating, and the operating point of the lane never converged. Dummy balance devices with drain, source and body on one rail added singular internal nodes. The dummies were removed, and div2 and demux2 now sit on their own supply `vddd`, which the lane holds at zero through the operating point and ramps up in 50 ps. The rest of the front end, including the coupling capacitors and the ring's `.ic`, still starts from a solved operating point.

**No operating point for the whole lane.** With the ring held at its `.ic` and the adc and dac bridges of the co-simulated logic in the deck, the lane found no operating point at tt and ff_cold, while it did at ss_hot and ss_cold. Seven attempts changed the bridges, the transient operating point and the solver, and all failed the same way, so they were read as a fault of the bridges. That premise was wrong. The 1 TΩ shunt (`rshunt=1e12`) is too weak for gmin stepping at the sampler latch nodes, and when stepping failed ngspice fell back to its transient operating point, which drops the `.ic` holds, so the ring started free from a point that was not its `.ic`. The lane, dco and ctle decks now shunt every node with 10 GΩ (`rshunt=1e10`), which lets dynamic gmin stepping finish, and switch the fallback off (`optran 1 1 1 0 100n 0`), so a failed operating point fails openly. The tt lane then compared 127 bits with no errors (`make lane`, schematic).

**First lane run on transistors (mended).** At ss_hot the lane bench ran to the end in 915 CPU seconds: 43 errors in 127 compared bits (lag −2 bits after the stream alignment), a vote balance of −0.18 (late votes dominating), an energy of 0.64 pJ/bit from both supplies, and −38 mV of DC on the eq input over the 127 UI before the first compared bit, which fails the 5 mV start-up check. Read again offline, the data clocks of that run were 63.5 ps apart on average, not 62.5 ps: the ring ran about 1.6% slow in the whole front end at the code that the DCO runs (with 2 fF stated clock loads) had put at 4.0000 GHz. The samplers' real clock loads and the demux slow the ring, and no CDR loop can pull 1.6% in 12 ns, so the sampling point walked through the data. The bench now measures the loaded ring in each clock run and moves fine by the error over the band's fine gain, up to three clock runs, before it launches the data. Two measurement slips showed up in the same run and are mended: the eye labelled the sent bits without the lag that the compare found, and the start-up DC was averaged over a window that was half idle line, which read −38 mV. Fitted under the sent bits, the DC at the eq input over the compared bits is 5.0 to 6.0 mV, still above the 5 mV start-up limit. PRBS7 from its usual all-ones state has a running disparity of 10 after the 64 settling bits, which charges the 50 ns coupling network by a few millivolts. The lane now starts PRBS7 from state 24, whose running disparity stays within 3 over the settling bits.

**Second lane run at ss_hot (mended).** With the fine code moved by three clock runs (29.9, 69.9 and 73.5, ending 0.33 codes from 4 GHz) and PRBS7 from state 24, `make lane CORNER=ss_hot` compared 127 bits with 18 errors. The eye at the sampler inputs is 190 mV high and 0.37 UI wide, the DC at the eq input is 0.69 mV, the energy is 0.64 pJ/bit and the vote balance is −0.44. A negative balance means that late votes dominate, so the data clocks sample late in an eye that is open. This fits the launch, which takes the best sampling instant of the model's pulse response at the 50% crossing of each data clock and leaves out the StrongARM's own decision delay after that crossing. The same run also showed the ring drifting slow through the compare, which walks the sampling phase late as well. The model eye (276.6 mV) is 45.6% above the lane's. The next step was to time the sampler's aperture in the sampler bench and add it to the launch. The sampler bench now times the decision instant, the lane launches on it, and the ss_hot lane compares 127 bits with no errors.

**Start-up DC read from the channel's tail.** Fitted as a bit term and a DC over the first 16 compared bits, the DC at the eq input of the tt lane read 47.5 mV and failed the 5 mV start-up check, although the fit left 69 mV rms unexplained. The eq input carries the channel's whole tail, and over 16 bits the tail follows the pattern's running disparity, which the fit took for DC. The fit now takes 24 post-cursors, 2 pre-cursors, the DC and a linear drift over the first 64 compared bits, and fails when its residual exceeds a tenth of the signal. On the same tt waveform it reads 0.09 mV with under 1 mV rms left.

**Time step too small in the ff_cold lane (seen once).** In the sign-off run of the first tt lane repair, the ff_cold lane stopped at 1.92 ns with "Timestep too small" and a step of 6e-24 s, away from any bit edge of the transmitter. The cause was not found. After the fine search by integer code and the launch on the decision instant, the ff_cold lane of commit 210f769 ran to its end and compared 127 bits with no errors, so the failure depends on where the events fall. The lane checks that every run reaches its stop time, so a repeat fails openly.

**Clock runs at a fractional fine code.** The lane's clock runs moved fine by fractions of a code, but the DCO sees the integer part alone, so at ss_cold two runs at 64.55 and 64.81 measured the same ring and the search ended 0.95 codes off after three runs. The search now records the integer code that each run measured, takes the loaded ring's own gain from the last two runs, and ends once the target lies within that code's step, with the rest carried as the integrator's fraction. The ss_cold lane then compared 127 bits with no errors.

**ctle bench without an operating point at ss_cold.** The AC deck of the ctle bench stopped with "Transient op failed" at ss_cold, so the boost rows had no value there. The cause was the same weak shunt and transient fallback as in the lane. With `rshunt=1e10` and the fallback off the deck converges by dynamic gmin stepping, and the bench gives 23.3 dB at code 12 and −0.97 dB at code 0 at ss_cold.

## Equaliser and termination

**Replica loop could not regulate.** A single amplifier stage followed by a source follower could not pull `pbias` low enough. A two-stage amplifier with a Miller capacitor now lets `pbias` cover its whole range.

**Boost at ss_hot_rclow.** The first sizing gave 12.6 dB at R and C 0.8, because the Rs·Cs zero moves up by 1.5. The degeneration capacitors grew 1.6 times, the switches 1.5 times and Rs from 960 Ω to 1080 Ω, which gives 17.2 dB.

**Code 0 above 0 dB.** The parasitic capacitance at the sources adds a zero of its own, which put code 0 at +0.4 dB. A 3 fF load on each output brings it back below 0 dB.

**Calibration short too weak.** An NMOS short has under 0.2 V of gate drive at a 0.5 V common mode and 0.665 V. The short is complementary, and the PMOS grew to 640 fins for 20 Ω differential at ss_hot.

## DCO

**Ring did not oscillate.** With a 24 to 40 fin LVT pair and 150 Ω loads, the loop gain was below 1.41 and the tail sat in triode at 0.08 V. A 120-fin SLVT pair with 200 Ω loads fixed it at tt.

**Fine steps not binary.** The 0.15 fF wire load of a net is larger than the 0.066 fF fine LSB, so plain switched capacitors gave about 8 LSB at the fine7 transition. Each fine bit now swaps a pair of capacitors that differ by the bit's weight.

**ff_cold could not reach 3.96 GHz.** The slowest code gave 3.976 GHz. The band unit grew from 6.9 to 7.6 fF and the fine LSB from 0.06 to 0.066 fF, which gives 3.756 GHz.

**Duty cycle of cml2cmos.** The first inverter switched above the amplifier's midpoint, which gave 43.5% at tt. An inverter of one PMOS fin to three NMOS fins gives 50.3% at tt and 46.1% at ss_hot.

**Ring does not start at ss_hot_rclow (mended).** At SS, 85 °C and R 0.8, the dco bench found no oscillation at band 0 and fine 0: the ring's differential decayed from 120 mV to 2 µV in 4 ns. The load resistors at 0.8 times their value cut the stage gain below the 1.41 that four stages need. A load held at constant I·R by a replica, as in the eq cells, or a cross-coupled pair in the load would restore the gain. This was the first recorded attempt. The cross-coupled pair of the present stage (DCO stage gain, below) gives a stage gain of 1.81 there, and the ring starts.

## Sampler

**Capacitive trim too weak.** Trim capacitors switched to ground gave about 1 mV a step and were strongly nonlinear, because the off switch's junction capacitance kept most of each unit. The trim now switches input fingers.

**Code 0 offset.** Splitting the two's complement weights across the two sides left +9 mV at code 0, and the step from −1 to 0 went backwards. Mirrored fingers on both sides, one of each pair conducting, fixed it. The DAC is 2·code + 1 fins, so code 0 still sits half a step off.

**Incomplete precharge.** Two-fin reset devices did not recharge the pair drains and the tail in the low phase. The resets are now 8 fins on the pair drains and 4 on the regenerating nodes.

**Trim budget.** With 15 positive codes, a range of +45 mV needs exactly 3 mV a step, so both budget figures hold only on an ideal DAC. The DAC was sized for a step near 3 mV and reaches 37.5 to 43 mV, which still covers the worst untrimmed offset of 19 mV.

**Every decision followed a one.** The sampler bench held every latch at a one through the operating point, so the trim search and the residual only saw a previous one. After a zero the input-referred offset is 3.0 to 3.5 mV lower than after a one at tt and ss_hot, so the sampler leans towards repeating its last decision, and the residual left that out. The bench now holds half the instances of each trim and residual deck at a previous zero, drops a trial trim bit only when both histories decide one, and reports the worse of the two residuals. The bench's clock inverter was also written with `m=2` and junction areas for its total fins, which doubled its junction capacitance. It now has `nfin=8` and no `m`. The worst residual is now 4.25 mV at tt (3.25 mV after a one, 4.25 mV after a zero) against 3.75 mV before, and 5.25 mV at ss_hot (2.75 and 5.25 mV), from `signoff sim signoff/rx16.toml sampler --corner tt` and `--corner ss_hot` on the schematic.

**Sampler decks slowed by the matrix reorder.** Doubling the instances for the two histories made a 40-sampler deck take 30 s, more than half of it in the operating point, where gmin stepping kept reordering the sparse matrix. The decision decks now solve with KLU, which took the same deck to 18 s with the same decisions. The bench takes 339 CPU s at tt and 426 CPU s at ss_hot, against 407 CPU s at tt before the two histories. A read of the decisions at 220 ps instead of 300 ps was tried as well and dropped, because at ss_hot 228 near-threshold decisions were still unresolved then. At 300 ps the SR latch has completed them through the next precharge, as the demux sees them in the lane.

**Launch at the clock's crossing.** The lane placed each bit's best sampling instant at the 50% crossing of its data clock, but the StrongARM takes its input later than that crossing. The sampler bench now finds the instant by bisection on the time of a ±50 mV input step against the crossing at the sampler's clock pin, one decision a step, with a rising step after a zero and a falling step after a one. Their mean cancels the offset and the history. The clock comes from an inverter sized as the cml2cmos output stage. In the same runs the sampler decides 8.67 ps after the crossing at tt and 11.40 ps at ss_hot, with the two steps within 0.6 ps of each other. The model's block runs repeat the search with six steps in seven short runs, and the launch places each bit's best sampling instant at the crossing plus that delay. With it the tt lane compared 127 bits with no errors, and its vote balance moved from −0.34 to +0.19, so the launch now sits slightly early, with the eye centre 4.1 ps after the decision instants (`make lane`, schematic). The lane's eye is now taken at the decision instants too, where it is 300.7 mV high against 193.1 mV at the clock crossings.

**Trim sign against offset_cal.** The bench measures a trim step of +2.71 mV a code at tt and +2.89 mV at ss_hot, so a positive code acts as a positive input and raises the ones density, as the DAC's own comments state. `offset_cal` kept a trial trim bit while the density was at or above half, and the link model subtracted `TRIM_STEP` times the trim, so both took a positive code to lower the density, and on transistors calibration would have run every trim to +15. The lane did not show it, because it resumes with every trim at 0. `offset_cal` and the link model now take the DAC's sign, so a trim bit, like an eqos bit, is kept unless the ones exceed half. The planted inverted-trim fault now makes calibration run to a rail, as it should.

## Demultiplexer

**Steering too close to clk2g.** Steering the 1:2 stage straight from clk2g at phase 2 would fail under the ±60 ps sweep, because clk2g's edge lies about 37 ps from phase 2. clk2g is sampled on phase 5 and again on phase 1.

**PRBS7 does not move every q bit.** Over 8 words a q bit can see no transition in one direction, so the bench checks that every q bit changes at least once.

## Channel

**Reflections of a delay-free ladder.** A ladder with physical series R and shunt G reflected about 0.2 at 1 GHz. Each shunt arm is now the dual of its series arm through 50 Ω, so every section is matched without delay.

**Fit below 50 MHz.** Fitting the arms to the line's propagation constant missed by 65% at low frequency, where the loss comes from the series resistance. The elements and the delay are now refined by least squares against the exact S21.

## Logic

**Wide ports in vlnggen.** The vlnggen shim shifts a plain int, so a port wider than 32 bits is corrupted. Each vector is carried on three ports of 17 to 32 bits, which Verilator keeps in declared order.

**Failed Verilator build exits 0.** ngspice returns 0 when the Verilator build fails, so the make target checks that the library exists.

**Loop depth.** The first loop filter was 16 to 21 cells deep. The window sum then added raw votes, the gain multiply took two stages, and the integrator carried its fraction a cycle ahead of the integer part, which still left 13 to 14 cells from the integrator to its product when mapped to the slow library. The loop now holds the odd multiples of its gains in registers, looks up each vote's products and slides its window sums every cycle, so every stage is at most 9 cells deep (`tools/logic_depth.py`) and `fine` changes 5 edges after a window's last cycle instead of 7. Inside `rx_digital` the fraction stage, a 3:2 compressor followed by a 7-bit add, later read 10 cells after an unrelated change moved ABC's choices, so the add now splits one bit below the middle.

**Input vector wider than three ports.** With `eqos_preset` the co-simulation input vector grew to 102 bits, which three ports of at most 32 bits cannot carry. It is now split over four ports of 24 to 30 bits, which Verilator keeps in declared order because they share one width class.

**Lower loop gains against a drifting ring.** The gain study on the link model chose kp 1 and ki 1, and the tt lane kept no errors with them. At ss_hot the lane then compared 127 bits with 25 errors, against 18 with kp 2 and ki 1, with the eye centre 13.5 ps before the clocks. The ss_hot ring still drifts about 3000 ppm slow through the compare because it starts below its settled swing, and the lower proportional gain follows that drift more slowly. The gains stay at kp 1 and ki 1, which the model supports for a ring within ±300 ppm, and the ss_hot lane waits for the ring's start-up repair.

**Training could not end in band 31.** The band search stops at the first band that is fast at fine 0 and takes the band below, so a data rate above band 31 at fine 0 ended in `BAND_TOP`, although band 31 could reach it with fine. The lock cases of the model bench place the rate at fine 128 of every band, and at tt the six cases at bands 30 and 31 failed that way, because a band step of 3.1% is less than half the fine range of band 31 (9.3%). The band search now runs one more window at band 31 with fine at 255 and keeps band 31 when that window reads fast. The logic bench has a case for a rate in band 31, which locks there, and one above band 31 at fine 255, which ends in `BAND_TOP`.

**A gap rarely reads quiet.** The first loss-of-lock watch ended lock only on a window with fewer than 128 transitions. With the input removed, the calibrated samplers sit within about one trim step of zero and toggle on their own 1 mV of noise, so a gap in the link model gave 1600 to 2500 transitions a window, as busy as data. The watch now also counts edge errors, an edge sample that differs from the two equal data samples beside it. In the link model a locked lane gives none, a gap gives 140 to 750 a window with the trims as trained or off by one step, and clocks that slip through the eye at 1000 to 40000 ppm give 21 to 52 (a probe of `model/bitlink.py` at fixed codes). The threshold is 16 a window, so slipping clocks end lock as well.

**A fast drift slips without railing.** A ramp of +4% in 12.8 µs after lock left `fine` at 181 in band 9 while the words failed. The integral path moves `fine` by at most 1/512 code a cycle, about 0.5 ppm, so the loop lost the ramp early, the clocks slipped with balanced votes, and fine never reached a rail to be held there. The edge-error threshold above now ends such a lock (LOCK_LOST), and edge errors after the loop has touched a rail count as FINE_HELD, because a railed loop lets the clocks slip before 1024 cycles on the rail have passed. The logic bench's drift case drifts 0.25 ppm a cycle, which the loop follows onto its rail.

**Sequencer depth.** With the loss-of-lock signs and the retrain's redirects, the next-state logic of `train_seq` fed its outputs through 10 to 12 cells. The block starts, the checker's clear and enable, `track`, `cal`, the watch and the state timer's restart now follow a state change by one cycle, decoded from the state and a registered last state, and the loss signs are registered before the state logic reads them. The deepest path of `rx_digital` is back at nine cells.

## Sampler figures for the link model

The link model takes its sampler figures at a corner from `sampler.model_figures(env, folder)`, which runs the sampler through the corner's header and netlist. It returns these keys.

| Key | Meaning |
|---|---|
| `trim_step` | Volts a trim code at the input, from a straight-line fit over codes −8, 0 and +8 of the nominal sampler. It is positive when a positive code raises the ones density. |
| `nominal_offset` | Untrimmed offset of the nominal sampler, positive when it decides one more often. |
| `seed_offsets` | Untrimmed offsets of the first eight mismatch seeds of the sampler bench, one for each sampler of the model. |
| `history_shift` | Offset of the nominal sampler after a zero less its offset after a one. |
| `decision_delay`, `decision_after` | The decision delay after the clock's 50% crossing as `model_decision_delay` finds it, and its rising and falling instants. |
| `runs`, `unresolved` | ngspice runs, and decisions under half swing when read. |

Every offset is the mean of the offsets after a one and after a zero, because the model gives each sampler one threshold. All 22 cases share each deck of a binary search over ±32 mV in seven one-edge decks, which holds the nominal sampler at codes −8 and +8, and a case outside it is searched again over ±64 mV in eight. Both searches end on the same 0.5 mV cells, so an offset is good to 0.25 mV and the step to about 0.03 mV a code. A failed run, a missing decision or a threshold outside the search range raises.

A slow staircase across the threshold was measured against the search and dropped. At tt a one-edge deck of the 22 cases took 11 CPU s, and a 16-level staircase of the same cases in one transient took 104 CPU s. Two staircase rounds for 0.5 mV would cost about 210 CPU s against 88 CPU s for the search.

The figures below are from the schematic, from one call at each corner on the header and netlist that `signoff sim signoff/rx16.toml sampler` wrote for it.

| Corner | trim_step (mV a code) | nominal_offset (mV) | history_shift (mV) | seed_offsets (mV) | decision_delay (ps) | Runs | CPU s |
|---|---|---|---|---|---|---|---|
| tt | +2.656 | +1.50 | −3.50 | −8.50, +0.50, −8.00, −5.50, +0.50, −10.50, +13.50, −9.00 | 8.80 | 15 | 96 |
| ss_hot | +2.844 | +1.75 | −3.00 | −8.75, +1.25, −8.75, −6.75, +1.75, −9.75, +13.25, −10.25 | 11.54 | 15 | 108 |

The fit over ±8 codes reads less than the sampler bench's mean step from the end codes, which was +2.71 mV a code at tt in the same netlist. With the inverted-trim fault applied to a copy, the call at tt gives a trim step of −2.656 mV a code and a nominal offset of −1.50 mV, so the model sees the fault's sign.

## Lane offset DAC and clocked eq pulse

The lane offset DAC (`eq_offset`) sits on the last eq cell's outputs, which are the sampler inputs. It is a sign and magnitude current-steering DAC biased from `nbias`. Each magnitude bit of `eqos[5:0]` pulls its current from `outn` when the code is positive and from `outp` when it is negative, and an always-on half unit follows the sign bit, so code c gives c + 1/2 steps and a positive code raises the ones density. You can read the step with its sign from `ctle.model_eqos`, which takes two operating points at the ends in about 6 CPU s at tt. The ctle bench steps the DAC with the cal short on and boost 0, as `offset_cal` uses it, and prints these figures (schematic, `signoff sim -j 1 --out build/signoff/ctle_CORNER signoff/rx16.toml ctle --corner CORNER`):

| Corner | Mean step (mV) | Largest step (mV) | Reach (mV) | Common-mode drop at the ends (mV) | Boost at code 12 (dB) | Boost at code 0 (dB) |
|---|---|---|---|---|---|---|
| tt | +3.009 | 3.370 | 94.77 | 47.3 | 23.79 | −0.993 |
| ss_hot | +2.656 | 3.018 | 83.65 | 41.7 | 20.35 | −1.096 |
| ss_hot_rclow | +2.060 | 2.394 | 64.90 | 32.4 | 17.08 | −0.568 |
| ss_cold | +2.804 | 3.066 | 88.33 | 44.0 | 23.06 | −1.218 |
| ff_cold | +3.012 | 3.377 | 94.89 | 47.4 | 24.84 | −0.673 |

The DAC's switch drains cost 0.18 to 0.25 dB of boost at codes 0 and 12, against the same bench without it (24.00 and −0.776 dB at tt from commit e6a2166, and 20.59 and −0.855 dB at ss_hot, 17.26 and −0.391 dB at ss_hot_rclow and 23.31 and −0.966 dB at ss_cold in the sign-off run of commit 210f769).

**Upper DAC bits starved by their switches.** The first DAC ran its steering switches as one to four LVT fins near 30 µA a fin. Two switches in series pushed the sources of bits 2 to 4 out of saturation, so those bits gave 2.9, 5.8 and 11.5 steps instead of 4, 8 and 16, and code 4 gave the level of code 3 at tt. The switches are now SLVT with fins in proportion to their bit's weight, which gives 3.8, 7.6 and 15.2 steps.

**DAC reach short at ss_hot_rclow.** With a 1:1 copy of `nbias` the DAC reached ±57.2 mV at ss_hot_rclow, where the last cell's load is lowest, against the ±60 mV budget. An 8:7 PMOS copy raises every source by 14%, which gives ±64.9 mV there and keeps the largest step at 3.37 mV at tt.

**Common mode falls with the offset code.** The DAC draws its current only for the bits that are set, so the sampler inputs' common mode falls with the size of the code, from 0.471 V at code 0 to 0.424 V at either end at tt. Beyond about 16 codes it lies below the 0.45 V of the eq cell's output budget (RX16 architecture, Analog blocks). A code of 8 costs about 12 mV. A DAC that steers every bit's current to one side or the other draws its whole current at every code, so the sign and magnitude form was chosen.

**Clocked pulse deck three times slower with trapezoid clocks.** The eq pulse deck now clocks the eight samplers on their phases at 4 GHz, each from a bench ring phase through `clk_buf` and `cml2cmos`, so the chain sees the samplers' kickback and their input while they evaluate. With trapezoid ring phases one `blocks.eq_pulse` call at code 12 took 166.6 CPU s at tt against 75.5 CPU s with the clocks held low, because the sources put a breakpoint every 8 ps. The ring's phases are near sinusoids, so the bench now drives sines held low until eight UI before the first fitted bit. `cml2cmos` still gives the samplers 23 ps edges and a 51.9% duty cycle, and the same call takes 86.8 to 99.7 CPU s in two runs. The model eye at tt at code 12 fell from 405.0 to 388.6 mV (model bench, `signoff sim -j 1 --out build/signoff/model_tt signoff/rx16.toml model --corner tt`), and the model bench took 414 CPU s against 316 CPU s at commit e6a2166. The deck places the data clocks from the tt clock-path and decision delays, and `eq_pulse` returns how far they decide from the best instant (`clock_offset`, +0.8 ps at tt and −1.2 ps at ss_hot for code 12).

## DCO measurement

These notes cover the DCO bench and `dco_table.model_table`. A first version of the plate holds, the bias-block ring and the settled-frequency rule cost 547 CPU s at tt and 845 at ss_hot, which the warm starts below cut by more than half. Figures are schematic, from `signoff sim -j 1 signoff/rx16.toml dco --corner C` unless a note says otherwise.

**Off capacitor plates floated.** An off band or fine switch left its plate with no DC path, so the plate followed its output's mean and drifted. Every plate now has a resistor to the rail opposite its switch (1 to 16 MΩ, scaled inversely with the switch fins; one fin is about 7 kΩ, so a weak device would load the ring too much). The settled plate level is the hold level less the switch's leakage over the resistor: 0.21 to 0.23 V for band plates and 0.59 V for fine plates at ss_hot.

**A warm start was only as good as its plates.** A run started from another code's ring nodes alone, with the operating point setting every plate, began 1060 to 1260 ppm slow at tt and took three cycles to settle, because the operating point put every plate on its DC level with the ring frozen. A plate whose switch is on really ripples about its rail by 11 to 15% of its output's swing, and an off plate follows its output by 0.88 to 0.95 of its swing (its capacitor against the wire and about 0.054 fF of off switch a fin). With every plate carried over, the same restart began 3 ppm off. A run now starts from the end state of the run nearest its expected frequency: the ring, the tails, buffers and converters, every off plate at its level plus its share of its output's swing about the stage's common mode, every plate that stays on at its own value, and every plate that turns on with the ripple of its twin (the other plate of its bit, on the same switch size), scaled by their capacitances. At ss_hot the carry from 64 to 63 at band 31 then began 39 ppm slow, against 178 ppm with the operating point setting the plates, and 63 to 64 began 17 ppm fast against 114 ppm slow. Plates carried from an earlier operating point kept differential offsets of up to ±0.07 V at ss_hot, which moved the frequency by about 25 ppm and the carries by up to 8 ppm; setting every off plate afresh removes them.

**Off fine plates after a code change.** Every off fine plate was held high by a 2 to 16 MΩ resistor. A plate that has just turned off starts at 0 V, and its NMOS conducts on the negative swing until the resistor has charged it, tens of nanoseconds later, so after a code change the ring ran on a capacitance between the two codes. At ss_hot, band 31, fine changed mid-run from 95 to 96 read −964 ppm from 4 to 6 ns after the change, where the static step is +243 ppm, and 95 to 94 read −594 ppm against −425 ppm. Every off fine plate is now pulled to vdd through a PMOS whose gate is the switch's own, so it conducts only while the plate is off and no current flows through an on plate. A resistor in series makes 0.4 ns with the plate's capacitor (12.4 to 133 kΩ, times `rspread`), so every bit settles alike and an off plate stays a high impedance at 4 GHz (ωRC of 7 to 16 over the corners). The PMOS fins follow the plate (8 for fine7, 4 for fine6, 2 for fine5 and 1 below), so each adds about a tenth to its resistor. With it the same two steps read +254 and −451 ppm from 4 ns on, against static steps of +273 and −445 ppm. These four figures come from `dco.step_run` called at ss_hot on the netlists of commits d2825e3 and 6bb3a29 (schematic).

The off plates of one output add at most 184 µS to the load's 5 mS, 3.7% at every corner, because the resistors and the loads both scale with `rspread`. `stage_gain` cannot see it, because at 1 MHz the plate branches carry no current: it read 1.7827 at ss_hot_rclow before and after (`make dco-clock`, below). The stage gain deck read at 4 GHz instead gave 1.095, 0.925 and 1.491 at band 12 fine 64, band 0 fine 0 and band 31 fine 255 before, and 1.082, 0.917 and 1.456 after, 0.9 to 2.4% less (the deck alone at ss_hot_rclow on the netlists of commits d2825e3 and 6bb3a29). The ring's swing at ss_hot_rclow fell from 145 to 130 mV at band 12 fine 64, and the converters still switch there (duty cycle 48.3 to 48.7%). The loss shortens each stage's delay, so a code runs 1.2 to 2.0% faster, and `fine_step_ppm` moved by −18 to +35 ppm (table below).

A run's start had to follow the plates, because they now settle within a nanosecond, inside the run. A start that set every off plate afresh from its kind's level read band 31 fine 95 at ss_hot as settled 328 ppm slow, and a fine plate that turned off with no state to give its level was left to the operating point, which put it on vdd without its ripple: band 31 fine 127 and 128 then read as settled 276 and 293 ppm slow, and the largest step as 513 ppm (trial runs at ss_hot on working copies). A fine plate that was off in the start state now keeps its own value, and one that turns off with no level known starts at vdd plus its share of its output's swing. The held frequency of every mid-run run at the five corners then lies within 24 ppm of its table run.

**Mid-run fine steps.** The whole bench changes fine mid-run at the operating band, at every step of `fine_step_ppm` upward and at the carries 64 to 63 and 128 to 127 downward too, because these are the steps that the loop makes. Band 31 keeps its static steps in `fine_step_ppm`. Each run starts from the settled table run at its first code on the same step, holds it for 1 ns to measure the held frequency, and then switches every differing bit at once in 10 ps, as the lane's bridge drives them. The mean frequency over whole cycles of the eight crossing sequences within 2 ns of the change and from 4 ns to the run's end, 5 ns after the change, are each taken against the held frequency. `fine_step_early_wrong_sign` counts the steps whose first mean has the opposite sign to the static step. The DCO bench runs of commit 6bb3a29 (`signoff sim -j 1 --out build/signoff/final_C signoff/rx16.toml dco --corner C`, schematic), which stepped band 31 as well, with 2 ns held and 6 ns after the change, read:

| Corner | Band | Late step against static (ppm) | Early step (ppm) | Wrong sign | Mid-run CPU s |
|---|---|---|---|---|---|
| tt | 23 and 31 | within 21 | +492 to +7344 | 4 | 288 |
| ss_hot | 31 | within 37 | +624 to +11004 | 2 | 119 |
| ss_hot_rclow | 12 and 31 | within 8 | +450 to +10031 | 4 | 330 |
| ss_cold | 31 | within 18 | +624 to +10043 | 2 | 168 |
| ff_cold | 10 and 31 | within 38 | +331 to +4036 | 4 | 418 |

The rows' figures of the same runs, against the CI run of commit 386638b, whose DCO stage and bench are those of commit d2825e3:

| Corner | `fine_step_ppm` | `f_min_ghz` | `f_max_ghz` | Band at 4 GHz | CPU s |
|---|---|---|---|---|---|
| tt | 416.8 to 436.8 | 2.116 to 2.142 | 5.772 to 5.877 | 24 to 23 | 276 to 460 |
| ss_hot | 431.6 to 459.9 | 1.523 to 1.541 | 4.276 to 4.354 | 31 | 211 to 328 |
| ss_hot_rclow | 374.8 to 377.6 | 3.015 to 3.051 | 7.520 to 7.644 | 12 | 246 to 563 |
| ss_cold | 439.2 to 474.4 | 1.525 to 1.545 | 4.364 to 4.449 | 31 | 299 to 454 |
| ff_cold | 416.1 to 398.3 | 3.161 to 3.198 | 8.161 to 8.298 | 11 to 10 | 349 to 676 |

The late steps now follow the static steps, where the stage of commit d2825e3 read −1744 to −3730 ppm at the four carries at ss_hot (the same bench on that stage in a working copy), against static steps of ±217 to ±301 ppm. The early steps are positive in both directions, so the count is the downward carries and is not 0 at any corner (next note).

**A phase step at every carry.** Within one cycle of a code change the ring's edges move early and then run on at the new frequency. With the stage of commit 6bb3a29 the step was −0.3 to −0.9 ps at 254 to 255, +0.1 to −14 ps at the carries between 63 and 64 and at 127 to 128, and −8 to −39 ps at 128 to 127 (edges 0.5 to 1 ns after the change against the held grid, in the runs above). Over a 2 ns window a step of 1 ps reads as 500 ppm, against a static step of about 250 ppm, so every carry must move the phase by well under 0.5 ps before a downward carry reads with the right sign. At 16 Gb/s a step of 39 ps is 0.6 UI, which the loop sees at every carry that it dithers across as a phase error.

**Cause of the phase step.** The step was taken apart at ss_hot, band 31, in runs of `dco.step_run` on working copies of commit 5504c69 (schematic). Each figure below is the offset at the change between the straight line through the ring's crossings over the last 0.9 ns before it and the line through those from 0.5 ns after it, averaged over the eight crossing sequences, so the change of frequency does not enter it. The step builds up within 0.3 ns, about one cycle, and then stays.

| Stage | 127 to 128 (ps) | 128 to 127 (ps) | Early steps (ppm) |
|---|---|---|---|
| Commit 5504c69 | −12.6 | −39.7 | +5001, +10655 |
| Each `fineK_bar` from a controlled source that mirrors `fineK`, no skew | −18.7 | −18.6 | +5949, +5590 |
| As above, and every off fine plate held at vss through its resistor | −18.8 | −19.2 | +2721, +3427 |
| As in the second row, with code edges of 300 ps | −27.5 | not run | |
| As in the second row, fine7 alone from 128 to 0 | | −10.1 | |
| Commit 5504c69, code sources stepped to their own levels | −0.02 | not run | |

The step has two parts. The first is the skew between a bit's plates. The 1-fin inverter takes `fine7_bar` to mid-rail 57 to 70 ps after `fine7` at ss_hot and rises over 190 ps from 10 to 90%, while `fine0_bar` lags by 12.7 to 13.5 ps (one stage driven by code sources, same netlist). At 128 to 127, fine7's set plate turns off with the code and its clear plate turns on about 60 ps later, so both are off and the ring runs fast. The lower bits' set plates turn on at once while their clear plates turn off late, so they are both on for a shorter time. Without the skew, 128 to 127 moves from −39.7 to −18.6 ps, and 127 to 128 from −12.6 to −18.7 ps, where the lower bits' both-off time had partly offset fine7's.

The second part, about −19 ps at a 127 to 128 carry in either direction, remains with simultaneous edges. It does not come from the pull-ups. They drop the outputs' common mode by about 50 mV over the first 125 ps, but the step is the same with every off plate held at vss, where no plate moves by vdd (that stage's static step is 1076 ppm, because an off NMOS with its plate at 0 V conducts on the swing, so it cannot be used). It grows as the edges slow, and it scales with the capacitance that turns on: fine7 alone turns on 32 of the 65 fF (before `cspread`) that turn on at this carry and gives −10.1 ps, and 254 to 255 turns on 3 fF and gives −0.3 to −0.9 ps. An off plate follows its output at 0.88 to 0.95 of its swing (Off fine plates after a code change, above). The switch that closes on it pulls it to ground at whatever point of the cycle its output is, so its capacitor takes that charge from the output at once. At a carry about half of the fine capacitance of every stage does so, the ring leaves the change with its swing disturbed, and at ss_hot its frequency follows its swing (next note).

**Matched fine drivers.** Each bit now drives its set and clear plates through two stages of equal delay. The set side inverts twice. The clear side passes an always-on pass gate, whose delay stands in for the first inverter's, and inverts once. The final drivers have equal PMOS and NMOS fins, so the two gates cross mid-rail, and a fanout of 7 to 9 on the switches and pull-ups of their two plates (6 fins for fine7, 3 for fine6, 2 for fine5 and 1 below). With a 10 ps code edge, the set and clear gates of fine7 and fine0 cross mid-rail within −1.8 to +3.3 ps of each other at ss_hot, tt and ff_cold, and 11 to 21 ps after the code (one stage driven by code sources, commit 7fd634a). The drivers load only the code lines, so the ring's figures stay as they were (table below).

With the drivers the step no longer depends on the direction, but its second part remains, so the bound of 0.5 ps is not met. In the DCO bench of commit 7fd634a at ss_hot (next note), 127 to 128 moves from −12.6 to −25.0 ps and 128 to 127 from −39.7 to −24.6 ps, read with the offset above from the bench's own step runs. The drivers' edges take about 30 ps from 0.1 to 0.55 V at ss_hot, against the controlled sources' 10 ps for the whole swing, and slower edges give a larger step (table above). Three attempts are recorded, and the row stays open:

| Attempt | 128 to 127 at ss_hot, band 31 | Why it falls short |
|---|---|---|
| Control inverters of 8 fins (commit 6bb3a29, working copy) | −23 ps | removes most of the skew, not the charge taken by the plates that turn on |
| Off fine plates held at vss, controlled complements (commit 5504c69, working copy) | −19.2 ps | no plate moves by vdd, but the step stays and the static step grows to 1076 ppm |
| Matched two-stage drivers (commit 7fd634a) | −24.6 ps | as the first, and the drivers' slower edges add to it |

The next step is to change each stage's plates where its own output crosses its common mode, where an off plate carries no charge from the swing, for example by retiming each stage's fine code to a crossing of the ring. Fewer plates turning on at a carry would also cut the step, but every bit of a swap pair turns one plate on, so this needs a different fine array.

**DCO bench on the matched drivers.** These are the figures of the whole DCO bench at commit 7fd634a (`signoff sim -j 1 --out build/signoff/kick_C signoff/rx16.toml dco --corner C`, schematic). The early steps are those of the operating band's mid-run runs, in the order 63 to 64, 127 to 128, 254 to 255, 64 to 63 and 128 to 127, and the phase steps are read from the same runs as above. The late steps lie within 48 ppm of the static steps.

| Corner | `fine_step_ppm` | `f_min_ghz` | `f_max_ghz` | Band at 4 GHz | Early steps (ppm) | Phase steps (ps) | Wrong sign | Mid-run CPU s | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 436.9 | 2.142 | 5.877 | 23 | +2353, +4460, +533, +1828, +4323 | −6.3, −11.2, −0.5, −6.4, −10.9 | 2 | 137 | 393 |
| ss_hot | 453.3 | 1.541 | 4.354 | 31 | +4341, +7799, +706, +3377, +7422 | −12.8, −25.0, −0.9, −13.0, −24.6 | 2 | 133 | 381 |
| ss_hot_rclow | 378.0 | 3.051 | 7.644 | 12 | +3253, +5996, +479, +2731, +5523 | −4.9, −8.9, −0.4, −5.0, −8.8 | 2 | 116 | 442 |
| ss_cold | 474.5 | 1.545 | 4.449 | 31 | +3306, +7330, +662, +3023, +6922 | −12.9, −24.7, −1.0, −12.9, −24.3 | 2 | 172 | 576 |
| ff_cold | 396.2 | 3.198 | 8.298 | 10 | +1605, +2566, +345, +1153, +2292 | −2.6, −4.4, −0.2, −2.7, −4.2 | 2 | 158 | 629 |

The static figures lie within 2.1 ppm of the range of the runs of commit 6bb3a29 and the reach within it, so the drivers leave the ring as it was. The count of wrong signs is 2 at every corner, the two downward carries, because only the operating band is stepped. The clock scope at ss_hot_rclow (`make dco-clock DCO_CLOCK_CORNERS=ss_hot_rclow` on commit a967433, whose circuits are those of commit 7fd634a, schematic) gave a stage gain of 1.7828, duty cycles of 48.3 to 48.7%, a loaded phase error of 0.71 ps and a ring swing of 130 mV at band 12 fine 63 in 325 CPU s, as on commit 7ffdccf. The crossed fine bits patch now crosses the set and clear nets of fine7 and fine6 at their switches and pull-ups. Applied to a copy of commit a967433, the fine-steps scope at tt (the fault's own command) read +27121 ppm at 63 to 64 and −51588 ppm at 127 to 128, so `fine_step_ppm` is 51588 ppm and the row fails, in 201 CPU s.

**The ring's frequency follows its swing at ss_hot.** At ss_hot, band 31, a start from fine 254's state at fine 128, where the ring settles 5% smaller, began 1240 ppm slow and recovered by 0.35 a cycle; with the start's differentials scaled by 0.955 it began 240 ppm slow, and the kick crossed zero near 0.943. The frequency moves by about 200 ppm for each percent of swing there. A run now scales the start's ring differentials to the swing expected at its frequency, interpolated in log frequency over the runs so far. Going down in frequency from band 31 keeps each start near; the jumps to the operating band and to band 0 remain the slow runs at ss_hot.

**Settled frequency.** Each window is one cycle of the eight zero crossings of the four stage differentials (rising and falling), averaged over every crossing sequence that holds both windows; a frequency counts only when the last two windows agree within 100 ppm. A run goes on from its own last state while its last window may still lie more than 5 ppm from settled (50 ppm at the band rails, 25 ppm for the model's points), as judged from the last three windows' geometric settling; moves of opposite signs are read as noise. A near or far start that has to go on lengthens its kind's allowance by a cycle for the rest of the corner (at ss_hot the near allowance reaches 3 cycles and the far 6). A ring whose differential amplitude ends below 20 mV fails at once.

**Integration error.** The trapezoidal rule runs a ring slow by about (2π h / T)² / 12: 1000 to 1300 ppm at 4 GHz with the lane's 5 ps largest step, and 3000 ppm at 6.2 GHz. The bench takes a largest step of a hundredth of the expected period (about 330 ppm slow at every code), from the period law anchored at the corner's first run, so both codes of a fine step integrate alike and the error leaves the step. At 80 steps a cycle the windows wobbled by ±20 ppm at tt; at 100 they agree within a few ppm. `model_table` integrates with the lane's own step (1 ps, largest 2 ps since the lane's step was cut, see Link model against the lane), so its table is the ring that the lane runs. With the lane's earlier largest step of 5 ps its band 20 fine 0 read 3.95484 GHz at tt against the bench's 3.95848 GHz.

**Fine step at the operating band.** The fine step is the largest of the carries 63 to 64 and 127 to 128 and the plain step 254 to 255, where the capacitance is least and an LSB moves the frequency most, at the band that holds 4 GHz and at band 31. At tt the operating band is 20: carries 212 and 170 ppm and plain 300 ppm; band 31 gives 223, 176 and 383 ppm. At ss_hot the operating band is 30: 154, 91 and 369 ppm; band 31 gives 150, 87 and 392 ppm. At ss_cold (band 30) the largest is 404 ppm, the plain step at band 31, and at ff_cold (band 3) 363 ppm, also at band 31. Two tt runs from different start chains agreed on every step within 5 ppm. The first version read the ss_hot carries at 174 and 110 ppm, because it carried stale plate offsets from run to run. With the crossed fine bits patch applied on a copy, the tt bench reads carries of +18243 and −35217 ppm at band 20 and +23096 and −44304 ppm at band 31, so `fine_step_ppm` is 44304 and the row fails.

**Supply.** At tt, band 20 fine 63, the ring moves by +162 ppm for each millivolt of a supply shared by the ring, the clock path and the bias block (4.021764, 4.028261 and 4.034847 GHz at 0.69, 0.70 and 0.71 V), so 1.5 mV of supply error is one fine step.

**Bench cost.** The bench runs 21 table codes and one run with the lane's loads, going on from a run's own state where it has not settled: 22 transients and 232 CPU s at tt, 31 and 291 s at ss_hot, 19 and 198 s at ss_cold, 29 and 349 s at ff_cold, and 263 s at tt with the crossed fine bits. At ss_hot_rclow it stops after its first run, because the ring does not oscillate. The loads copied from rx_afe are one FinFET with a multiplier for each kind of gate on a clock (drain, source and body on one rail, so the junction areas that m multiplies load nothing), which clocks the same edges as separate copies to 0.1 fs and saves 9% of each run. The CPU time of the same tt bench rose to 375 to 385 s with four or five benches on the machine's eight cores. The operating point of each run, 1.5 to 3 s of dynamic gmin stepping even from a full set of node values, is a fixed cost. `model_table` took 10 transients and 126 CPU s at tt.

**The model's table in the band the logic trains in.** Frequency acquisition re-centres fine. When its fine search ends outside the middle half of the range (fine[7:6] of 00 with band above 0, or 11 with band below 31), it steps band once toward the middle and searches fine again. The table took its points in the band that holds 4 GHz, so the model trained in a band whose row it had interpolated from band 16 and the band above, 11 to 20 codes off at 4 GHz (table below). `model_table` now applies the same rule to its interpolated target code. When the band moves, it runs the new band at fine 0, 255 and its own target code on the lane's step, so the model's row of that band passes through measured points, `ModelTable.band` is the band that the logic trains in and `ModelTable.state` is the run in that band nearest 4 GHz. The table below comes from runs of the table alone, a scratch command bench that calls `model_table` under `signoff sim -j 1 --corner C` (schematic, commit 59553f4 at tt and d47b253 at ss_cold and ff_cold, which hold the same table code):

| Corner | Band that holds 4 GHz, its code | Trained band | Run code | Target code on the measured row | Target code on the interpolated row | Runs | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 24, fine 12 | 23 | 122 | 126.5 | 108.0 | 13 | 180 |
| ss_cold | 31, fine 48 | 30 | 152 | 156.9 | 136.7 | 16 | 295 |
| ff_cold | 11, fine 2 | 10 | 105 | 108.7 | 97.9 | 15 | 255 |

The run code lies on the straight line between the band's rails, and the model's row through the three points puts the target 3.7 to 4.9 codes above it, because the fine curve bends. The interpolated row is the same table without the trained band's points, as the model had it before. At tt the trained band's fine 0 reads 3.84221 GHz, where the interpolation put 3.85887 GHz. The band step costs two more runs, the new band's rails, at every corner where it happens.

**Long windows after a cold start.** One-cycle windows cannot see a slow drift. A ring whose frequency rises by 1000 ppm with a time constant of 100 ns moves by about 2 ppm from one 200 ps window to the next, inside the 5 ppm allowed, while it still lies about 960 ppm below its settled frequency (known-answer case in the DCO tests). Every run that goes on from a cold start now settles for 16 cycles and measures over two windows of 16 cycles, as a further attempt does, so a point is never taken before such a run. In the ff_cold table run above, band 31 fine 255 read 86 ppm to come after its cold start and 107 ppm on its first 16-cycle windows, which differed by 46 ppm, and came within 3 ppm in the next run. The rule costs one run of about 50 cycles for each cold start. In the whole DCO bench at tt (`signoff sim -j 1 --out build/signoff/dco_after signoff/rx16.toml dco --corner tt`, commit 06faef7, schematic) band 31 fine 255 read 36 ppm to come on its first 16-cycle windows and settled 35 ppm above the short run that the run of commit a1b2140 had taken, and every later code of band 31, started from it, read 40 to 67 ppm higher. `fine_step_ppm` fell from 439.3 to 416.8 ppm, and the bench took 28 transients and 325 CPU s without its supply runs, against 33 transients and 281 CPU s with them.

## Link model against the lane

**Model eye above the lane's.** The first model eye was the best-phase eye of pulse responses taken with the sampler clocks held low, and at tt it stood 34.7% above the lane's eye at the decision instants (405.0 against 300.7 mV, sign-off run of commit 210f769). Two causes were taken out in turn, each in a tt model and lane run of its own (schematic). The model now takes its eye at the instants where its own loop sampled while tracking, because the lane's loop dithers by about 0.13 UI peak to peak and its eye is read at those dithered instants, and this alone gave 31.0% (373.7 against 285.4 mV, commit 7af06a0). The pulse decks then clocked the samplers on their phases, so that the kickback of a deciding sampler, which follows its decision and so acts like a smaller main cursor, is in the pulse response, and this gave 20.4% (351.4 against 291.8 mV, commit a26899a), against the limit of 20%.

**Lane ring slower than the model's table.** With the model's DCO points from runs on an ideal bias and stated 2 fF clock loads, the lane's ring ran 1.4% slower than the table at tt, and the lane needed three clock runs to move fine from the trained 19 to 70. The model's points now come from runs on the lane's bias block and clock loads, started from a settled ring, with the lane's time step.

**Ring error over the compared bits.** The lane prints the ring's frequency error over the 127 compared bits from a straight-line fit of the data clock edges. Over that window (16 clk2g cycles) the bang-bang loop's proportional steps of one fine code, about 280 ppm at tt, dominate the figure, so a locked ring reads up to a few hundred ppm, while the drifting ring of the first ss_hot lane read about 3000 ppm.

**ss_hot lane still drifts slow.** With the ring started from the settled state of the DCO run nearest 4 GHz, the ss_hot lane compared 127 bits with 2 errors, against 18 in the first lane, and its ring ran 1266 ppm slow over the compared bits, against about 3000 ppm (lane bench run of commit 5723367, schematic). The clocks still sampled late (vote balance −0.81, eye centre 11.9 ps before the decision instants), so the eye at the decision instants was 8.3 mV. The lane's operating point sees code 0 from the logic, because `d_cosim` drives its outputs to zero there, so the plates of the band and fine bits that the trained code sets start at their switches' rails and relax over 50 to 120 ns, and the clock runs, which measure the ring between 1.25 and 2.5 ns, read it faster than it runs in the compare window. The repair is to have the trained band present in the operating point.

**Clock runs that did not converge.** In the tt lane run of the same commit the four clock runs read the loaded ring at fine 41, 58, 59 and 61 as 17.2, 1.8, 2.6 and −0.7 codes off, because a 2.5 ns run still sees the plates relax, and the bench stopped. The bench now takes the run nearest the target when none lands in the code window, if it lies within two codes, which the loop pulls in within its settling bits.

**Launch shift at ss_hot did not flip the vote balance.** `make launch-shift` runs the ss_hot lane with its launch 0.2 UI later than the lock phase puts it. At commit 33a5a85 it gave a vote balance of −0.44 and 0 errors in 127 bits, against −0.81 and 2 errors without the shift, so the sign did not change (schematic). In both runs the ring ran slow over the compared bits (2342 and 1266 ppm), so the clocks walked late whatever the launch, and the case waits for the ss_hot ring's start.

**Model's DCO points refused at ff_cold.** The model's DCO points first all ran on the lane's 5 ps time step. At ff_cold band 31 runs near 9 GHz, about 22 steps a period, and its last two windows still differed by 146 ppm, so the model and lane benches stopped there in the CI run of commit 33a5a85. Running bands 0, 16 and 31 on the DCO bench's own step of a hundredth of the period mended ff_cold, where the model bench then locked its 96 cases within 26.9 µs and the lane compared 127 bits with no errors, an eye of 270.0 mV and a model eye 13.1% above it (CI run of commit 68c938f, schematic). In the same run band 16 at fine 255 did not settle on the bench's step at ss_hot (167 ppm between the last two windows), so the ss_hot model and lane stopped there. An anchor point now runs on the lane's step first and again on the bench's step only when it is refused. Runs of the model's DCO points alone at ss_hot and ff_cold on that change (netlists of the same CI run) gave the ss_hot points of the first CI run to the last digit and refused only band 31 at fine 0 at ff_cold, which settled on the bench's step. That change has not had a whole CI run.

**Superposed pulses overstate a compressing chain's eye.** The least-squares pulse response fits the eq deck's PRBS7 transient with a residual of 14 to 26 mV rms, and its superposed eye stood above the deck's own waveform: 388.6 against 318.5 mV at tt, 417.1 against 304.7 mV at ss_cold and 345.7 against 286.5 mV at ff_cold, all at boost 12 (eq decks of the CI run of commit 68c938f, read again offline). A pulse response followed by a tanh compression brought ff_cold within 2% but left 15 to 16 mV rms at tt and ss_cold, where the error changes with the phase. The pattern repeats, so the model now takes one PRBS7 period of the deck's own wave at the sampler inputs, 128 samples a UI from bit 30 on, where the channel's tail has settled to within 0.5 mV, and centres it on its tallest eye. The same lane waveforms read at their own decision instants then matched the model's wave at those instants within 2 to 4% (276.2 against 282.3 mV at tt, 238.0 against 247.1 mV at ss_cold, 270.5 against 270.0 mV at ff_cold).

**More boost narrows the compressed eye.** On the deck's wave the eye no longer grows with boost: at tt codes 8, 10 and 12 give 322.0, 325.2 and 318.5 mV with widths of 0.66, 0.62 and 0.56 UI, and at ss_cold 315.2, 314.7 and 304.7 mV (0.58, 0.51 and 0.44 UI). The boost search now starts at code 10, runs the codes two either side, and goes on the way the eye rises until it falls or meets a rail, so ss_cold runs four codes and picks 8.

**Boost search from the start deck's post-cursor.** The search above runs three decks at every corner, and one more for every further step that raises the eye. `blocks.boost_search` runs code 10 first and reads the first post-cursor of its fitted pulse at the best phase against the main cursor. When that ratio lies above −0.07 it steps two codes up first, otherwise two down, and it goes on while the eye rises. The chain compresses, so the tallest full-swing eye lies where the fitted pulse is already over-equalised, and the split is negative. These are the model's eq decks at each corner, run by `run.eq_model` and by `blocks.boost_search` through `signoff sim` on commit 4b7e7ff (eyes in mV, CPU s of each whole search):

| Corner | Ratio at code 10 | Code 6 | Code 8 | Code 10 | Code 12 | Pick, old and new | Decks, old and new | CPU s, old and new |
|---|---|---|---|---|---|---|---|---|
| tt | −0.104 | 409.9 | 423.2 | 421.8 | | 8, 8 | 3, 3 | 236, 274 |
| ss_hot | −0.030 | | 265.9 | 269.5 | 267.2 | 10, 10 | 3, 2 | 237, 163 |
| ss_hot_rclow | −0.009 | | 264.5 | 272.9 | 274.0 | 12, 12 | 3, 2 | 265, 170 |
| ss_cold | −0.044 | | 435.6 | 442.4 | 449.9 | 12, 12 | 3, 2 | 275, 185 |
| ff_cold | −0.132 | | 426.5 | 428.4 | 424.0 | 10, 10 | 3, 2 | 305, 212 |

Both searches pick the same code at every corner, and the figures come from the same deck at the chosen code. The new search runs 11 decks over the five corners against 15, and its CPU time fell by 30 to 36% at the four corners where it ran two decks. At tt both ran the same three decks, and the new run read 16% more CPU time, which is how far the machine's load moves it. At tt the ratio lies 0.034 below the split and at ss_cold 0.026 above it, and those are the two corners where the direction decides the pick. The split is fitted to these five corners, so the search first took the ratio's way alone and never ran the other side, which a change that moved the ratio across the split would have answered with a worse code and no sign. It now runs the other side whenever the first step does not raise the eye, so the ratio only orders the decks, and a wrong split costs one or two decks instead of the pick. That adds a third deck at ss_hot and ff_cold, 13 decks over the five corners against 15 for the search above. A first pick from the small-signal response does not work on this chain. An AC deck of channel, chain and the sampler bank (phases 0 to 3 evaluating), swept at the harmonics of one PRBS7 period and turned into a periodic pulse and a linear eye for every code, put the tallest linear eye at code 5 at tt (418.9 mV) and 33.8 mV at code 12 (AC deck on the netlists of commit a1b2140, 40 CPU s, not kept). Its linear main cursor at code 12 is 877 mV, which the chain limits, so it ranks the codes as an unlimited chain would.

**Model and lane settle at different places of the vote plateau.** The bang-bang votes of the tt wave balance over a plateau from about +0.17 to +0.27 UI after the best instant, and the lane's own waveform gives the same plateau within 0.02 UI. The eye falls from 276 to 206 mV across it at tt. The model's loop settled at its late side (+0.282 UI) and the lane's at its early side (+0.196 UI), so the eye at the model loop's own instants stood 26.8% below the lane's, although the two waveforms agree. `lane.model_eye_error_pct` now compares the lane's eye with the model's eye at the lane's own decision instants, placed on the model's bit grid by its data delay, which is the same sampling instant for both. The bench prints the old comparison as `model_tracked_eye_error_pct`, and the distance of the lane's mean phase from the model's lock phase as `lock_phase_error_ui`. This is the fourth attempt on the row, after the three above. In lane bench runs on the model and deck code of commit a10928c (schematic) it read 3.4% at tt and 1.6% at ss_hot, and 1.2% at ss_cold in a run that differed only by the lane's 5 ps step.

**The lane's ring held at code 0 through the operating point.** `d_cosim` gives its outputs as zero in the operating point, so the set band and fine bits of the trained code started off and their plates at the wrong level. The lane deck now ORs each set bit of the trained band and fine codes with a hold that falls when the reset ends, while the logic already shows its presets. With it the ss_hot lane compared 127 bits with no errors, against 2 before, and the first clock run landed within a code at tt, ss_hot and ss_cold.

**An idle clock run integrated the ring more slowly than the lane.** With a largest step of 5 ps the clock run, whose transmitter is idle, read the tt ring at 3.99945 GHz, while the lane's ring at the same code ran 534 ppm faster over the same window once the transmitter's edges held the lane's step near 1.5 to 2.5 ps. The trapezoidal rule's error, (2π h / T)² / 12, is 1300 ppm at 5 ps and 210 ppm at 2 ps. So the lane launched at the wrong place and its loop pulled the phase 0.086 UI earlier through the compare (ring 505 ppm fast, lane run of the same code with the 5 ps step). The lane's largest step is now 2 ps, and at tt the lane then sat 0.013 UI from the model's lock phase and its ring 238 ppm from the rate. The lane bench's CPU time rose from 1098 to 1566 s at tt.

**The lane's loop pulled away from the model's lock phase.** At ss_hot the lane's mean phase lay 0.044 UI before the model's lock phase, the votes leaned late (balance −0.28) and the ring ran 713 ppm fast over the compared bits while the loop pulled the phase in, although the clock run's last two windows agreed within 6 ppm. At ff_cold the same lean gave 347 ppm and a balance of −0.78. The edge clocks 3 and 7, which drive the demux flops, lag the others by 1.4 to 2.1 ps, while the model placed every edge sample exactly half a UI after its data sample, and late edge samples move the lane's balance point earlier than the model's. The model bench now reads each sampler clock's static skew from the DCO run nearest 4 GHz, which carries the lane's clock loads (+2.12 ps on phases 3 and 7 and −1.44 ps on phase 4 at ss_hot, about the same as the lane's own clocks), and the link model samples each phase at its own place. Trained again on the saved figures, the lane case's lock phase moved from +0.347 to +0.328 UI at ff_cold, where the lane had settled at +0.330 UI. With the skews and the new ring stage the lane sat 0.014 UI from the lock phase at tt and 0.009 UI at ss_hot, and its ring ran −0.4 and +96 ppm from the rate over the compared bits (model and lane bench runs of commit bfc0821, schematic).

**Every corner on the final stage and clock path.** In the CI run of commit 8e0b992 (schematic) the lane compared 127 bits with no errors at all five corners, including ss_hot_rclow, where the new ring stage and converter first gave clocks, and the model's eye at the lane's instants lay within 0.5 to 3.7% of the lane's. With the clock path's repair the ss_hot lane sat 0.076 UI before the model's lock phase and its ring ran 717 ppm fast through the compare, against 0.009 UI and 96 ppm on the same ring stage before it, and ss_cold gave 0.037 UI and 482 ppm. The balance points of model and lane still differ by more than the 300 ppm of ring error allows there.

**Benches repeated each other's decks.** The lane bench ran again every DCO, eq, sampler and eqos deck of the model bench, about 500 CPU s a corner. `ngspice.run` now keeps each deck's log and output files in the sign-off run's own folder, keyed by the deck's text with each included file's text in place of its path (comment lines left out, since the two benches' netlists differ only in their title), and a bench that meets a deck another has run takes its files. A bench that meets a deck while another runs it waits on a lock. At ff_cold the lane bench took 8 of its runs from the model bench and the model bench 3 from the lane's, and at tt the lane bench took 1200 CPU s in the run of commit bfc0821, against 1566 s without shared runs on the earlier ring stage.

**Launch shift at ss_hot.** `make launch-shift` launched the ss_hot lane 0.2 UI later than the lock phase puts it, so the clocks sampled 0.197 UI earlier in each bit. The vote balance went from −0.28 to +0.41, with no errors and an eye of 147.5 mV (runs on the code of commit a10928c, schematic).

## DCO stage gain

Each ring stage now carries a cross-coupled NMOS pair on its outputs. Its tails first took a four-fin diode of its own, which copied the 20 µA of `nbias` at 5 µA a fin; they now mirror the bias block's reference diode (Supply rejection, below). The input pair grew from 120 to 160 SLVT fins for a higher gm/ID, and the fixed load fell from 55 to 40 fF, so the top code still clears 4.04 GHz at ss_hot. The DCO bench prints two figures beside its rows:

| Figure | Meaning |
|---|---|
| `stage_gain` | Least differential gain of one stage at 1 MHz, at the operating code and at band 0 fine 0 and band 31 fine 255. The stage drives the next stage and the two clock buffers of its ring pair. A reference stage with both inputs on its own positive output sets the input common mode, the ring's balanced operating point, and the deck fails if its two outputs differ by more than 1 mV. The bench prints it only with `RX16_DCO_SCOPE=clock` (`make dco-clock`). |
| `supply_ppm_per_mv` | Move of the ring at the operating code between two runs at 5 mV below and above the corner's supply, which ring and bias share, against the mean of the two frequencies. It is positive when the ring runs faster on the higher supply. The bench prints it only with `RX16_DCO_SCOPE=supply` (`make dco-supply`). |

The bench also logs when the windows of the cold start first agree within 100 ppm and stay so.

These are the figures of `signoff sim -j 1 --out build/signoff/dco_C signoff/rx16.toml dco --corner C` at commit c99dde7, from the schematic. The stage draws 1.5 to 2.3 mA in its input tail and 0.26 to 0.38 mA in its cross-coupled tail, from one-stage operating points of the same netlists.

| Corner | Stage gain | Fine step (ppm) | Reach (GHz) | Operating band | Supply (ppm/mV) | Clock generator (mA) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 3.70 | 402.0 | 2.204 to 5.894 | 23 | +380.4 | 14.60 | 477 |
| ss_hot | 3.03 | 418.5 | 1.542 to 4.257 | 31 | +516.1 | 11.55 | 258 |
| ss_hot_rclow | 1.81 | no figure | no figure | 12 | no figure | no figure | not printed |
| ss_cold | 4.00 | 445.0 | 1.533 to 4.316 | 31 | +428.2 | 11.53 | 294 |
| ff_cold | 3.96 | 374.9 | 3.344 to 8.441 | 8 | +358.3 | 18.01 | 317 |

At ss_hot_rclow the bench stops in its clock run, as the next notes explain, so the stage gain there is the one that its log gives.

At tt the clock generator draws 14.60 mA in the clock run against 13.00 mA before, which adds about 0.07 pJ/bit to the lane's 0.84 pJ/bit at 16 Gb/s. This is an estimate from the DCO bench, because the lane has not run on the new stage.

**Low-density tail bias alone.** With the tails moved to their own diode and no other change, the gain at ss_hot_rclow was 1.09, from an operating point and AC deck of one stage shaped like the bench's stage gain deck at band 16 fine 128 (schematic). The copies of `nbias` carry about 16 µA at tt and 13 µA at ss_hot, so the tails ran 1.3 to 1.6 mA. Even a tail scaled by 1/`rspread` in the same deck, which holds I·R constant, gave only 1.21 at ss_hot_rclow, because gm/ID falls to 8.3 at the higher density. The gain needs the cross-coupled pair as well.

**First cross-coupled sizing too slow.** A 48-fin cross-coupled pair on a 120-fin tail, with the 120-fin input pair and the 55 fF load, gave 1.66 at ss_hot_rclow and 4.4 at tt, and the free-running ring with the clock generator and no clock loads ran 3.04 GHz at ss_hot, band 31 fine 255 (schematic). The pair's negative conductance buys gain with bandwidth, and the corners spread the gain by about two, so a sizing that meets 1.7 at R 0.8 slows the other corners most. A 32-fin pair with the 160-fin input pair and 40 fF of fixed load keeps ss_hot at 4.26 GHz.

**No clocks at ss_hot_rclow (mended).** With the new stage the ring starts at ss_hot_rclow, with a stage gain of 1.81, and the table runs give a largest fine step of 389 ppm and a reach of 3.06 to 7.50 GHz there. The clock run then fails: the ring swings 152 mV of differential amplitude and `cml2cmos` never switches, so clk0 has no rising edge and the bench stops before it prints its rows. In a free-running ring deck with the clock generator and the bias block and no clock loads (schematic), the clock buffers pass about ±108 mV there. In the same deck the converters first reach a full swing at ss_hot_rclow when the ring swings about 330 mV (buffers at ±169 mV). That needs about 2.5 mA at R 0.8 with a stage gain above 3. Two sizings were tried (schematic, same decks). A 48-fin pair on a 160-fin tail swung 240 mV and the clocks reached only 0.22 V. A mirror sink degenerated by a resistor, so that the tails rise by 1.3 from ss_hot to ss_hot_rclow, with a 40-fin pair, swung 305 mV and reached 0.44 V, while ss_hot's top code fell to 4.07 GHz without clock loads and its tails dropped into triode (Vds 0.120 V against a Vdsat of 0.122 V). These are the second and third recorded attempts on the ss_hot_rclow rows, which stay unmet. The converter's resistor tail draws more current at R 0.8 and needs a larger input than the buffers give there, so the next step was in `cml2cmos` or `clk_buf`. The averaging converter and the 1200 Ω buffer loads (Clock path, below) mended it, and the ss_hot_rclow lane now compares 127 bits with no errors.

**Supply sensitivity rose.** The ring now moves by 380 ppm/mV at tt and 516 ppm/mV at ss_hot, against 162 ppm/mV at tt before. The tail current moves by about 0.23% a millivolt at tt, from one-stage operating points at 0.695 and 0.705 V, close to the old stage's. The cross-coupled pair cancels much of the load conductance, so the same move changes the net conductance, and with it the delay, by more. Each millivolt of supply error is now about one fine step at tt, where the step from fine 254 to 255 at band 23 is 335 ppm.

**Settling at ss_hot.** A cold start now puts the ring at 300 mV of differential amplitude, near its settled swing at every corner but ss_hot_rclow. At ss_hot the one-cycle windows of the first run, at band 31 fine 255, agree within 100 ppm after 1.33 ns and stay so, where the old ring still moved after 15 ns. The cold starts at the other corners agree after 0.67 to 1.26 ns. A warm start 5 mV off the supply at ss_hot is refused in its first run of about three cycles (217 and 223 ppm between the last windows), agrees within 100 ppm in its second, and comes within 5 ppm in its fifth or sixth. Three attempts left it about 30 ppm short, so a supply run then went on from its own state once more. A supply run now settles within 5 ppm like every other run or the bench fails (DCO runs accepted unsettled, below).

## Clock path

The demux2 bench runs the clock path once before its offset sweep. Eight sine sources stand for the ring's phases, 45° apart at 4 GHz, each side behind 200 Ω·rspread at a common mode of vdd − 0.2 V·rspread, as the ring's 2 mA tail sets it. Every corner gets the least settled ring swing measured so far, 156 mV of differential amplitude at ss_hot, because the ring does not start at ss_hot_rclow. The sources drive `clk_buf` and `cml2cmos` as `clockgen` does, and each clock carries the lane's own sampler, divider and demux instances from `rx_afe`, from the real bias block. Over the last six periods of a 3 ns run the bench prints the lowest and highest duty cycle of the eight clocks at half the supply (`duty_cycle_pct_min`, `duty_cycle_pct_max`) and the largest phase error (`phase_error_ps`). A phase error is the mean rising crossing of a clock against its place on an even grid, one eighth of the period apart, after the common delay of the eight clocks is removed. These are design figures, not rows of the specification. The bench's cell list names `clk_buf`, the sampler and the bias block beside `div2`, `demux2` and `cml2cmos`, so signoff's netlist carries every block of the path.

| Corner | Duty cycle (%) | Phase error (ps) | Window (ps) | CPU (s) |
|---|---|---|---|---|
| tt | 50.21 to 50.54 | 0.59 | 90.00 | 1032 |
| ss_hot | 49.98 to 50.32 | 0.68 | 82.50 | 938 |
| ss_hot_rclow | 48.86 to 49.19 | 0.68 | 82.50 | 912 |
| ss_cold | 50.22 to 50.58 | 0.61 | 82.50 | 945 |
| ff_cold | 50.27 to 50.57 | 0.55 | 97.50 | 1036 |

The figures are from the schematic, one `signoff sim -j 1 --out build/signoff/demux2_CORNER signoff/rx16.toml demux2 --corner CORNER` run a corner at commit 1e1c912, and at ff_cold at commit 7993804, which adds the window allowance below. The window is the demux2 bench's passing window of clk2g against the sampler phases, which must stay at 60 ps or more.

**Converter duty cycle on the ring's swing.** Driven by the ring's own swing, the old buffer and converter gave clocks of 39.8 to 40.0% at ss_hot in the demux2 bench (the clock path run on the netlists of commit 7996af2). With 600 Ω loads the buffer had a gain near 1 on 156 mV and swung 0.15 V peak to peak a side, so the converter's amplifier moved only between 0.17 and 0.39 V, and its skewed first inverter saw it above its threshold for 40% of a period. The model's eq pulse deck drives the buffers with 0.4 V peak to peak a side, where the same circuit gives 52% in the bench's clock path run and hides the fault.

**Attempts that did not hold at ss_hot_rclow.** Four changes were tried on a single phase (one `clk_buf` and `cml2cmos` into one sampler clock pin and 24 gate fins, driven as in the bench), and each failed at ss_hot_rclow, where the load resistors sit at 0.8 times their value:

| Change | Result | Cause |
|---|---|---|
| buffer pair of 48 fins | 49.4% at ss_hot, 11.4% at ss_hot_rclow | the 480 Ω loads still limit the buffer swing, and the pair doubles the buffers' load on the ring |
| converter pair of 16 fins and 300 Ω tail, buffer pair of 64 fins and 700 Ω loads | 29.9% at ss_hot_rclow | the wider pair lowers the amplifier's midpoint further below the inverter threshold |
| 800 Ω buffer loads | 29.5% at ss_hot_rclow | the buffer still swings only 0.14 V peak to peak a side |
| two converter amplifiers and a latch, 800 Ω buffer loads | 40.6% at ss_hot_rclow | the amplifiers still do not switch fully on the buffer swing |

The converter then took two mirror amplifiers on one 200 Ω tail, one following each input. Both swing about the same midpoint, so an inverter threshold away from it moves their edges in opposite senses, and a cross-coupled pair of half-size inverters between the two first-inverter outputs averages them. The buffer loads are 1200 Ω, which give the gain to switch the amplifiers fully on 156 mV and keep the buffer's output common mode at 0.45 V or more. The buffer's input pair is unchanged, so its load on the ring stays the same. On the single phase the converter draws 0.337 mA at tt against 0.275 mA before, within its 0.5 mA budget. The self-biased converter (Clock path mismatch, below) has since replaced the amplifiers.

**Unequal phase loads.** The demux flops loaded phases 3 and 7 with 12 PMOS and 12 NMOS gate fins each, phases 1 and 5 carried one flop, phases 2 and 6 two clock gates, phase 0 the divider and phase 4 nothing, because `div2` left `clkb` unconnected. With the old clock path the demux2 bench read phases 3 and 7 1.51 ps late and phase 4 1.17 ps early at ss_hot, a spread of 2.7 ps (same run as above). Every phase now carries 12 PMOS and 12 NMOS gate fins. `div2` puts dummy gates on `clk` and `clkb` up to that load, and `demux2` does the same on phases 1, 2, 5 and 6. Each dummy has its drain, source and body on its own rail. Phases 3 and 7 now lead the others by about 0.8 ps, so such a gate loads a phase slightly more than a flop's clock gate, whose source is often an internal node.

**Clock path window ends.** The first ff_cold run stopped with "clock 7 does not rise in every period", because the check asked for a rise within one period of each end of the measured window. Phase 7 rose 0.1 ps after the window opened, before its first time point, so its first rise counted was 250.1 ps in. The check now allows a quarter period at each end, and a test holds a rise at that place.

## Clock path mismatch

The clock bench (`benches/clock_mismatch.py`) runs the bias block and the clock path with a threshold offset on every device, σ = 30 mV/√(fins × m), each of the four stages, eight buffers and eight converters drawn on its own. Every run starts cold at the corner's operating code with the lane's loads on every clock, and is measured over its last four cycles, which end 4.4 ns after the start. The figures below are from the schematic at ss_hot_rclow, band 12 fine 92, each from one `signoff sim -j 1 --out DIR CONFIG clock --corner ss_hot_rclow` run at commit 5bcab4f with the default four seeds, where CONFIG is `signoff/rx16.toml` with the bench's entry added. `RX16_CLOCK_OFFSETS` keeps the offsets of the listed instances only, and the seeds keep the same draws.

| Offsets on | Least swing (mV) | Duty cycle (%) | Phase error (ps) | CPU (s) |
|---|---|---|---|---|
| none (nominal) | 145.1 | 48.4 to 48.8 | 0.72 | 25 |
| every device | 106.3, seed 3 failed | 34.6 to 64.2 | 26.3 | 224 |
| clock path (`xclk`) | 144.6 | 38.5 to 62.1 | 17.7 | 236 |
| converters (`xclk.xconv`) | 145.1 | 39.2 to 58.8 | 13.6 | 230 |
| buffers (`xclk.xbuf`) | 145.1 | 44.4 to 53.9 | 8.4 | 227 |

**Duty cycle fails on the converters and buffers at ss_hot_rclow.** With the bias block's offsets left out, the clocks ran at 38.5 to 62.1% over four seeds, so a duty row of 45 to 55% fails at ss_hot_rclow whatever the bias block holds. The converters alone give 39.2 to 58.8% and the buffers alone 44.4 to 53.9%. The converter's amplifier pairs have 8 fins (σ = 10.6 mV), its first inverters 2 fins and its latch 1 fin, and the buffer's pair 24 fins (6.1 mV), against a ring swing of 145 mV there. At ss_hot and ss_cold, where the ring swings 319 and 337 mV, one seed with every offset gave 47.8 to 52.4% and 48.2 to 52.0% (`make clock-mismatch` with one seed and the same configuration at commit 51f4c8d). The fix lies in the converters and buffers at the low swing of ss_hot_rclow, not in the bias block.

**The bias block stops the ring.** With every offset, seed 3's ring fell to 21.7 mV and clk0 gave one complete high phase in the window, so the seed failed. Seed 2 swung 106 mV and seed 0 228 mV, 35,000 ppm fast. With the clock path's offsets alone the same seed swung 144.6 mV, so the stop comes from the bias block, where seed 3 drew +10.9 mV on the 7-fin reference diode and +33.5 mV on the 1-fin steal copy beside it.

**Least ring swing.** Decks of the bench's nominal run at commit 05209b3 with the 20 µA reference lowered show where the clocks fail:

| Reference (µA) | Swing (mV) | Duty cycle (%) | Phase error (ps) |
|---|---|---|---|
| 20 | 145.1 | 48.4 to 48.8 | 0.72 |
| 19 | 126.8 | 47.8 to 48.4 | 0.82 |
| 18.5 | 116.4 | 47.4 to 48.0 | 0.77 |
| 18 | 105.2 | 46.7 to 47.4 | 0.93 |
| 17.5 | 92.6 | 45.1 to 46.0 | 1.11 |
| 17 | 78.2 | clk6 misses edges | |
| 16.5 | 61.4 | 26.8 to 45.1 | 42.7 |

The duty cycle leaves 45 to 55% near 93 mV and the converters stop switching fully near 78 mV, so the ring must keep 100 mV at its worst seed.

**Which devices set the spread.** Single runs of the bench's cold start at ss_hot_rclow, band 12 fine 92, with a threshold offset of +1σ and then −1σ on one device of `xconv0` or `xbuf0` and none elsewhere, give the share of each device (the bench's `run_seed` on the netlists of commit bd6d7d1, schematic). Every device moved clk0's duty cycle from its nominal 48.50% by nearly the same amount in both signs:

| Device | Fins | σ (mV) | Move at +1σ (%) | Move at −1σ (%) |
|---|---|---|---|---|
| `xconv0.Npair_p` | 8 | 10.6 | +0.73 | −0.77 |
| `xconv0.Npair_n` | 8 | 10.6 | −2.00 | +1.88 |
| `xconv0.Npair_np` | 8 | 10.6 | −0.44 | +0.48 |
| `xconv0.Npair_nn` | 8 | 10.6 | +1.54 | −1.42 |
| `xconv0.Nmirror_in` | 8 | 10.6 | −1.01 | +1.00 |
| `xconv0.Nmirror_out` | 8 | 10.6 | +1.76 | −1.85 |
| `xconv0.Nmirror_nin` | 8 | 10.6 | +0.71 | −0.68 |
| `xconv0.Nmirror_nout` | 8 | 10.6 | −1.25 | +1.38 |
| `xconv0.Nfirst_p` | 2 | 21.2 | −1.42 | +1.41 |
| `xconv0.Nfirst_n` | 2 | 21.2 | +1.14 | −1.14 |
| `xconv0.Nfirst_np` | 2 | 21.2 | +0.83 | −0.80 |
| `xconv0.Nfirst_nn` | 2 | 21.2 | −0.83 | +0.86 |
| `xconv0.Nlatch_p` | 1 | 30.0 | +0.19 | −0.17 |
| `xconv0.Nlatch_n` | 1 | 30.0 | −0.55 | +0.52 |
| `xconv0.Nlatch_np` | 1 | 30.0 | −0.35 | +0.32 |
| `xconv0.Nlatch_nn` | 1 | 30.0 | +1.03 | −1.00 |
| `xconv0.Nout_p` | 4 | 15.0 | +0.33 | −0.34 |
| `xconv0.Nout_n` | 4 | 15.0 | −0.36 | +0.36 |
| `xconv0.Ntwin_p` and `Ntwin_n` together | 4 | 15.0 | −0.01 | +0.01 |
| `xbuf0.Npair_p` | 24 | 6.1 | +1.76 | −1.71 |
| `xbuf0.Npair_n` | 24 | 6.1 | −1.71 | +1.76 |
| `xbuf0.Ntail` | 137 | 2.6 | +0.20 | −0.17 |

Summed in quadrature, the converter's devices give a σ of 4.4% of duty cycle and the buffer's 2.5%. The amplifiers' pairs and mirrors carry 67% of the converter's variance, the 2-fin first inverters 24% and the latch 8%. The buffer's share is its input pair's offset, which the DC-coupled converter reads as a shift of the crossing on a slope of 0.15 V of swing. A duty cycle within 45 to 55% at the worst of 50 seeds needs a σ near 1.7%. Sizing alone would take about seven times the fins of every converter device and larger pairs in the buffers, which load the ring.

**Self-biased converter.** `cml2cmos` couples each buffer output through 20 fF into an inverter whose input a 20 kΩ resistor from its output holds on the inverter's own switching threshold. In it every DC offset ahead of the capacitors, in the buffer and the ring, stops there, and a threshold offset of a first inverter moves its own input's bias with it, so it changes the duty cycle far less. It has no amplifiers or resistor tail. Its cross-coupled latch still averages the two sides' edges, and its output inverter and twin keep their 4 fins, so the samplers see the driver that the sampler bench models. In the same single runs on the new converter (+1σ only, the netlists of commit 313e2e4), each first-inverter device moved clk0 by 0.25 to 0.49%, each latch device by 0.15 to 0.29% and each output device by 0.39%, 1.05% in quadrature. The buffers no longer count, because the converters' offsets alone gave the spread of the whole clock path's within 0.1% (seeds 0 to 4 of the first attempt below). The attempts ran the bench's seeds with the offsets of `RX16_CLOCK_OFFSETS=xclk` at ss_hot_rclow, band 12 fine 92, through the bench's `run_seed` on copies of the netlists with each converter:

| Converter | Seeds | Duty cycle (%) | Phase error (ps) |
|---|---|---|---|
| DC-coupled amplifiers, 2-fin first inverters, 1-fin latch (commit bd6d7d1) | 0 to 19 | 28.8 to 63.9, seed 4 lost clk6's edges | 26.8 |
| self-biased 4-fin first inverters, 2-fin latch | 0 to 4 | 46.3 to 53.6 | 7.4 |
| self-biased 8-fin first inverters, 4-fin latch | 0 to 15 | 47.8 to 52.5 | 5.1 |

The last is the converter that was carried into the lane. The whole bench's figures before and after follow (`signoff sim -j 1 --out DIR CONFIG clock --corner ss_hot_rclow`, with CONFIG as above, schematic):

| Offsets on | Commit | Seeds | Least swing (mV) | Duty cycle (%) | Phase error (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| every device | 5bcab4f (above) | 0 to 3 | 106.3, seed 3 failed | 34.6 to 64.2 | 26.3 | 224 |
| every device | 313e2e4 | 0 to 3 | 22.2 | 47.7 to 54.2 | 20.4 | 211 |
| clock path (`xclk`) | bd6d7d1 | 0 to 19 | 136.0, seed 4 failed | 28.8 to 63.9 | 26.8 | 632 |
| clock path (`xclk`) | a3f7de4 | 0 to 49 | 136.0 | 47.2 to 52.7 | 6.3 | 1607 |

With the offsets on the clock path alone, the 400 clocks of the 50 seeds have a mean duty cycle of 49.90% and a σ of 1.01%, so the worst lies 2.8σ from 50% and within the 45 to 55% that the requirement sets, with 2.2% to spare. Seed 4, whose clk6 lost its edges before, now gives 48.5 to 50.7%. The bench's operating code is now band 12 fine 88, against fine 92 before. With every offset, seed 3's ring still falls to 22.2 mV through the bias block's offsets (above), and the converters still make clocks of it, 48.2 to 54.2% with a phase error of 20.4 ps. A ring close to stopping therefore no longer shows as a missing clock edge, and only the bench's least swing finds it.

**What the rest of the lane saw.** The self-biased converter draws less current and delays the clocks less. The DCO bench's loaded clock run gives the nominal duty cycle, the phase error, the clock generator's supply current and the delay from a ring crossing to its clock (`signoff sim -j 1 --out DIR signoff/rx16.toml dco --corner C`, schematic, commit bd6d7d1 before and 313e2e4 after):

| Corner | Top of the reach (GHz) | Fine step (ppm) | Duty cycle (%) | Phase error (ps) | Clock supply (mA) | Ring to clock (ps) |
|---|---|---|---|---|---|---|
| tt | 5.777 (5.772) | 417.8 (416.8) | 50.0 to 50.4 (50.1 to 50.5) | 0.60 (0.61) | 10.92 (13.15) | 26.2 (35.5) |
| ss_hot | 4.2787 (4.2765) | 443.6 (431.6) | 49.8 to 50.2 (50.2 to 50.5) | 0.69 (0.70) | 10.30 (11.56) | 35.5 (42.2) |
| ss_hot_rclow | 7.524 (7.520) | 374.2 (374.8) | 49.7 to 50.1 (48.5 to 48.9) | 0.71 (0.70) | 10.89 (13.38) | 34.0 (65.5) |
| ss_cold | 4.366 (4.364) | 432.7 (439.2) | 50.0 to 50.4 (50.3 to 50.6) | 0.65 (0.61) | 10.22 (11.38) | 32.4 (37.7) |
| ff_cold | 8.171 (8.161) | 409.5 (416.1) | 50.2 to 50.5 (50.0 to 50.4) | 0.58 (0.54) | 11.54 (15.63) | 16.8 (34.2) |

The figures before the change are in brackets. At ss_hot and ss_hot_rclow they come from runs of commit bd6d7d1, and at the other corners from the CI run of commit 386638b, whose figures at ss_hot and ss_hot_rclow are the same to the last digit. The fine steps moved by −6.6 to +12.0 ppm, within the wobble of about 35 ppm that each step carries (DCO fine step, above), and every step stays under 500 ppm. The buffers' input pairs are unchanged, and the reach at ss_hot rose by 0.05% to 4.2787 GHz.

**Start-up, demux2, samplers and energy.** The operating point sets every coupling capacitor, so the converter needs no start-up of its own beyond the resistor's settling as the ring's first swings arrive. From the bench's cold start at ss_hot_rclow, every cycle of clk0, clk2, clk4 and clk6 from 0.55 ns on lay within 0.2% of its settled duty cycle (the bench's nominal deck at band 12 fine 92 on the circuit of commit 313e2e4, read cycle by cycle). The demux2 bench's clock path and window runs read as follows (`signoff sim -j 1 --out DIR signoff/rx16.toml demux2 --corner C`, schematic):

| Corner | Commit | Window (ps) | `clk0` to `clk2g` (ps) | Duty cycle (%) | Phase error (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | bd6d7d1 | 90.0 | 42.26 | 50.07 to 50.40 | 0.59 | 734 |
| tt | 313e2e4 | 97.5 | 42.28 | 50.03 to 50.37 | 0.61 | 678 |
| ss_hot_rclow | 313e2e4 | 82.5 | 56.59 | 49.78 to 50.14 | 0.73 | 650 |

The output inverter and its twin, which set the sampler clock's edges, keep their 4 fins, and the sampler bench clocks its decision decks from an inverter of the same size, so its decision delay cannot move and the bench was not run. Under the lane's loads at ss_hot_rclow, clk0's 20 to 80% rise went from 24.5 to 26.1 ps and its fall from 18.4 to 19.0 ps, because `amp_bar` now swings from 0.03 to 0.62 V and not from rail to rail (the bench's nominal run before and after, crossings interpolated on its 6.3 ps step). The clock generator draws 1.2 to 4.1 mA less at the five corners (table above), because the amplifiers' resistor tail is gone. At tt that is 2.23 mA, or 0.10 pJ/bit at 0.7 V and 16 Gb/s.

**Lane clock run refused at tt (mended).** With the self-biased converter, the lane bench at tt did not run its lane deck, so it gave no errors, eye or energy: its clock run at band 23 fine 124 read 3.99953 GHz, and its last window of the data clocks lay −386 ppm from the one before, beyond the 100 ppm that a clock run allows (`signoff sim -j 1 --out DIR signoff/rx16.toml lane --corner tt` at commit 321dd21, 550 CPU s, schematic). The model's figures moved against the CI run of commit 386638b: boost code 10 against 8, lock phase +0.240 against +0.200 UI, eye at the lock phase 351.6 against 367.0 mV, eye width 0.617 against 0.672 UI and BER estimate −309 against −388, with the worst lock time at 38.0 µs in both. The eq pulse deck's clocks moved with the converter (below), which can account for part of that. In that run the data clocks' periods started 12 ps apart and took about 1.5 ns to settle, because each converter's input starts from the coupling charge that the operating point left with the ring held at its start. The same deck with other converters gave these drifts:

| Converter in the lane's clock run | Drift of the last window (ppm) | Data clock period at the end (ps) |
|---|---|---|
| DC-coupled amplifiers (commit bd6d7d1) | +60.4 | 250.2 |
| self-biased, 20 kΩ | −386.0 | 250.0 |
| self-biased, 12 kΩ | −94.4 | 249.85 |
| self-biased, 8 kΩ | −144.7 | 249.65 |
| self-biased, 5 kΩ | −168.2 | 249.45 |

At ss_hot_rclow the same bench ran its clock run with +16 ppm of drift and compared 127 bits with no errors, with an eye of 252.9 mV and 0.661 UI, 0.658 pJ/bit and the model's eye 2.4% from the lane's, against 225.9 mV, 0.66 UI, 0.762 pJ/bit and 0.6% in the CI run of commit 386638b (656 CPU s, commit 65813df). With a smaller resistor the clocks' own delay settles within two periods, but the ring then runs 0.2 to 0.3% faster than with the old converter and its period still creeps by 0.03 to 0.05 ps a nanosecond to the end of the 4 ns run, which the DCO bench's longer settling does not see. The next note takes the drift apart on the 20 kΩ converter, which the lane now runs.

**Clock run start.** Once a clock run lasted 6 ns, the tt lane on the self-biased converter ran its clock run with +4.8 ppm of drift and compared 127 bits with no errors (first row of the lane table below). Its clock deck, run on to 8 ns with the ring's nodes and the converters' inputs written out, shows where the drift of a 4 ns run came from. Each figure is `launch.window_drift` over the two windows of six periods that end at the time given, from the data clocks and from the ring's own differential zero crossings (the clock deck of the tt lane of commit 3b73553, band 23 fine 78, schematic):

| Start of the clock path | Data clocks at 4 ns (ppm) | Ring at 4 ns (ppm) | Data clocks at 6 ns (ppm) | Ring at 6 ns (ppm) | First delay of clk0 and clk4 (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| operating point, ring from the DCO state | −305.9 | +98.0 | +4.8 | +9.7 | 38.9, 6.4 | 92 |
| buffers and converters from the DCO state too | +58.2 | +151.3 | +4.5 | +9.7 | 26.4, 26.8 | 106 |
| every plate from the DCO state too, by `state_ic` | +49.9 | +52.1 | +0.4 | +0.4 | 26.4, 26.7 | 101 |

A delay is taken from the ring's crossing to the clock's rise at half the supply, and both clocks settle at 26.6 ps. Two causes add up. The larger is the converters' coupling charge. The operating point holds the ring at its start state, where stage 0 sits 0.25 V from its crossing, so buffers 0 and 4 sit near their rails and their coupling capacitors take that level. The inputs of `xconv0` then started 87 mV below and 77 mV above their settled means, clk0's first edge came 12 ps late and clk4's 20 ps early, and the data clocks settled over about 1.25 ns. Stage 2 sat near its crossing, so clk2 and clk6 started within 0.1 ps of their settled periods. The smaller cause is the ring itself, whose period shortened by 57 ppm from 3 to 8 ns while its plates settled from the operating point. With the plates started from the DCO state as well, its windows agreed within 0.4 ppm from 5.5 ns on. `nclk` moved by less than 2 µV after the first nanosecond, so the clock reference plays no part in it here. Note that a clock run cannot simply be made longer. With the buffers and converters started from the state, the logic moved fine from 78 to 74 at 6.02 ns of the same deck (its bridges written out in a second run, 106 CPU s), and the ring's windows then read −1342 ppm at 8 ns.

The lane's clock run and its lane deck now start the ring, every buffer net and every converter net from the settled state of the model's DCO run nearest 4 GHz (`launch.clock_start`). The plates and tails stay with the operating point at the lane's codes. A state that lacks a converter's inputs stops the bench. The lane bench read as follows (`signoff sim -j 1 --out DIR signoff/rx16.toml lane --corner C`, schematic). The eq pulse deck's clock delay changed between the two tt runs as well (next note):

| Corner | Commit | Errors | Eye (mV) | Eye width (UI) | Clock run drift (ppm) | Clock runs | Ring over the compare (ppm) | Lane less lock phase (UI) | Model eye error (%) | Boost | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3b73553 | 0 of 127 | 392.9 | 0.549 | +4.8 | 1 | +1115 | −0.085 | 0.8 | 10 | 831 |
| tt | 71a4aa8 | 0 of 127 | 364.3 | 0.615 | +4.5 | 1 | +590 | −0.010 | 2.7 | 8 | 965 |
| ss_hot_rclow | 71a4aa8 | 0 of 127 | 249.8 | 0.658 | −1.7 | 1 | +131 | −0.029 | 1.4 | 12 | 930 |

**The eq pulse deck's clock delay.** The eq pulse deck places each data clock from `CLOCK_PATH_DELAY`, which was 32 ps from a ring crossing to the clock pin at tt on the DC-coupled converter. On the bench's 0.4 V sines at tt, clk0 now follows its ring crossing by 22.3 ps, against 31.4 ps before (the deck of `blocks.eq_deck` at code 12 on 40 bits, run at commits bd6d7d1 and 313e2e4 with the ring nodes written out). The deck holds every phase low until the clocks start, which leaves each coupling capacitor charged to a buffer output at its rail. The first ring rise after the hold then gives no clock edge, and the next four come 15.8, 19.7, 21.4 and 22.0 ps after their ring crossings, with duty cycles of 53.8 to 50.4%. The fit reads bits from eight UI, two clock periods, after the clocks start, so with 32 ps its data clocks decided about 9 ps earlier than the deck intended, and the clocks of its first periods up to 6.5 ps earlier still. `CLOCK_PATH_DELAY` is now 22.4 ps, the mean of the last six edges of the eight phases on the deck's sines at tt, boost 10, which lie within 0.29 ps of each other (the deck of `blocks.eq_deck` on 60 bits with every phase's ring pair and clock written out, commit 3b73553, 20 CPU s, schematic). In that deck the first edge after the hold comes 10.5 to 17.8 ps after its ring crossing, so the clocks of the first two periods that the fit reads still decide 0.2 to 2.7 ps early. A lead of four clock periods before the fit would remove that, and is not taken yet. With the new delay the tt lane bench's model trained at boost 8 again, with an eye of 424.4 mV against 412.0 mV at boost 10, a lock phase of +0.235 against +0.237 UI and a BER estimate of −477 against −320 (the tt lane runs in the table above).

**Clock path checks with the self-biased converter in the lane.** These runs hold the circuits of commit 3b73553 and start every seed cold with a threshold offset on every device of the bias block and the clock path (schematic):

| Bench | Corner | Commit and command | Figures | CPU (s) |
|---|---|---|---|---|
| clock, seeds 0 to 3 | ss_hot_rclow | 07104a5, `signoff sim -j 1 --out DIR signoff/rx16.toml clock --corner ss_hot_rclow` | duty cycle 47.33 to 52.93%, phase error 6.71 ps, least swing 94.7 mV | 321 |
| clock, 50 seeds | ss_hot_rclow | 07104a5, `make clock-mismatch CLOCK_MISMATCH_CORNERS=ss_hot_rclow` | duty cycle 47.33 to 52.93%, phase error 6.71 ps, least swing 94.7 mV, every seed ran | 1957 |
| dco | ss_hot | 07104a5, `signoff sim -j 1 --out DIR signoff/rx16.toml dco --corner ss_hot` | reach 1.5448 to 4.3634 GHz, fine step 457.1 ppm | 208 |
| clock, seeds 0 to 3, offsets on `xclk` only | ss_hot_rclow | 69115d2, the clock bench's command with `RX16_CLOCK_OFFSETS=xclk` | duty cycle 47.33 to 52.85%, phase error 5.04 ps, least swing 128.0 mV | 329 |
| clock, seeds 0 to 3, offsets on `xbias` only | ss_hot_rclow | 69115d2, the clock bench's command with `RX16_CLOCK_OFFSETS=xbias` | duty cycle 49.70 to 50.06%, phase error 0.82 ps, least swing 101.4 mV | 397 |
| clock, 50 seeds | ss_hot | 95dbed2, `make clock-mismatch CLOCK_MISMATCH_CORNERS="ss_hot ss_cold"` | duty cycle 48.17 to 52.03%, phase error 3.46 ps, least swing 287.6 mV, every seed ran | 2119 |
| clock, 50 seeds | ss_cold | 95dbed2, the same run | duty cycle 48.53 to 52.18%, phase error 3.53 ps, least swing 299.2 mV over the 47 seeds that ran; seeds 26, 32 and 42 found no operating point | 2132 |

Both duty rows now hold at the worst of 50 seeds, against 24.2 to 72.4% over the 43 seeds of 50 that ran on the DC-coupled converter (commit 4fdf5b1). Seed 2 sets every worst figure but the frequency, and `clock_swing` misses: its ring swings 94.7 mV, 0.70 of the nominal 135.0 mV, and runs 9238 ppm slow. Seeds 30 and 6 swing 97.7 and 98.9 mV, and the other 47 swing 106.8 mV or more. With the clock path's offsets alone seed 2 swings 129.4 mV, and with the bias block's alone 101.4 mV and 8865 ppm slow, so the lost swing comes from the bias block's offsets, and the duty cycle and phase error from the converters'. The converter's output inverter and its twin keep their 4 fins, so the sampler clock's edges and the sampler bench's figures stand.

**Which bias devices take seed 2's swing.** Seed 2's deck with the bias block's offsets alone was run again with the offsets of one group of the bias block removed at a time (the deck of the `xbias` run above, each run alone, schematic). The swing is half the peak-to-peak differential of stage 0 over the last nanosecond:

| Offsets removed | Swing (mV) | Given back (mV) |
|---|---|---|
| none (seed 2, bias block only) | 101.4 | |
| input chain (`Nin_cas`, `Nin_diode`, `Nin_diode_low`, 42 fins, +0.6 to +0.9σ) | 115.2 | 13.8 |
| steal (`Nsteal_diode` at −2.6σ and `Nsteal`, 14 fins) | 110.9 | 9.5 |
| clock diode (`Nclk_diode`, 100 fins, +0.3σ) | 107.8 | 6.4 |
| PMOS mirror (`Np_diode*`, `Np_copy*`, `Np_cas`, 600 fins) | 107.3 | 5.9 |
| copy-up chain (`Nup_*`, 622 fins) | 105.0 | 3.6 |
| supply-sensing pair (`Nsense_*`, 8 fins) | 102.5 | 1.1 |
| cascode bias (`Np_bias`, `Nbias_sink*`) | 99.4 | −2.0 |
| every device of the bias block | 135.0 | 33.6 |

No group stands out, and the losses add up. At ss_hot_rclow the ring's swing moves by 2.5 to 3 times its tail current's move (Least ring swing, above), and the four seeds of the `xbias` run swing 0.75 to 1.10 of nominal. The swing row needs a reference chain that matches about twice as well, the input chain and the steal first.

**Operating points under mismatch at ss_cold.** With the DC-coupled converter, 8 of 50 seeds at ss_hot and 13 at ss_cold found no operating point from the cold start. The ss_hot seed 9 deck, run as an operating point alone, converged in 3.6 s with the converters' offsets removed and failed with those of the bias block, the ring stages or the buffers removed (commit 4fdf5b1's decks). With the self-biased converter every seed ran at ss_hot and ss_hot_rclow, but seeds 26, 32 and 42 still fail at ss_cold (table above). Seed 26's deck converges with the ring stages' or the buffers' offsets removed, and fails with those of the bias block or the converters removed. Source stepping stops near 0.39 V of supply. An iteration limit of 1000, a gmin of 1e-11, 100 gmin or source steps and a 1 GΩ shunt each left it failing, so the three seeds stay listed as `clock_mismatch_operating_point`.

## Supply rejection and analog margins

Figures here are from the schematic, from `signoff sim -j 1 --out DIR signoff/rx16.toml BENCH --corner C` on the netlists of the commit named, or from operating-point and short transient decks cut from those runs where a note says so.

**Ring moved with the supply.** The ring moved by 358 to 515 ppm for each millivolt of a supply shared by ring and bias (DCO bench, every corner), about one fine step a millivolt. The tails' current moved by 0.21 to 0.28% a millivolt, and most of it came from the bias chain: the 1-fin sinks and the PMOS copies in the bias block and in each stage ran at drain voltages that follow vdd, so each copy carried more current as vdd rose. The clock path's tails now mirror the bias block's reference diode directly, with no copy between the 20 µA reference and the ring. `iref` is that diode, and `rx_afe` hands it to `clockgen` as the tail bias. The diode runs at 2.6 µA a fin, the density at which the stage's own diode ran at ss_hot, so the ring's 618-fin tail keeps 73 mV above Vdsat there. With only the bias block's supply moved, the ring did not move at all (a deck cut from the ss_hot DCO run of commit 4bcdb23).

**The ring's own path moves it both ways.** With the copies gone (commit 4bcdb23) the ring moved by +14.9, +103.6, −113.3, +102.0 and +27.2 ppm/mV at tt, ss_hot, ss_hot_rclow, ss_cold and ff_cold. Decks cut from those runs split the move. At ss_hot, band 31 fine 127, the ring's own supply gave +124.5 ppm/mV, mostly through the tail's output conductance as the ring's common mode follows vdd, and the code drivers moving with it took 26 ppm/mV off that. At ss_hot_rclow, band 12 fine 63, the ring's own supply gave −109.5 ppm/mV: the band switches that are on there pass their capacitors through about 80 Ω at ss_hot (0.27 rad at 4 GHz), and their resistance falls as vdd raises their gate drive, so the capacitors load the ring more. The top bands, where ss_hot and ss_cold run, have every band switch off. The changes were taken in three recorded attempts:

| Attempt | Change | tt | ss_hot | ss_hot_rclow | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| 1, commit 4bcdb23 | tails on the reference diode, 200 fF on its line and 100 fF in each stage | +14.9 | +103.6 | −113.3 | +102.0 | +27.2 |
| 2, commit 6ee3604 | the same with no capacitor on the line | +9.3 | +100.0 | −113.3 | +104.0 | +23.3 |
| 3, commit d120feb | SLVT band switches, their 1.05 µA of off leakage held by plate resistors 0.3 times as large, a 300 kΩ steal, tails 5% larger | +5.4 | +80.0 | −85.0 | +86.9 | +8.6 |
| 3, commit 87173df | the same with plate resistors 0.05 times as large (below) | +6.4 | +82.0 | −82.6 | +89.6 | +9.5 |

Band switches of 1.5 times the fins took ss_hot_rclow to −29.1 ppm/mV in the decks but slowed band 31 by 3.8% at ss_hot, which the reach at ss_hot cannot spare. SLVT switches of the same size gave −58.8 ppm/mV there with band 31 unchanged. The steal is a 1-fin copy out of the reference diode of a current set by 300 kΩ from vdd, 1.1 to 1.9 µA with a slope of 3.3 µA/V, so the tails fall by about 170 ppm a millivolt and every corner moves down by about 20 ppm/mV. A 385 kΩ steal gave +75.6 and −82.4 ppm/mV at ss_hot and ss_hot_rclow, but it took 5% of the tails and the stage gain at ss_hot_rclow fell from 1.81 to 1.76. The tails grew by 5% to win it back (1.78 in attempt 3), which raised ss_cold to +95.4 ppm/mV, and the 300 kΩ steal centres the spread.

**Band plates that follow the supply.** With SLVT switches held by resistors 0.3 times the old ones, an off plate sat at 0.38 V at ss_hot, its switch's leakage over its resistor, so the plate followed the supply through the leakage and settled over about 40 ns. In the whole CI run of commit 973f620 a supply run at ss_hot drifted by −110, −45, −26 and −22 ppm in successive runs and one at ss_hot_rclow did not settle either, so the DCO bench failed at both corners. The plate resistors are now 50 kΩ to 800 kΩ, a sixth as large again: the plates sit at about 0.06 V at ss_hot and settle within a few nanoseconds, for 20 µS of loss on the largest plate against the 4 mS load. A run that has not settled after its attempts now settles for a 16-cycle window before each of up to four further runs (DCO runs accepted unsettled, below). The ring's move and every DCO row held (last row of the table, DCO bench runs of commit 87173df).

**Bias line without decoupling.** The reference diode's 20 µA drives the gate line of about 2800 tail fins, so 600 fF of decoupling gave it a time constant of a few nanoseconds. Every supply run then needed a second run to settle, and at ff_cold the top-code step read 511 ppm against the row's 500 (attempt 1). The line now carries no capacitor. The ripple of the four stages, 90 degrees apart at twice the ring frequency, and of the eight buffers cancels on it, and the same step read 435.5 ppm (attempt 2).

**A supply step through the loop.** The logic bench's case `supply_step_while_tracking` steps the transmitter by 1000 ppm each way while the lane tracks, which is a 10 mV supply step at the DCO's 100 ppm/mV. The loop takes it with no word error. Run at 1140 and 1200 ppm, the same case lost lock and retrained, so the loop's margin for a step lies between 1000 and 1140 ppm (logic bench runs of the case alone on commit 4bcdb23, with its step raised in a working copy for the two larger steps). The ring now moves by at most 90 ppm/mV, so a 10 mV step stays inside that margin.

**Clock buffer tail in triode.** `clk_buf`'s 30-fin tail sat on `nbias` at about 0.2 V of overdrive with its drain at 0.125 to 0.185 V, so it ran in triode at 0.31 to 0.41 mA, set by the ring's common mode and vdd. Its tail now has 137 fins on the reference diode: 0.32 to 0.35 mA, at least 40 mV above Vdsat (ss_hot) and 56 mV at ss_cold (operating points at the five corners). Its output common mode now moves 0.7 to 0.9 mV for each millivolt of supply, against 0.5, because its current no longer rises with vdd. `cml2cmos`'s resistor tail carries 0.29 to 0.72 mA over the corners and 0.46 mA at tt, which its size comments now say.

**Fine step above the plan's 250 ppm.** The largest fine step is the LSB at the top code of band 31, 378 to 444 ppm at the five corners (DCO bench runs of commit 87173df), where the capacitance is least. With the 300 kΩ plate resistors it read 481 ppm at ff_cold, where the first runs after the cold start had not yet settled, against 377 ppm before the tails moved to the reference diode. The carries at mid-range read 175 to 300 ppm. A fine range spans 2.40 to 2.51 band steps, and a band step at the top bands is 4.0 to 4.4% because the band capacitors are binary and the top band has the least capacitance, so 255 codes cover about 10%, an average of about 400 ppm a code. A 250 ppm step over 255 codes would span 6.4%, 1.5 band steps, so with eight fine bits the plan's step and its two-band-step range cannot both hold. It takes a ninth fine bit or a proportional path of less than a code, each of which changes the logic, the model and the lane's interface, so the plan's step stays open (`dco_fine_step_plan` in the pending list). One-cycle windows on the table runs' step of a fiftieth of the period wobble by up to 25 ppm about a settled ring, so each step carries up to about 35 ppm of it.

**Demux2 window runs on ideal clocks.** The demux2 bench's window runs drove the eight phases with ideal 15 ps pulses through 1 kΩ and the data with fixed sines, while in the lane the converters drive about 80 gate fins each. Each window run now holds the bias block, the ring at a code within 0.1% of 4 GHz (found by short ring runs from the DCO bench's band rule), the clock generator and every gate that `rx_afe` hangs on the clocks. PRBS7 data launched 30 ps after each phase go through 1 kΩ with 15 ps edges. A run at another offset of `clk2g` replays the nominal run's `clk0` and `clk4` into the divider, moved by the offset, and its own `clk0` must stay within 0.25 ps of the nominal run's. The window stayed at 90.0 ps at tt and 82.5 ps at ss_hot, and `clk0` to `clk2g` grew by 2.0 and 3.6 ps on the converters' real edges, while the bench's CPU time rose from 766 to 1331 s at tt and from 763 to 1260 s at ss_hot (demux2 bench runs on the circuits of commit 9a245b9, before and after the change to the bench, schematic). The bench is not part of CI. Its clock path first kept its own copy of the bias wiring and still biased the clock path's tails from `nbias` once they moved to `iref`; it now takes the DCO bench's wiring. On the circuits of commit 6b40482 the bench read a window of 90.0 ps and `clk0` to `clk2g` of 42.3 ps at tt, for 1711 CPU s (schematic).

**Eq replica matched no cell.** The replica's load was 4 fins against 3 for one eighth of a cell, and its tail came from `pref` through one copy fewer than a cell's, so at ss_hot it carried 76.5 µA against 66.0 µA for one eighth of a cell's half tail and the cells sat 18 to 24 mV above the reference at ss_hot_rclow. The replica is now one eighth of a cell in load (3 fins and 4.2 kΩ) and in tail chain (a 1-fin sink from `nbias`, a 4-fin PMOS diode and copy into a 4-fin diode), and the two tails agree within 1%. Two more changes were needed. The error amplifier's NMOS output stage needed `oout` 80 mV above `omirror` at ss_hot, an offset that left the replica 6 to 9 mV below `vref` at the slow corners, so the stage is now an 8-fin PMOS from vdd at the mirror diode's density with an 8-fin sink on `ntail`. At ss_hot_rclow, where the load resistors and the tails are lowest, the resistors alone dropped less than vdd − vref, so the PMOS loads were cut off and no bias could pull the common mode down to `vref`. `rload` rose from 450 to 525 Ω (at 575 Ω the top code's boost at ss_hot_rclow fell to 14.88 dB), and the divider's bottom resistors from 226 to 236 kΩ to bring `vref` back to 0.459 to 0.477 V. Every cell now lies within 1.8 mV of `vref` at the five corners at codes 12 and 0 (`tests/test_bias.py`). At ss_hot_rclow the top code's boost fell from 17.08 to 15.26 dB with four samplers evaluating, mostly because the cells now sit at `vref` and not 18 mV above it, while the compression fell from 3.19 to 2.72 dB (ctle bench runs at ss_hot_rclow on commits 9a245b9 and d049737). With the supply steal the replica's PMOS carries 3 of its 66 µA there.

**Long lane at ss_hot.** `make lane-long` runs the ss_hot lane over three PRBS7 periods (`doc/long-lane.md`). On the circuits of commit 9a245b9 it compared 381 bits with no errors, an eye width of 0.499 UI over all of them and 0.520, 0.522 and 0.522 UI over each period, and a ring rate of −92 ppm over all bits and −109, −249 and −182 ppm over each period (run of commit 6c9c23e, schematic). The earlier reading of 0.41 UI over 381 bits against 0.47 UI over the first 127 did not come back on that commit.

**DCO runs accepted unsettled.** `run_code` returned its third attempt whatever its residual, and the supply runs took a fourth run with no check. A run still outside its residual after its attempts now goes on at most four times more and then fails the bench. Each further run settles for 16 cycles and measures over windows of 16 cycles, because at ff_cold band 11 fine 254 the one-cycle windows of a settled ring wobbled by up to 25 ppm on the fiftieth-period step (0.2 ppm on a 1.2 ps step, the same deck), and two moves of one sign in that wobble read as a ring still settling, so five runs failed the bench there (run of the netlists of commit d120feb before the longer windows). On windows of eight cycles the same code settled in its fourth run with 4.7 ppm to come, too close to the 5 ppm allowed, so the windows are 16 cycles. The model table keeps its looser tolerances, and an anchor or point outside them fails the table.

**ctle sweep saw precharged samplers only.** The AC sweep held every sampler clock low. At ss_hot_rclow, with four adjacent sampler clocks high, code 12 gave 16.67 dB against 17.08 dB and code 0 −0.99 dB against −0.57 dB. The sweep now runs every code twice in one deck, with the samplers precharged and with phases 0 to 3 evaluating, and reports the lower boost at every code from 1 to 12 and the higher one at code 0. An evaluating sampler's operating point leaves its latch at the balance point, and its input capacitance there lay within 0.5% of a resolved latch's at 8 GHz, so the AC loading stands. The second loading costs 12 to 15 CPU s a corner, almost all of it in operating points.

**Supply runs outside CI.** No row binds `supply_ppm_per_mv`, and its two supply runs cost about 85 CPU s a corner, so the CI bench no longer takes them. `RX16_DCO_SCOPE=supply` finds its own operating code, the band that the logic trains in and the target code interpolated between that band's rails, and runs it 5 mV either side of the corner's supply. `make dco-supply` ran the scope at the five corners at commit d47b253 (schematic):

| Corner | Operating code | Supply (ppm/mV) | CPU s |
|---|---|---|---|
| tt | band 23 fine 125 | +5.3 | 153 |
| ss_hot | band 31 fine 92 | +79.6 | 176 |
| ss_hot_rclow | band 12 fine 92 | −83.5 | 277 |
| ss_cold | band 30 fine 155 | +84.3 | 223 |
| ff_cold | band 10 fine 110 | +12.6 | 242 |

The whole bench of commit 3df44a7 read +6.4, +82.0, −82.6, +89.6 and +9.5 ppm/mV at the code of its operating band nearest 4 GHz. The scope's code lies one band lower at tt, ss_cold and ff_cold, where the logic steps band, and the figures moved by 0.9 to 5.3 ppm/mV.

**Stage gain and clock run outside CI.** No row binds `stage_gain` or the figures of the loaded clock run, so the whole bench no longer takes them. `RX16_DCO_SCOPE=clock` runs the table, the stage gain deck at the code of the operating band nearest 4 GHz and at both ends of the range, and the loaded clock run at that code beside an unloaded run on its step. `make dco-clock` ran it at the five corners on commit 7ffdccf, whose circuits and benches are those of commit 6bb3a29 (schematic):

| Corner | Stage gain | Loaded ring (ppm) | Phase error (ps) | Duty cycle (%) | Clock generator (mA) | Ring to clk0 (ps) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 3.307 | 0.01 | 0.59 | 50.1 to 50.5 | 13.17 | 35.7 | 231 |
| ss_hot | 3.014 | 0.01 | 0.71 | 50.2 to 50.5 | 11.57 | 42.5 | 251 |
| ss_hot_rclow | 1.783 | 0.43 | 0.71 | 48.3 to 48.7 | 13.42 | 68.5 | 266 |
| ss_cold | 4.008 | 0.06 | 0.62 | 50.3 to 50.6 | 11.38 | 37.6 | 376 |
| ff_cold | 3.173 | 0.01 | 0.59 | 50.0 to 50.4 | 15.65 | 34.2 | 310 |

The stage gains are those of the CI run of commit 386638b within 0.001, because at 1 MHz the fine plates' pull-ups carry no current.

The band figures stay in the whole bench. They come from the table sweep, in which only band 0 fine 255, band 1 fine 0 and band 30 fine 255 serve no row, three short runs that also carry the starts down the bands. The mid-run steps cost more than the clock runs saved: the whole bench took 460 CPU s at tt and 328 at ss_hot, against 249 and 230 for the bench of commit d2825e3 with its clock run and stage gain on the same machine, and 328 to 676 CPU s over the five corners, about 41 CPU minutes against 23 in the CI run of commit 386638b. The mid-run runs take 119 to 418 CPU s a corner of it, 10 runs of 8.1 ns where the operating band is not 31 and 5 where it is.

**Mid-run steps at the operating band.** The mid-run runs now step the operating band alone, the five steps that the loop makes, over 1 ns held and 5 ns after the change, 6.1 ns a run. In the runs of commit 7fd634a they took 116 to 172 CPU s a corner (DCO bench on the matched drivers, above), and the whole bench 393 CPU s at tt and 381 at ss_hot. The machine carried other benches then: the table runs and the ends of the range took 256 CPU s at tt and 248 at ss_hot, against 172 and 209 for the same runs of commit 6bb3a29. Scaled by those ratios, the bench costs about 264 CPU s at tt and 321 at ss_hot on the machine of the earlier runs, against 460 and 328 before. At ss_hot band 31 is the operating band, so the bench stepped one band there already, and the shorter runs save little.

## Clock reference

Figures here are from the schematic, from `make dco-supply` and `signoff sim -j 1 --out DIR signoff/rx16.toml dco --corner C` on the commits named, from operating points of the bias block alone at the five corners beside the 7-fin diode that it replaces, or from step decks cut from the supply scope's runs where a note says so.

The clock path's tails mirror `nclk`, a 100-fin diode in the bias block at the density of the 7-fin diode that fed them from `iref` before, so every tail carries the current it carried then. `rx_afe` hands `nclk` to `clockgen`, and the eq side's `Nref_sink` takes its gate from it at the same density. A chain of degenerated mirrors copies the 20 µA input up to the diode:

| Stage | Devices | Current | σ of its current |
|---|---|---|---|
| input | two 168-fin LVT in series under a 42-fin SLVT cascode, 6.6 kΩ | 20 µA, 0.12 µA a fin | 1.0% |
| copy up | two 2488-fin LVT in series under a 622-fin SLVT cascode, 444 Ω | 293 µA | 0.3% |
| PMOS mirror | three 600-fin SLVT in series on each side, 170 Ω each, a 600-fin SLVT cascode on the copy | 1:1 | 1.1% |
| clock reference diode | 100 LVT fins, 2 pF to vss | 255 to 271 µA | 3 mV, 4.6% on each tail |
| resistor steal | 20.3 kΩ into a 56-fin diode over 2.5 kΩ, 1:1 copy over 2.5 kΩ | 15 to 27 µA | 0.3% of `nclk` |
| sensing pair | 8-fin SLVT pair on 0.45 vdd and `nclk`, 8-fin tail | 5 to 13 µA | |

The chain's error is about 1.5% per σ at 30 mV/√fins, against 17% for the 7-fin diode. `iref` sits 0.26 V below vdd at ss_cold and further at every other corner. Each cascode holds its copy's drain where its diode's drain sits, so the ratio holds as vdd moves. `Cpup` (6 pF from the PMOS gates to vdd) and `Csteal` (400 fF from vdd to the steal diode) set the response to a supply step. The block draws about 0.65 mA more than before from vdd.

The reference source must have an output resistance of 5 MΩ or more. Every bench models it with `reference_source` as 20 µA in parallel with 5 MΩ from vdd, so the current moves by 10 ppm/mV of supply. Until commit 7485642 the benches held the source's level at the corner's supply with a voltage-controlled current source, which moved the same 10 ppm/mV and left out the resistor's 50 nA; the Norton model has no controlled source in the lane deck. At 0.6 MΩ it would move by 83 ppm/mV, which raised the ring's figure at ss_hot by about 10 ppm/mV.

`make dco-supply` at commit 94dbd1f (schematic):

| Corner | Operating code | Supply (ppm/mV) | Step phase at 6.5 ns (ps) | CPU s |
|---|---|---|---|---|
| tt | band 23 fine 127 | −21.5 | +0.28 | 96 |
| ss_hot | band 31 fine 89 | +66.6 | −5.41 | 78 |
| ss_hot_rclow | band 12 fine 84 | −94.7 | +4.83 | 93 |
| ss_cold | band 30 fine 153 | +71.5 | −5.77 | 140 |
| ff_cold | band 10 fine 121 | −13.6 | −0.01 | 152 |

The operating codes lie within 8 fine codes of those of commit d47b253, except at ff_cold, where the tails carry 1.8% less and the code moved from fine 110 to 121 in the same band.

The DCO bench moved little (schematic, `signoff sim` at tt on commit acfcd0d and at ss_hot_rclow on commit 94dbd1f, the same circuits, against the CI run of commit 386638b):

| Corner | Band at 4 GHz | f_min (GHz) | f_max (GHz) | Fine step (ppm) | CPU s |
|---|---|---|---|---|---|
| tt | 24, was 24 | 2.1148, was 2.1161 | 5.7693, was 5.7725 | 427.9, was 416.8 | 196 |
| ss_hot_rclow | 12, was 12 | 3.0206, was 3.0154 | 7.5331, was 7.5200 | 375.2, was 374.8 | 178 |

`pref` now follows the clock reference diode, so the eq tails move with it by −1.7 to +1.5%. The ctle bench at ss_hot_rclow on commit 282ba1c read 15.24 dB at code 12 and −1.33 dB at code 0, against 15.26 and −1.33 dB in the CI run of commit 386638b (schematic).

The bias copies bench read a worst error of 4.8, 14.7, 14.5, 13.3 and 3.9% at tt, ss_hot, ss_hot_rclow, ss_cold and ff_cold on commit 94dbd1f, from `nbias` at the first four corners and from the clock reference diode against its stated 264 µA at ff_cold. Every copy of the reference chain lies within 3.2% of its stated current.

**Copies that followed vdd.** The first chain had no cascodes (commit 5143e26, two-fin stacks under 0.1 V of degeneration). Its copy up and its PMOS copy each added about 100 ppm/mV to the diode's current, because their drains follow vdd, and the ring moved by +108.8 ppm/mV at ss_hot and +99.7 at ss_cold, against +79.6 and +84.3 before (supply scope on commits 5143e26 and edeeed9). Each copy now has a cascode. On the input side the SLVT cascode's gate sits on `iref`, so the copy up's drain and the input's drain both sit about 0.1 V above their stacks. The PMOS cascode's gate comes from a 5-fin RVT diode on a copy of the input, which leaves the PMOS copy 0.15 to 0.2 V. The chain's own move fell to 20 to 60 ppm/mV.

**The PMOS gates lagged a step.** In a deck cut from the tt supply step of commit 5143e26, with the ring's supply held and only the bias block's supply stepped, the ring's phase moved by −0.88 ps within 1 ns. The gates of the 3600 PMOS fins lagged vdd by about 0.1 ns, so the copy's current rose by several percent until they caught up. With 6 pF from the gates to vdd the same deck read −0.18 ps at its worst and −0.05 ps at 6.5 ns.

**The ring itself runs ahead after a step.** With `nclk` held by an ideal source (deck cut from the ss_hot step of commit 5143e26), a 10 mV step moved the ring's phase by −7.55 ps at 6.5 ns, beyond the 6.5 ps allowed. So the bias must slow the ring. A resistor steal cannot do it alone, because its slope grows by half from ss_hot to ss_hot_rclow as R falls, and ss_hot_rclow already sat at −84.4 ppm/mV (commit 0f2283d). The sensing pair adds about the same slope at both corners and most at ss_cold. Capacitance on `nclk` cannot help, because the phase that the tails' gate-drain charge leaves on the ring does not depend on it: a larger capacitor lowers the bump on the line and lengthens it by the same factor. `Csteal` takes that charge back through the steal. At ss_cold it moved the step's phase from −6.54 to −5.77 ps (commits bdcccca and 94dbd1f).

**Tails and the steal's share.** The old steal's current differs from corner to corner with R and vdd, so the tails keep their current only while the resistor steal keeps its share, 14.3 times the old. The sensing pair's own current, 5 to 13 µA, is largest at ff_cold, so the tails differ from the 7-fin diode's by −0.4, +0.9, +1.6, +0.8 and −1.8% at tt, ss_hot, ss_hot_rclow, ss_cold and ff_cold (operating points of the bias block alone).

**Operating points after a band change.** At tt the DCO bench's first run at band 30, started from band 31 with every net of the bias block guessed, found no operating point: gmin and source stepping both failed. The same deck converged without the guesses of the stacked nodes, or of the steal's nodes, so the guesses of the new chain leave little margin there. A deck whose operating point fails with the bias block's guesses now runs once more without them (`run_deck`), which the tt run of commit acfcd0d needed once. Only ngspice's own report that the operating point could not be simulated starts that second run, so a deck that fails in any other way is not run twice. The guesses stay, because a run at the same code then needs no stepping (0.9 against 3.2 CPU s for the operating point).

**nbias copy outside 5%.** The bias copies bench finds `nbias` 13 to 15% below `pref` at ss_hot, ss_hot_rclow and ss_cold and 5% below at tt. The 4-fin PMOS copy that feeds it runs with about 0.2 V across it, against 0.3 V or more across its diode. This is not mended here, because a mended copy would raise every eq tail by up to 15% at the slow corners and move the eq.

**Lane clock runs refused after the clock reference (mended).** In the CI run of commit 59eb9bf the lane bench refused its clock run at tt, ss_hot and ss_cold, so those lanes printed `nan` rows: the last two windows of six DCO periods lay +115, +119 and +161 ppm apart, against the 100 ppm that a clock run allows. The clock run starts the ring from its settled nodes and everything else from the operating point, and the new reference's decoupling (2 pF on `nclk`, 6 pF on the PMOS gates) settles over a few nanoseconds once the ring swings. The tt clock deck of that run, run on to 10 ns, read 115.2 ppm between the last windows at 4 ns, 31.2 at 5 ns, 7.6 at 6 ns and 2.8 at 10 ns (schematic), so a clock run now lasts 6 ns.

**Model eye at ss_cold (mended).** In the CI run of commit c343f12 `model_agreement` read 40.6% at ss_cold, against 2.5% in the run of commit 386638b: the lane's eye rose from 381.3 to 413.3 mV, and the model's eye at the lane's instants fell from 371.6 to 245.6 mV, because the eq pulse deck's eye at code 12 fell from 449.9 to 282.1 mV and the model trained at boost 8. The eq pulse deck had no `rshunt` and kept ngspice's transient fallback for its operating point. With the new clock reference in the deck, dynamic gmin, true gmin and source stepping all failed at ss_cold, and the fallback's pseudo-transient ended with the pads at 0.195 V against their operating point of 0.350 V. The transient started from there, so the eq input's common mode rose by 96 mV in the first 50 ps and 143 mV by 1 ns, and was still 132 mV high 10 ns later, on the 50 ns of the input coupling, and the first eq cell worked the whole pattern off its common mode. No other corner and no other deck of that CI run took the fallback. The eq pulse deck now shunts every node with 10 GΩ and switches the fallback off, as every other deck with an operating point does, and its operating point converges by dynamic gmin stepping at every corner and code in about 1.3 s (the fifteen pulse decks of that CI run, operating point alone). `ngspice.run` now refuses any run whose log shows the fallback, so a deck whose operating point fails stops openly, the sampler bench's decision decks among them, which keep the fallback on. With that change alone (the tree of commit 7485642 with the changes of commit 824c7d1 to `benches/blocks.py` and `benches/ngspice.py`), the lane bench at ss_cold (`signoff sim -j 1 --out DIR signoff/rx16.toml lane --corner ss_cold`, schematic) gave a pulse-deck eye of 446.1 mV at code 12, trained at boost 12, and read 0 errors, a lane eye of 448.1 mV, a model eye of 438.0 mV and `model_agreement` of 2.23%, in 915 CPU s against 1208 s, since the boost search ran two codes and not four.

**Reference chain matched for the clock bench's swing.** With a threshold offset on every device, the clock bench's seed 2 swung 94.7 mV at ss_hot_rclow, below the 100 mV of `clock_swing`, and the bias block's offsets alone took it from 135.0 to 101.4 mV, most of it through the input chain and the steal (Which bias devices take seed 2's swing, above). The chain now matches about twice as well:

- The input stacks have 168 fins, the copy-up stacks 2488 and the cascode bias sink 168, each at the current it carried before, so the input runs at 0.12 µA a fin. Its gate sits 44 mV lower at ss_cold, and that headroom goes into degeneration. `Rin` and `Rbias` are 6.6 kΩ and `Rup` 444 Ω, which leaves `iref` at 0.408 V at ss_cold, 0.257 V below vdd against 0.255 V before.
- The cascodes `Nin_cas` and `Nup_cas` keep 42 and 622 fins, because a larger `Nup_cas` carries more of each supply step from `pup` onto `iref` (attempts below).
- The steal mirror has 56 fins a side, each over 2.5 kΩ to vss. `Rsteal` is 20.3 kΩ, so the steal carries 15 to 27 µA and `nclk` carries within 0.2% of its current before at every corner (bias copies runs below).
- `Csteal` is 400 fF, because the degenerated steal passes less of a supply step.

An offset of one σ on one group moves `nclk` at tt as follows (operating points of the bias block alone with the bias copies bench's loads, commit 95dbed2 before and 27c1098 after, schematic):

| Offset of one σ on | Before | After |
|---|---|---|
| both input stack devices (σ of the stack 3.3 mV before, 1.6 mV after) | −2.36% | −0.87% |
| `Nin_cas` (42 fins, 4.6 mV) | −0.26% | −0.54% |
| `Nsteal_diode` (8.0 mV before, 4.0 mV after) | +1.22% | +0.16% over 5 kΩ, +0.30% over 2.5 kΩ |

`Nin_cas` counts for more than before, because the 168-fin stacks sit only 0.05 V above `Rin` at ss_cold under the 42-fin cascode.

**Attempts.** Each attempt ran seed 2 with the bias block's offsets alone (`RX16_CLOCK_OFFSETS=xbias`) through the clock bench's `run_seed` at band 11 fine 126, on the netlists of the clock bench's run of commit 95dbed2 with the bias block replaced, and some ran the DCO supply scope at ss_hot (`RX16_DCO_SCOPE=supply signoff sim -j 1 --out DIR signoff/rx16.toml dco --corner ss_hot`) on a copy of the tree with the same bias block. Every figure is from the schematic.

| Bias block | Seed 2, bias offsets alone (mV) | Step phase at ss_hot (ps) |
|---|---|---|
| commit 95dbed2 | 101.4 of 135.0, 0.751 | −4.23 |
| every input chain device and every copy-up device four times the fins, `Rin` 6.8 kΩ, a 56-fin steal without degeneration on 24.5 kΩ | 111.6 of 134.1, 0.832 | |
| the same with the steal over 5 kΩ on 18.5 kΩ (commit cfdf35d) | 117.6 of 134.5, 0.874 | −6.49 |
| commit 95dbed2 with the input chain of commit cfdf35d | | −6.05 |
| commit 95dbed2 with the steal of commit cfdf35d | | −4.64 |
| commit cfdf35d with `Csteal` at 400 fF, then 600 fF | | −5.99, −5.66 |
| commit cfdf35d with the cascodes at 42 and 622 fins and `Rin` 6.6 kΩ | 119.1 of 135.8, 0.877 | −5.07 |
| the same with `Csteal` at 400 fF and `Rsteal` at 17.8 kΩ (commit 27c1098) | | −4.52 |
| the steal over 2.5 kΩ on 20.3 kΩ (commit 51c6031) | 117.0 of 134.9, 0.867 | |

Commit cfdf35d kept every supply figure within its limit, but its step phase at ss_hot and at ss_cold read −6.49 ps against the 6.5 ps allowed, because the 2488-fin `Nup_cas` carried the step on `pup` onto `iref`. Its clock bench gave 111.3 mV at seed 2, and `make clock-mismatch CLOCK_MISMATCH_CORNERS=ss_hot_rclow` was stopped after seeds 0 to 39, whose least swing was 100.6 mV at seed 36. Commit 27c1098 held every figure below, but the lane bench at tt stopped in its first DCO run, band 31 fine 255 from the cold start, because dynamic gmin, true gmin and source stepping all failed (`signoff sim -j 1 --out DIR signoff/rx16.toml lane --corner tt`, 187 CPU s). The same deck found its operating point with the steal of commit 95dbed2, with the steal over 2.5 kΩ or over 1 Ω, and with 14-fin steal devices over 5 kΩ, so the failure is a narrow one of that deck. Commit 51c6031 takes the steal over 2.5 kΩ.

**Runs.** The figures below are from the schematic. Commits 27c1098 and 51c6031 differ only in the steal's degeneration and `Rsteal`. The `make` targets' summaries name the commit 27c1098-dirty, because this note was being written in the tree while they ran.

| Bench | Corner | Commit and command | Figures | CPU (s) |
|---|---|---|---|---|
| clock, seeds 0 to 3 | ss_hot_rclow | 95dbed2, `signoff sim -j 1 --out DIR signoff/rx16.toml clock --corner ss_hot_rclow` | least swing 94.7 mV at seed 2, 0.701 of 135.0 mV, duty cycle 47.33 to 52.93%, phase error 6.71 ps, 9238 ppm | 333 |
| clock, seeds 0 to 3 | ss_hot_rclow | 27c1098, the same | least swing 112.3 mV at seed 2, 0.830 of 135.3 mV, duty cycle 47.27 to 52.92%, phase error 5.78 ps, 5445 ppm | 324 |
| clock, 50 seeds | ss_hot_rclow | 27c1098, `make clock-mismatch CLOCK_MISMATCH_CORNERS=ss_hot_rclow` | 49 of 50 seeds ran: least swing 98.3 mV at seed 36, 0.727 of nominal, the only seed under 100 mV, duty cycle 47.27 to 52.92%, phase error 5.85 ps, 15683 ppm. Seed 25 stopped because its operating point failed (dynamic gmin, true gmin and source stepping) | 1919 |
| bias_copies | tt, ss_hot, ss_hot_rclow, ss_cold, ff_cold | 95dbed2, `signoff sim -j 1 --out DIR signoff/rx16.toml bias_copies --corner C` | worst error 4.87, 14.80, 14.60, 13.34 and 3.51%, `nclk` 264.83, 272.39, 267.49, 273.21 and 254.73 µA | 2 to 5 |
| bias_copies | the same | 27c1098, the same | worst error 4.90, 14.82, 14.62, 13.34 and 4.16%, `nclk` 265.27, 272.59, 267.65, 273.27 and 255.33 µA | 2 to 4 |
| bias_copies | the same | 51c6031, the same | worst error 4.89, 14.79, 14.59, 13.33 and 4.16%, `nclk` 265.06, 272.38, 267.36, 273.12 and 255.10 µA | 2 to 4 |
| dco, supply scope | ss_hot | 95dbed2, `RX16_DCO_SCOPE=supply signoff sim -j 1 --out DIR signoff/rx16.toml dco --corner ss_hot` | +63.8 ppm/mV, step phase −4.23 ps at band 30 fine 150 | 166 |
| dco, supply scope | tt, ss_hot, ss_hot_rclow, ss_cold, ff_cold | 27c1098, `make dco-supply` | −15.5, +68.3, −92.7, +78.3 and −8.8 ppm/mV, step phase +0.41, −4.52, +4.88, −4.85 and −0.20 ps | 136, 173, 186, 263, 348 |
| dco, supply scope | ss_hot_rclow | 51c6031, `RX16_DCO_SCOPE=supply signoff sim -j 1 --out DIR signoff/rx16.toml dco --corner ss_hot_rclow` | −92.3 ppm/mV, step phase +5.09 ps at band 11 fine 126 | 190 |
| dco, supply scope | ss_hot | 51c6031, the same at ss_hot | +67.9 ppm/mV, step phase −4.03 ps at band 30 fine 150 | 166 |
| dco | ss_hot | 27c1098, `signoff sim -j 1 --out DIR signoff/rx16.toml dco --corner ss_hot` | reach 1.5450 to 4.3638 GHz, fine step 457.3 ppm | 216 |
| dco | ss_cold | 27c1098, the same at ss_cold | reach 1.5477 to 4.4559 GHz, fine step 471.9 ppm | 394 |
| lane | tt | 27c1098, `signoff sim -j 1 --out DIR signoff/rx16.toml lane --corner tt` | stopped in its first DCO run (above) | 187 |
| lane | tt | 51c6031, the same | 0 errors of 127 bits, eye 382.5 mV and 0.661 UI, clock run drift +0.17 ppm, model eye error 3.1%, 0.755 pJ/bit, worst lock 37.09 µs, boost 8 | 885 |

In the bias copies bench the worst error at ff_cold moved from the clock reference diode (3.51%) to the cascode bias sink (4.16%), whose 168-fin stack has no cascode and so runs at a higher drain voltage than the input's. It sets only the gate of `Np_cas`. `nbias` still sets the misses at ss_hot, ss_hot_rclow and ss_cold (nbias copy outside 5%, above).

Commit 27c1098 held every figure that the bias block held at the five corners: `supply_ppm_per_mv` within 100 (ss_hot_rclow at −92.7 ppm/mV, 7.3 inside the limit), the step phase within 6.5 ps either way, `nclk` within 0.25% of its current before, `iref`'s headroom at ss_cold, the bias copies row where it held, and the DCO bench's fine step and reach at ss_hot and ss_cold. At ss_hot its step phase lies 0.3 ps further from zero than before and `supply_ppm_per_mv` is 4.5 ppm/mV higher. Commit 51c6031 changes only the steal's degeneration, and its runs so far hold the same figures: `nclk` within 0.15% of its current before, the bias copies row, and the supply scope at ss_hot_rclow and ss_hot, where the ppm/mV figure and the step phase lie nearest their limits. Its lane bench at tt ran to its end with every row met. The supply scope at tt, ss_cold and ff_cold and the DCO bench were not run on it.

**Swing row still open.** Over 50 seeds `clock_swing` still misses, by one seed against three before: seed 36 swings 98.3 mV on commit 27c1098, where it swung 106.8 mV or more on commit 07104a5, and 100.6 mV on commit cfdf35d. Seed 36 was not taken apart, and seed 25's failed operating point was not run again alone, so you cannot yet tell whether the bias block's new nets take part in it. The seeds' spread has narrowed, so a chain that matches about three times as well as the old one, or a ring that swings more at ss_hot_rclow, would be the next step. The 50 seeds were not run on commit 51c6031.

## Crossed corners

The five locked corners move process, supply, temperature and the passives together. `make crossed` runs the shortest bench of each block (`ctle`, `sampler`, `dco` and `demux2`) once at each of five crossings that the specification's ranges allow, with `signoff sim -j 1 signoff/rx16.toml BENCH --corner CORNER --at NAME=VALUE`, two benches at a time. It runs outside CI.

| Crossing | Corner | Settings moved |
|---|---|---|
| `ss_cold_vdd_high` | ss_cold | vdd 0.735 V |
| `ff_hot_vdd_low` | ff_cold | 85 °C, vdd 0.665 V |
| `ff_rc_high` | ff_cold | rspread 1.2, cspread 1.2 |
| `ss_hot_r_low_c_high` | ss_hot | rspread 0.8, cspread 1.2 |
| `ss_hot_r_high_c_low` | ss_hot | rspread 1.2, cspread 0.8 |

Each run goes into `build/signoff/crossed/CROSSING/BENCH`, with its console, exit status and CPU time beside it in `BENCH.log`, `BENCH.status` and `BENCH.cpu`. `tools/crossed.py` then writes `build/signoff/crossed/summary.txt`: the commit and, for every crossing and bench, the exit status, the bench's failure line if it printed one, and every figure that a row of the limits file binds, with the row's limit and whether it holds. Every row is judged at every crossing, as `signoff sim --corner` judges a row at the corner that it is given. A run fails when it exited non-zero, printed a failure, printed no figure for one of its rows or a figure that is not a finite number, or when the header that its decks include does not hold the crossing's process card, supply, temperature and spreads. No row binds a demux2 figure, so the summary lists the demux2 figures and judges that bench by its run alone. The target fails after the summary is written when any run fails, and `make crossed-summary` writes the summary again from the last run.

The run of commit e4b1fda, whose design is that of commit d2825e3, gave these figures (`make crossed`, schematic, 46 minutes of wall time). The CPU time is the bench's own `cpu_s`, which a bench that stops does not print.

| Crossing | DCO fine step | DCO reach | Sampler offset | Boost, code 12 and code 0 | demux2 window | CPU s: dco, sampler, demux2, ctle |
|---|---|---|---|---|---|---|
| `ss_cold_vdd_high` | 474.4 ppm | 1.53 to 4.39 GHz | 4.75 mV | 24.34 and −1.71 dB | 90.0 ps | 339, 244, 711, 52 |
| `ff_hot_vdd_low` | 389.7 ppm | 3.10 to 7.83 GHz | 5.25 mV | 19.50 and −1.35 dB | 97.5 ps | 243, 203, 677, 29 |
| `ff_rc_high` | no figure | no figure | 4.25 mV | 29.65 and −1.89 dB | no figure | none, 150, none, 50 |
| `ss_hot_r_low_c_high` | 421.1 ppm | 2.09 to 5.74 GHz | 5.25 mV | 15.47 and −1.63 dB | 82.5 ps | 292, 182, 622, 24 |
| `ss_hot_r_high_c_low` | 379.7 ppm | 2.21 to 5.66 GHz | 5.25 mV | 19.23 and −1.24 dB | 82.5 ps | 226, 184, 638, 33 |

Every row holds at every crossing where its bench ran to the end. Two margins are thin. At ss_cold on 0.735 V the plain step from fine 254 to 255 at band 31 reads 474.4 ppm, against 439.2 ppm at ss_cold on 0.665 V in the CI run of commit 386638b. At ss_hot with R at 0.8 and C at 1.2 code 12 boosts 15.47 dB, against 15.26 dB at ss_hot_rclow in the same CI run.

**demux2 ring run without an operating point (mended).** At `ff_rc_high` the demux2 bench stopped in its second ring run, band 31 fine 82, because dynamic gmin, true gmin and source stepping all failed ("The operating point could not be simulated successfully"), so it printed no figure. That run started warm, with the ring held at the last state of band 23 fine 0 (2.908 GHz). Run again alone, the same deck converged by dynamic gmin stepping with the ring held at the bench's cold start or with no ring hold, and the warm deck converged on a header with R and C at 0.8, as at ff_cold. Why stepping fails from that state was not found. A warm ring run whose operating point fails now runs again from the cold start, which the first ring run of every corner uses, and the bench logs the restart. With the change (commit 9b900e9, `signoff sim -j 1 --out build/signoff/crossed_mend/NAME signoff/rx16.toml demux2 --corner CORNER`, with `--at rspread=1.2 --at cspread=1.2` for the crossing, schematic), the bench at `ff_rc_high` restarted that run cold, read 4.1843 GHz there, ran its windows at band 30 fine 82 (4.0026 GHz) and passed from −45.00 to +52.50 ps, a window of 97.5 ps, in 794 CPU s. No ring run restarted at the five locked corners, so they ran the same decks as before the change.

| Corner | Passing offsets | Window | CPU s |
|---|---|---|---|
| `ff_rc_high` | −45.00 to +52.50 ps | 97.5 ps | 794 |
| tt | −45.00 to +45.00 ps | 90.0 ps | 756 |
| ss_hot | −37.50 to +45.00 ps | 82.5 ps | 739 |
| ss_hot_rclow | −37.50 to +45.00 ps | 82.5 ps | 722 |
| ss_cold | −37.50 to +45.00 ps | 82.5 ps | 729 |
| ff_cold | −45.00 to +52.50 ps | 97.5 ps | 789 |

**No DCO figures at ff_cold with R and C at 1.2 (mended).** On the design of commit d2825e3 the DCO bench stopped in its nineteenth run, band 0 fine 255, with "Timestep too small" at 0.174 ns (a step of 1.3e-23 s) on the bias block's reference node `iref`. Run again alone, the deck stopped at the same instant with KLU and with the sparse solver, and it ran to its stop time with a largest step of 10.70 ps in place of 10.75 ps, so the failure depends on where the time points fall. On the new bias block the same crossing stopped at band 1 fine 0, on the cascode node `pcopy`. A DCO deck that ngspice aborts on its time step now runs once more with half its largest step, and the bench then ran to its end there (commit 368c486 and before it 4fdf5b1).

**Mid-run step without an operating point at ss_cold on 0.735 V (mended).** In the run of commit 4fdf5b1 the DCO bench stopped at `ss_cold_vdd_high` in its mid-run step from fine 64 to 63 at band 31, because gmin and source stepping failed from the bias block's guesses. The mid-run steps wrote and ran their decks themselves, so they missed the fallback of the table runs. They now go through the same deck runner, which runs a deck once more without the bias block's guesses and once more on half its largest step. Run again on commit 368c486 (`signoff sim -j 1 --out DIR signoff/rx16.toml dco --corner ss_cold --at vdd=0.735`, 604 CPU s, schematic), the bench fell back twice, at fine 63 and fine 64 of band 31, and ran to its end with a largest fine step of 476.1 ppm and a reach of 1.547 to 4.473 GHz.

**Fine step over 500 ppm at ff_cold with R and C at 1.2 (listed).** With the off fine plates pulled up through switches and matched fine drivers, the plain step from fine 254 to 255 at band 31 reads 501.1 ppm at `ff_rc_high` (commit 4fdf5b1), against 491.3 ppm on the stage with switched pull-ups and the old control inverters, and the bench on the stage of commit d2825e3 stopped before it (above). The ring runs 1.2 to 2.0% faster at a code than with the hold resistors, and the top of band 31 carries the least capacitance. The miss stands in `signoff/pending` (`crossed_fine_step`) with the fine-step plan, whose fix is a ninth fine bit or a proportional path of less than a code.

The run of commit 4fdf5b1, the design of the clock path's changes (the clock reference, the switched fine-plate pull-ups and the matched fine drivers), gave these figures (`make crossed CROSSED_JOBS=4`, schematic). Every DCO run exited 1 because its mid-run steps miss the row `dco_fine_step_early_sign` of the project's own, which stands in `signoff/pending` at the locked corners too.

| Crossing | DCO fine step | DCO reach | Sampler offset | Boost, code 12 and code 0 | demux2 window | CPU s: dco, sampler, demux2, ctle |
|---|---|---|---|---|---|---|
| `ss_cold_vdd_high` | stopped (above), 476.1 ppm on commit 368c486 | 1.55 to 4.47 GHz on commit 368c486 | 4.75 mV | 24.33 and −1.72 dB | 90.0 ps | 540, 145, 1068, 58 |
| `ff_hot_vdd_low` | 395.7 ppm | 3.14 to 7.97 GHz | 5.25 mV | 19.50 and −1.35 dB | 97.5 ps | 433, 132, 1025, 20 |
| `ff_rc_high` | 501.1 ppm, missed | 1.59 to 4.61 GHz | 4.25 mV | 29.60 and −1.95 dB | 97.5 ps | 718, 115, 1132, 56 |
| `ss_hot_r_low_c_high` | 423.1 ppm | 2.12 to 5.86 GHz | 5.25 mV | 15.45 and −1.63 dB | 82.5 ps | 502, 151, 1001, 28 |
| `ss_hot_r_high_c_low` | 405.3 ppm | 2.24 to 5.75 GHz | 5.25 mV | 19.25 and −1.22 dB | 82.5 ps | 418, 144, 1005, 48 |

## Sign-off cost

**Runs shared between benches.** The model and lane benches took each other's DCO, eq, sampler and eqos decks from a store of finished decks in the sign-off's output folder. Its key was the deck's text with its included files, which left out the co-simulation library and the OSDI model, so a changed build could take an old result, and the sign-off's rules allow no result to pass between benches at all. The store is removed and every bench runs every deck that its figures come from. Without the store, single runs of commit a25fc1d on this machine cost 797 CPU s for the model bench at tt and 1235 and 1259 CPU s for the lane bench at tt and ss_hot, and the whole CI run would have cost about 380 CPU minutes.

**Lane step.** The lane deck, its clock runs and the model's DCO points ran at a 2 ps largest step, and the lane deck alone cost about 500 CPU s a corner. The same ss_hot lane bench was run at 2, 3 and 4 ps (schematic, `signoff sim` at commit a25fc1d with `lane.TMAX` changed, every other line the same):

| Largest step | Errors in 127 bits | Eye height | Eye width | Ring over the compare | Model eye error | Bench CPU |
|---|---|---|---|---|---|---|
| 2 ps | 0 | 206.5 mV | 0.477 UI | +717 ppm | 1.4% | 1259 s |
| 3 ps | 0 | 207.9 mV | 0.490 UI | +500 ppm | 1.1% | 909 s |
| 4 ps | 0 | 197.9 mV | 0.508 UI | +494 ppm | 1.5% | 918 s |

The lane now runs at 3 ps, where no figure moved by more than its spread between corners. At 4 ps the eye fell by 4% and the first clock run missed its code window, so 4 ps saves nothing. The lane deck also failed to use KLU, which every other deck uses. With KLU the ss_hot lane deck at 3 ps gives the same waveforms within 0.2 µV and the same clock edges for 342 CPU s against 375 CPU s.

**Clock run refused at ff_cold.** At 3 ps the ff_cold lane stopped with "the ring still moves in the clock run", its last window 157 ppm from the one before. The DCO periods of that run repeat 250.065, 249.960 and 249.982 ps, because 3 ps steps beat with a 250 ps period every three periods, and a window of two periods cannot average that out. Windows of four periods read −9 ppm on that run, but in the first whole CI run the ss_hot_rclow clock run read 141 ppm, because its earlier window reached into the first half nanosecond, where the ring still settled, and in the next run, with the clock run lengthened to 3 ns, the ff_cold clock run read 112 ppm, because four periods do not hold whole cycles of the beat. A window now holds six periods, which cancel both the beat and the divider's alternation of about 0.4 ps between periods, and the clock run lasts 4 ns, so both windows miss its first nanosecond. In the CI run of commit 6625d89 the five clock runs then read −1.7 to +14.5 ppm, and every lane compared 127 bits with no errors.

**ctle full-swing transient outside CI.** No row binds the ctle bench's compression and least Vds − Vdsat, so the CI bench now runs only the boost sweep with both sampler loadings and the offset DAC, and prints every other figure as before. `make ctle-swing` runs the bench with `RX16_CTLE_SCOPE=swing` at ss_hot, ss_hot_rclow and ss_cold, two at a time, each into its own folder under `build/signoff/ctle_swing`, and writes `summary.txt` with the commit that it ran on. `make ctle-swing-summary` writes it again from the last run. The scope takes the first cell's gain from a small-signal sweep of code 12 with precharged samplers and then runs the full-swing transient, which now solves with KLU at a 3 ps largest step. At ss_hot_rclow with KLU the transient gave 2.723 dB and −27.73 mV at 1 ps, 2.718 dB and −27.73 mV at 2 ps and 2.709 dB and −27.72 mV at 3 ps, for 133, 98 and 67 CPU s of the scope (its code on the netlists of commit a1b2140, with only the step and the solver changed). The bench at 1 ps without KLU gave 2.723 dB and −27.73 mV there, and the CI bench at ss_hot_rclow fell from 253 to 49 CPU s with the same boost, common-mode and DAC figures (`signoff sim -j 1 --out build/signoff/ctle_before signoff/rx16.toml ctle --corner ss_hot_rclow` on commit a1b2140, and the same command on commit 048f53c). The target's run on commit a01bee2 (`make ctle-swing`, schematic) gave these figures, against the CI run of commit 3df44a7 at a 1 ps step without KLU:

| Corner | Compression (dB) | Least Vds − Vdsat (mV) | First cell input (mVppd) | Chain output (mVppd) | CPU s |
|---|---|---|---|---|---|
| ss_hot | 1.758 (1.762) | −115.0 (−114.9) | 515.1 (514.7) | 809.4 (809.3) | 74 |
| ss_hot_rclow | 2.709 (2.723) | −27.72 (−27.73) | 404.5 (404.2) | 665.0 (664.7) | 67 |
| ss_cold | 1.834 (1.839) | −145.4 (−145.3) | 515.1 (514.7) | 880.3 (880.2) | 78 |

The CI run's figures are in brackets. The whole target took about 224 CPU s and 2 minutes 28 s of wall time.

**DCO bench.** Most of the DCO bench's 559 CPU s at tt went to reruns. A crossing taken on a straight line between samples moved a one-cycle window by 10 to 40 ppm, which the 5 ppm residual test read as a ring still settling, and each supply run started its tail mirrors 400 ppm off and was refused up to three times. The crossings are now taken on a cubic through two samples either side, the table runs take a fiftieth of the period, each supply run leaves the tail mirrors to the operating point, and every run from a settled state guesses the bias block's nets with `.nodeset`, which saves the gmin stepping of its operating point. The bench then cost 192 CPU s at tt and 131 CPU s at ss_hot, and every fine step at tt moved by at most 5.6 ppm. At ss_hot `fine_step_ppm` rose from 419.5 to 427.7 ppm, because the old run accepted band 31 at fine 255 on its third attempt with 7.5 ppm still to come.

**Faults.** The inverted-trim fault ran the whole model bench at tt twice, clean and planted, one after the other (about 2 × 1260 CPU s), and the crossed-fine-bits fault reran the whole DCO bench at the five corners on two cores (383 to 604 CPU s a corner). Both ran after every other check, for 39 of the 90 minutes of the CI run. The inverted trim now runs the calibration bench at tt (the sampler runs and five cases of the link model, 80 CPU s clean and 72 planted in single runs on an idle machine), and the crossed bits the DCO bench's fine-step scope at tt (80 CPU s clean and 82 planted, where `fine_step_ppm` reads 404.4 and 48533 ppm). In the CI run of commit 6625d89 the three faults took 568 CPU s and 236 s of wall time together, and each was caught through the figure that it names.

**Sampler decision decks.** The sampler bench made 29 ngspice runs a corner: the timing deck (about 3 CPU s), nine step decks of two to four samplers for the decision instant (about 0.4 CPU s each) and 19 decision decks of 25 or 40 samplers, 640 sampler instances in all, which took nearly all of its time. In a 40-sampler deck at tt the operating point took 80 Newton iterations in dynamic gmin stepping and the transient 533 over 175 time points, of which 84 fell before 137 ps, where the drive falls and the clock rises, 59 between 137 and 250 ps, and 32 after the clock fell again near 262 ps. Loading the BSIM-CMG devices took 93% of the analysis time, and starting ngspice and reading a deck about 0.2 s. Python costs less than a CPU second a run.

Every decision deck is now read at 250 ps, and a deck with a decision still under half swing there runs again to 300 ps, which no deck needed at tt or ss_cold. This takes a 40-sampler deck from 613 to 517 iterations. The bench also trims before it searches the untrimmed offsets and never runs a decision twice, so the trim's first trial at code 0 is the first step of the untrimmed search, and the trial of each seed's final code is the first step of its residual search. The residual is searched over ±8 mV in five steps, which ends on the same 0.5 mV cells as ±16 mV in six. That leaves 17 decision decks with 528 instances. The link model's sampler runs search ±32 mV in seven steps and take a case outside it again over ±64 mV in eight.

Every figure that the sampler bench prints is the same as before at tt and ss_cold, and so are the link model's figures (schematic, `signoff sim -j 1 --out build/signoff/NAME signoff/rx16.toml sampler --corner CORNER` at commits a1b2140 and cfb1920, and one call of each function at each corner on the header and netlist of those runs). The machine was shared and CPU time moved with its load, so the second table also counts device loads, the sum over the runs of Newton iterations times sampler instances. The bench's decision decks now make about 30% fewer, 528 instances at about 517 iterations a deck against 640 at about 613. Run back to back at tt on the loaded machine, the bench took 285 CPU s at commit a1b2140 and 216 CPU s at commit 3ef2a0f, which differs from cfb1920 only in a comment.

| Corner | Runs before | Runs after | CPU s before | CPU s after |
|---|---|---|---|---|
| tt | 29 | 27 | 283 | 163 |
| ss_cold | 29 | 27 | 295 | 219 |

| Function | Corner | Runs before | Runs after | CPU s before | CPU s after | Device loads before | Device loads after |
|---|---|---|---|---|---|---|---|
| `model_figures` | tt | 15 | 14 | 66.5 | 41.3 | 117926 | 88856 |
| `model_figures` | ss_cold | 15 | 14 | 81.7 | 59.5 | 130346 | 99956 |
| `calibration_figures` | tt | 8 | 7 | 63.3 | 34.8 | 106700 | 79112 |
| `calibration_figures` | ss_cold | 8 | 7 | 77.3 | 40.9 | 119152 | 90266 |

Other levers were tried on decks of ten seeds and the nominal sampler, bisected to 8 µV at tt, and dropped. A 5 ps largest step moved thresholds by up to 0.55 mV and a precharge 50 ps shorter by up to 0.11 mV, so the 2 ps step and the whole precharge stay. A second transient in the same deck with its inputs changed by `alter` repeated the 72 iterations of the operating point, so a loop inside one deck saves only the reading of the deck. Guesses with `.nodeset` for every sampler net still needed gmin stepping and took 95 iterations, and `rshunt=1e10` took the same 72. With `gminfactor=100` and `noopiter` the operating point took 48 iterations and gave the same thresholds, but it was left out, because a stepping that fails falls back to the transient operating point, which drops the `.ic` holds of the histories. With the inverted-trim fault applied to a copy, the bench still reads an `offset_trimmed_mv` of 58.25 mV at tt, `calibration_figures` gives a trim step of −2.656 mV a code, and the calibration bench reports that 5 of 5 lock cases did not lock, the first ending on a trim at a rail.

**One lane bench.** The model and lane benches each ran the DCO table, the boost search, the sampler runs and the eqos deck at every corner, about 47 CPU minutes of a CI run, and the logic was built for cocotb 14 times. The lane bench now runs those block runs once a corner, trains the lane case, starts the 96 lock cases in a second process and runs the clock runs and the lane deck beside them. `make cocotb` builds `rx_digital` once before the sign-off, with a digest of the RTL it was built from, and a bench that finds no build of the present RTL builds its own. The DCO table runs in a thread beside the eq, sampler and eqos decks. At tt the merged bench on the old table and boost search (commit 9767470, `signoff sim -j 1 signoff/rx16.toml lane --corner tt`, schematic) gave the same lane as the CI run of commit 3df44a7 to the last digit (0 errors, 398.1 mV, 0.482 UI, 0.827 pJ/bit, worst lock 37.99 µs) in 1419 CPU s and 1171 s of wall time, against 1408 and 1001 CPU s for the two benches before.

**Rows that masked each other.** One failed lock case raised out of the bench, and the sign-off discards every figure of a command that exits non-zero, so it would have voided the errors, eye, energy and agreement rows of its corner. A refused clock run or the start-up DC check did the same to the lock rows. Each of these now prints its own figures as `nan`, and the bench exits 0 unless a simulation fails or cannot run. The calibration bench does the same, so the inverted trim DAC now fails `calibration_lock_time` on its figure. On a copy with the patch the bench read `lock_time_us = nan` for 5 of 5 cases in `TRIM_RAIL` and exited 0 (`signoff sim` at tt on commit 9767470, 81 CPU s), and the sign-off's fault check of the CI run of commit 67d2610 counts the fault as caught.

**The table where the logic trains.** In the CI run of commit 67d2610 the table re-centred tt from band 24 to 23, ss_cold from 31 to 30 and ff_cold from 11 to 10, as the logic does, and each lane's first clock run lay 0.03 to 0.48 codes from the target (−0.39 at tt, +0.10 at ss_hot, +0.48 at ss_hot_rclow, −0.03 at ss_cold, +0.03 at ff_cold), so every corner took one clock run. The tt lane now runs fine 127, the code the logic trained, where it ran fine 125 against a trained 108 before.

**Benches in the order of their length.** The CI run of commit af1656b took 32 minutes of wall time. The sign-off starts its benches in the order of the configuration, and with the lane first and the short benches after it, the DCO benches at ss_cold and ff_cold (550 and 576 CPU s) started only when the lanes were nearly done, 13.5 minutes into the spec phase, and ended it about 9.5 minutes later. The configuration now lists the benches longest first (lane, dco, clock, sampler, ctle, demux2, logic, calibration, bias_copies). With that and the ss_cold eq pulse deck's fix (Clock reference, "Model eye at ss_cold"), which took the ss_cold lane bench from four eq decks to two, the CI run of commit 2bf19c6 took 27 minutes (spec phase 1215 s against 1390 s, faults 308 s) and 147.2 CPU minutes, with the self-biased converter in the lane, and that of commit 20e8f31, with the resized reference chain, 25 minutes and 127.8 CPU minutes.
