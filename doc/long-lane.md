# Long lane

The lane bench normally compares one PRBS7 period of 127 bits after its 64 settling bits. Over so short a stretch, the dither of the CDR loop's proportional step, about one fine code or 400 ppm of the ring, can leave the eye width and the ring rate looking better or worse than they are. The long lane runs the same bench at ss_hot over three periods, so that you can see how much these figures move from one period to the next. It is not part of CI or of the sign-off.

## Running it

You run it from the project root:

```
make lane-long
```

The target builds the co-simulated logic as `make lane` does and then runs `signoff sim -j 1 --out build/signoff/lane_long signoff/rx16.toml lane --corner ss_hot` with `RX16_LANE_PERIODS=3`. Set `LANE_LONG_RUN` to put the run elsewhere. At the end it writes `summary.txt` in the run folder and prints it. `make lane-long-summary` writes the summary again from the folder of the last run.

The summary names the commit that was checked out when make started, then lists the errors, the compared bits, the eye width and the ring rate over all compared bits, the eye width and ring rate of each period, and the bench's CPU seconds. When the bench fails, the summary holds its failure line in place of the figures. The target fails when the bench fails, when `signoff sim` exits non-zero or when the console lacks a figure.

## Number of periods

`RX16_LANE_PERIODS` sets how many PRBS7 periods the lane bench compares.

| Value | Sent bits | Compared bits | Deck stop |
|---|---|---|---|
| unset | 215 | 127 | 20 UI after the last bit arrives |
| N from 1 to 4 | 88 + 127 N | 127 N | 20 UI after the last bit arrives |

Unset, the bench sends the same bits and prints the same figures as the CI lane. Any value other than a whole number from 1 to 4, an empty one among them, stops the bench with an error before the first block run. Every figure of the lane is taken over all compared bits, including the compare itself, the eye, the model's eye at the lane's instants, the vote balance and the energy. The start-up DC is still fitted over the first 64 compared bits.

With more than one period, the bench also prints these figures for each period k of the compared bits, counted from 1:

| Figure | Meaning |
|---|---|
| `eye_width_ui_stretchk` | eye width at the samplers' decision instants of period k (UI) |
| `ring_error_ppm_stretchk` | ring rate against the bit rate, fitted over the data clocks of period k (ppm) |

## Figures

The run below used commit 6c9c23e, whose circuits are those of main at 9a245b9. The figures are from the schematic at ss_hot. The circuits are being changed in parallel, so a run at a later commit can read differently.

| Figure | All 381 bits | Period 1 | Period 2 | Period 3 |
|---|---|---|---|---|
| eye width | 0.499 UI | 0.520 UI | 0.522 UI | 0.522 UI |
| ring rate | −92 ppm | −109 ppm | −249 ppm | −182 ppm |

The lane made no errors in the 381 compared bits. The eye height over all bits was 181.5 mV and the vote balance −0.29. The bench took 1305 CPU s, of which the lane deck of 469 bits took about 13 minutes.

The phase of the data clocks against the bit grid moved within about 0.09 UI. It crept late at about 800 ppm for 40 to 100 bits at a time and was pulled back early in steps of 0.02 to 0.06 UI. A ring rate fitted over one period therefore depends on where the steps fall in it, which is why the three periods read from −109 to −249 ppm against −92 ppm over all bits. The eye width over all bits is 0.02 UI below that of any one period, because it takes the spread of the decision instants over the whole run. No period came near the 0.4 UI bar.
