# Channel

The RX16 channel is a 100 Ω differential stripline on a lossy laminate, with 150 fF of pad and ESD capacitance on every pin at both ends. `channel.py` holds its RLGC model and writes `trace.sp`, the ngspice subcircuit that every transient bench includes. The channel is the board, not the process, so it is the same at every corner and carries no `rspread`, `cspread` or `cwire`.

## Model

Each side of the pair is an uncoupled 50 Ω odd-mode line. The conductor is a copper strip 100 µm wide and 17.5 µm thick. Its resistance rises from the DC value as √f above about 11 MHz, and its internal inductance follows the same curve, so the model stays causal. The laminate has εr = 3.9 and tan δ = 0.02 at 1 GHz in a wideband Debye form, which makes G nearly proportional to f. The length is solved so that the trace without pads has an SDD21 of −14 dB at 8 GHz. `network()` returns the single-ended four-port as a scikit-rf `Network` (ports txp, txn, rxp, rxn at 50 Ω), and `sdd21()` gives the mixed-mode transmission at 100 Ω.

## Subcircuit

| Subcircuit | Ports | Contents |
|---|---|---|
| `channel` | txp txn rxp rxn | `channel_trace` and a 150 fF capacitor to ground on each pin |
| `channel_trace` | txp txn rxp rxn | one `channel_side` per side |
| `channel_side` | in out | six-section loss ladder, then an ideal line `T` (50 Ω, `rel=10`) for the delay |

Each ladder section has a series arm of the DC resistance, an inductor and eight parallel R-L skin branches, and a shunt arm of a capacitor and eight series R-C dielectric branches. The shunt arm is the dual of the series arm through 50 Ω, so every section is matched without a delay of its own and the whole delay can sit in one ideal line. The DC resistance has no dual, to avoid a DC leak that the board does not have. LTRA, TXL and CPL are not used, because LTRA stalls and TXL and CPL have no valid AC analysis.

## Fit

The element values and the delay are fitted to the trace S21 from 1 MHz to 60 GHz with `scipy.optimize.least_squares`. The skin branch poles sit half a decade apart from 10 MHz to 31.6 GHz, all inside the fit band. A pole above the band barely changes the residual. Its branch then drifts, and the fit ends on the evaluation cap at a point that depends on the BLAS kernel. `channel.py` stops with an error if the fit does not converge, or if it leaves an element below 1 mΩ at 40 GHz, rather than write a netlist.

To regenerate `trace.sp` and the loss plot `doc/channel_loss.png`, run this from the project root:

```
python3 channel/channel.py --plot
```

Commit `trace.sp` with any change to `channel.py` that moves the channel response. Because the values are printed to six digits and the last digit of a converged fit can differ between machines, a fresh fit is compared with the committed netlist by its response and not by its digits.

## Results

| Figure | Model | ngspice |
|---|---|---|
| Trace length | 308.9 mm | |
| SDD21 at 8 GHz, trace | −14.00 dB | −14.00 dB (AC) |
| SDD21 at 8 GHz, with pads | −14.29 dB | −14.25 dB (AC) |
| Ideal line delay | 1952.36 ps | |
| Ladder error to 20 GHz | 0.020 dB, 0.10° | |
| Ladder fit | converged, status 1 after 68 evaluations | |
| Pulse peak | 170.26 mV at 2162.0 ps | 170.31 mV at 2161.7 ps |
| Post-cursors 1 to 4 | 76.96, 33.39, 18.30, 11.60 mV | 77.26, 33.57, 18.41, 11.61 mV |

The pulse is 62.5 ps wide at half height with 15 ps edges, 0.8 V differential at the sources, through 50 Ω per side into 50 Ω per side, which launches 400 mVppd into the line, half the lane's swing. The model column is the inverse FFT of the model SDD21 for the same pulse and terminations.

## Checks

`tests/test_channel.py` reads the element values of the committed `trace.sp` back into the ladder. Every printed value bounds its ladder value to a rounding interval, and all the elements of one branch must agree on that interval. An edited value fails the read. The rebuilt ladder must render back to the committed text byte for byte and meet these limits:

| Check | Limit |
|---|---|
| Ladder S21 against the trace S21, 10 MHz to 20 GHz | 0.05 dB and 0.25° |
| Ladder group delay against the trace at 1, 4, 8 and 16 GHz | 0.25 ps |
| Fresh fit against the committed ladder, 10 MHz to 20 GHz | 0.01 dB and 0.1° |
| ngspice pulse peak against the FFT | 1% of the peak |
| ngspice peak time against the FFT | 1 ps |
| ngspice post-cursors 1 to 4 against the FFT | 0.5% of the peak each |
| ngspice trace loss at 8 GHz | −14 dB within 0.5 dB |
| ngspice channel loss at 8 GHz against the model | 0.5 dB |

The fresh fit must also converge. A missing, empty, truncated, inconsistent or altered `trace.sp` fails these tests.
