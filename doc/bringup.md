# Lane bring-up

The lane was first closed with behavioural stand-ins for every analog block (`bringup/standins.sp`), so that the transmitter, the channel, the logic in `d_cosim` and the measurements could be proved before any transistor block existed. Each stand-in was then swapped for its transistor block. The stand-ins never appear in the deck that the lane bench runs, and `tests/test_lane.py` checks that the lane deck holds no behavioural element apart from the bridges to the logic.

You can repeat a step with `python3 bringup/run.py --real BLOCKS`, where BLOCKS is a comma-separated list of `term`, `bias`, `eq_cell`, `sampler`, `clockgen`, `div2` and `demux2`. The run is at tt with 231 bits of PRBS7 unless `--bits` says otherwise.

| Blocks on transistors | Result | Cause and fix |
|---|---|---|
| none | 0 errors in 127 bits, lag 10 | the plumbing of transmitter, channel, logic and compare works |
| bias | 0 errors in 127 bits | |
| term | stopped at 8.47 ns with "Timestep too small" | the PWL breakpoint rounding described in the design notes, mended by `.options minbreak=1e-15` |
| all | no operating point | the floating nodes of the TSPC flops and the dummy loads of demux2, mended by the `vddd` supply ramp and by removing the dummies |
| all, with the logic | no operating point at tt | a 1 TΩ shunt too weak for gmin stepping at the sampler latches, and a transient fallback that dropped the ring's `.ic`, mended by `rshunt=1e10` with the fallback switched off (`optran 1 1 1 0 100n 0`) |

The swaps after the first three were made together, because the transistor blocks arrived at about the same time, and the failures that followed were in the operating point of the whole deck rather than in any one block. The run with every block on transistors is the lane bench itself, whose result is in the README.
