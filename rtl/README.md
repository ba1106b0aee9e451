# RX16 lane logic

The lane logic closes the CDR loop on `clk2g` and presets the analog codes for fast resume. In the lane deck it runs inside ngspice through `d_cosim` as the library `build/cosim/rx16_cosim.so`, built from `rx16_cosim.v`. The tables below give every field of its input vector `din[95:0]` and output vector `dout[77:0]`. In a `d_cosim` instance you list `din[95]` first and `din[0]` last, and the same for `dout`. `cosim_ports.py` holds the same fields as `DIN_FIELDS` and `DOUT_FIELDS` for the deck generator.

## Ports

| din field | Bits | Meaning |
|---|---|---|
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
| band | 77:73 | DCO band |
| fine | 72:65 | DCO fine code |
| trim7 … trim0 | 64:60 … 29:25 | sampler trims, trim k at bits 25+5k+4 : 25+5k |
| lvl | 24:17 | eq levels {cell3, cell2, cell1, cell0}, two bits each |
| cal | 16 | term calibration short, always low in this version |
| early_count | 15:8 | early votes since reset release, saturating at 255 |
| late_count | 7:0 | late votes since reset release, saturating at 255 |

The vectors are carried on three Verilog ports each, `din_high`, `din_middle` and `din_low` for bits 95:64, 63:32 and 31:0, and `dout_high`, `dout_middle` and `dout_low` for bits 77:52, 51:26 and 25:0. This is needed because the vlnggen shim sets and reads bits with a 32-bit shift, so it cannot drive a port wider than 32 bits, and because Verilator lists ports grouped by storage width. Every port here is 17 to 32 bits wide, so all six fall in one group and keep their declared order. The flat node list of the instance is therefore exactly `din[95:0]` and `dout[77:0]`.

## Modules

| Module | Function |
|---|---|
| rx_digital | lane logic top: reset synchroniser, the blocks below and the vote tallies |
| rx_deser | 8 data bits a cycle into `word[31:0]`, earliest bit in `word[0]`, with `word_valid` and `word_clk` |
| cdr_pd | Alexander votes over the 8 bit pairs of a cycle, with the signed sum and the early and late counts |
| cdr_loop | second-order bang-bang loop filter, output `fine[7:0]` |
| rx_resume | samples the straps at reset release and drives band, fine, trims, boost and the gains |
| rx_boost | boost code to the four eq cells' levels |

Every module uses `clk2g` and an active-low asynchronous reset, and every flop is reset. `rx_digital` synchronises the release of `rst_n` with two flops, so the lane leaves reset on the second `clk2g` edge after `rst_n` rises.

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

With kp = 4 one vote moves `fine` by one code through the proportional path. With ki = 4 a full window of 32 votes moves the integrator by 1/32 code. Because |ki × W| stays below 4096, a window changes the integer part by at most one code, so the fraction is added in one stage and its carry steps the integer part in the next.

The multiply is split over two stages, each handling two gain bits, and the integrator over two more. Counting from the `clk2g` edge that captures the first cycle of a window, `fine` changes on edge 10, or edge 7 after the capture of the window's last cycle. A window that holds n voted cycles reaches `fine` 6 + n edges after its first voted cycle. The demux's own `clk2g` rank adds one more cycle between the samplers and `q`.

## Reset and resume

`rx_resume` samples `resume` and the presets on the first `clk2g` edge after the lane leaves reset. The presets must be static from before `rst_n` rises until then.

With `resume` high, `band`, `fine`, the trims and `lvl` equal the preset values from the moment `resume` and the presets are applied, through reset and after it. The integrator starts from `{fine_preset, fraction_preset}` and the loop starts tracking two edges after the straps are sampled, once its output register holds the preset code. `cal` stays low throughout.

With `resume` low the outputs hold their reset values. `band` stays at its slowest code 0, `fine` at 0, every trim at 0, boost at 0 (so `lvl` is 0), and `cal` stays low. The loop does not run. Training, offset calibration and frequency acquisition will drive these outputs when they are added.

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

In the lane deck, load the library with `delay=1p`, because `d_cosim` otherwise delays its outputs by 1 ns. Set `queue_size` to at least the 96 inputs, for example 512, and give every bridge 1 ps delays. For example:

```
.model lane_logic d_cosim simulation="build/cosim/rx16_cosim.so" delay=1p queue_size=512
.model to_logic adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=1p t_fall=1p
```

`rtl.mk` also has `rtl-lint` (Verilator `-Wall`), `rtl-synth` (Yosys with `read_slang`) and `rtl-test`.

## Verification

`tests/test_rtl.py` runs in about 25 s with a fresh library build and in about 5 s without one. It runs the following checks:

- `tests/rtl/tb_rx16.sv` on Icarus. It checks the presets through reset with `cal` watched on every clock edge, the reset values without `resume`, and the detector's sign on late, early and transition-free patterns, including pair 7 across cycles and 300 random cycles against a reference count. It also checks the deserialiser's bit order and cadence, the loop direction, first update and latency, the clamp at both rails, the tally saturation and all 16 boost codes.
- The same bench with the early and late votes swapped, which must fail.
- A generated bench that drives every `din` field and reads every `dout` field by the positions in `cosim_ports.py`, and the same bench with one field shifted, which must fail.
- Verilator lint with `-Wall`, and Yosys synthesis of each module.
- The library built by `make`, with its port order read back from the generated headers, in an ngspice deck. The deck has a `d_cosim` instance, adc_bridge inputs, dac_bridge outputs, a 2 GHz pulse clock through 50 Ω, a constant `q`, `resume` high and a preset. Every output field must equal its preset every 250 ps before and after reset release, and `cal` must stay low at every time point.

Generic Yosys synthesis (`synth -flatten`) gives these cell counts, flops included:

| Module | Cells | Flops |
|---|---|---|
| rx_deser | 62 | 59 |
| cdr_pd | 144 | 28 |
| cdr_loop | 722 | 126 |
| rx_resume | 278 | 81 |
| rx_boost | 13 | 0 |
| rx_digital | 1297 | 310 |

Mapped to the kit's RVT SS library with ABC, the deepest stages of `cdr_loop` (the window sum, the combined products, the fraction add and the clamp) measure 10 to 11 cells between flops, including inverters. `cdr_pd` measures 6 and the other modules fewer. Timing closure at 440 ps is judged by the flow's STA.
