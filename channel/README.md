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

Each ladder section has a series arm of the DC resistance, an inductor and parallel R-L skin branches, and a shunt arm of a capacitor and series R-C dielectric branches. The shunt arm is the dual of the series arm through 50 Ω, so every section is matched without a delay of its own and the whole delay can sit in one ideal line. The DC resistance has no dual, to avoid a DC leak that the board does not have. The element values and the delay are fitted to the trace S21 from 1 MHz to 60 GHz. LTRA, TXL and CPL are not used, because LTRA stalls and TXL and CPL have no valid AC analysis.

To regenerate `trace.sp` and the loss plot `doc/channel_loss.png`, run:

```
cd /work/main && python3 channel/channel.py --plot
```

Commit `trace.sp` with any change to `channel.py`, because the tests compare the committed values with a fresh fit.

## Results

| Figure | Model | ngspice |
|---|---|---|
| Trace length | 308.9 mm | |
| SDD21 at 8 GHz, trace | −14.00 dB | −14.00 dB (AC) |
| SDD21 at 8 GHz, with pads | −14.29 dB | −14.25 dB (AC) |
| Ideal line delay | | 1952.4 ps |
| Pulse peak | 170.26 mV at 2162.0 ps | 170.31 mV at 2161.7 ps |
| Post-cursors 1 to 4 | 76.96, 33.39, 18.30, 11.60 mV | 77.26, 33.57, 18.41, 11.61 mV |

The pulse is 62.5 ps wide at half height with 15 ps edges, 0.8 V differential at the sources, through 50 Ω per side into 50 Ω per side. The model column is the inverse FFT of the model SDD21 for the same pulse and terminations.

## Checks

`tests/test_channel.py` runs both decks on the committed `trace.sp`. The ngspice pulse response must agree with the FFT within 1% of the peak for the peak, within 1 ps for its time, and within 0.5% of the peak for each of the first four post-cursors. The AC loss of the trace at 8 GHz must be −14 dB within 0.5 dB. A missing, truncated or altered `trace.sp` fails these tests.
