# Circuits

Every analog leaf of RX16 is a hand-written ngspice subcircuit, one block a file, named as its subcircuit. The levels above the leaves (`dco.sp`, `rx_afe.sp`) only wire leaves together and are included by the decks that need them.

## Device rules

Every transistor is an ASAP7 BSIM-CMG instance at the drawn length of 20 nm. Its name starts with `N`, as ngspice's OSDI devices require. Use the LVT and SLVT flavours (`nmos_lvt`, `pmos_lvt`, `nmos_slvt`, `pmos_slvt`) unless a comment says why another is needed.

The kit's model cards give no junction capacitance unless the instance carries junction areas. Every transistor line carries them from one rule, counted per fin of the instance. ngspice multiplies the junction areas and perimeters by `m` itself, so the areas are written for `nfin` alone, and a device is best written with its total fins in `nfin` and no `m`:

| Parameter | Per fin | Meaning |
|---|---|---|
| `asej`, `adej` | 1.0e-15 m² | source and drain junction area (27 nm fin pitch by 37 nm of diffusion) |
| `psej`, `pdej` | 1.0e-7 m | source and drain junction perimeter |

A device with `nfin=8` therefore carries `asej=8e-15 adej=8e-15 psej=8e-7 pdej=8e-7`.

## Passives and wire load

ASAP7 has no resistor or capacitor devices. Resistors and capacitors are ideal elements whose values are scaled by the corner parameters, `{R*rspread}` and `{C*cspread}`. Every local net of a block (an internal node or an output) carries one capacitor of `{cwire}` to `vss`, named `Cw_NET`. Doubling the wire load is the layout step on ASAP7, so nothing else stands for routing.

## Mismatch

Mismatch is a threshold offset on each device (`delvtrand`) with a standard deviation of 30 mV/√fins, fins being `nfin` times `m`. Blocks whose matching matters (sampler, eq_cell, eq_offset) pass a subcircuit parameter per device into `delvtrand`, with a default of zero, so that a bench can set every offset from a fixed seed.

## Port conventions

Every block has `vdd` and `vss` as its last two ports. Buses are expanded most significant bit first (`band4 band3 band2 band1 band0`). Digital controls are full-swing CMOS levels. A differential output is positive when the signal is a logic one, so every block is non-inverting from `p` to `p`.

## Blocks

| Block | Ports | Function |
|---|---|---|
| term | padp padn outp outn vcm cal vdd vss | 2×50 Ω to a decoupled termination node, 1 pF series coupling, 50 kΩ bias to `vcm`, calibration short |
| bias | iref nbias pbias vcm vdd vss | reference diode on `iref` for the clock path's tails, eq tail and load biases, eq input common mode |
| eq_cell | inp inn outp outn nbias pbias lvl1 lvl0 vdd vss | CML delay cell with RC source degeneration in four levels |
| eq_offset | outp outn nbias eqos5..eqos0 vdd vss | lane offset DAC on the last eq cell's outputs, (code + 1/2) steps of about 3 mV, two's complement code |
| sampler | inp inn clk trim4..trim0 outp outn vdd vss | StrongARM with signed trim DAC and SR latch |
| dco_stage | inp inn outp outn nbias band4..band0 fine7..fine0 vdd vss | CML ring stage with a cross-coupled pair and switched load capacitors, tails mirrored from the reference diode on `nbias` |
| clk_buf | inp inn outp outn nbias vdd vss | CML buffer between ring and converters, tail mirrored from the reference diode on `nbias` |
| cml2cmos | inp inn out vdd vss | AC-coupled CML to rail-to-rail converter, two self-biased inverters whose edges a cross-coupled inverter pair averages |
| div2 | clk clkb out outb vdd vss | TSPC divide-by-two |
| demux2 | d7..d0 clk7..clk0 clk2g q15..q0 vdd vss | re-timing and 1:2 demultiplexer |
