# icepeak

icepeak is a charge readout channel in SKY130 (sky130A, 1.8 V devices) for the
microcontroller of a handheld CdZnTe spectrometer. It integrates the electrons
collected on a 200 fF pixel, shapes the pulse with a CR-RC-RC filter of 5 us or
40 us peaking time whose large resistors are poly segments divided by cascoded
current dividers, holds the peak on a 10 pF capacitor and drives the held
voltage into the microcontroller's ADC. A 30000 e event gives 0.8 V above the
baseline. The supply is 1.71 to 1.89 V and the temperature range 0 to 70 C.

## 1 Block diagram

```
in ─► csa ─► gain ─► shaper (Cd ─► x ─► int1 ─► int2) ─► pdh (track, hold, compare, latch) ─► buffer ─► out ─► ADC
       │ └─ Mpz (pole-zero current) ──► x ◄── divided resistors ◄── conveyors
       └─ Mf (leakage sink)                  baseline holder ◄── shp_out
bias (beta multiplier, start-up, references, vgf replica) feeds every block
```

Each block is one hand-written SPICE file in `spice/`; `spice/icepeak.spice`
connects them. The ports of the channel are given in the following table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| in | analog in | detector anode, 200 fF, 0.1 to 10 pA drawn out of the node |
| out | analog out | held peak, into 10 pF behind 1 kOhm |
| pt_sel | digital in | 0 selects 5 us, 1 selects 40 us |
| trim0, trim1, trim2 | digital in | peaking-time trim, code 3 nominal |
| hold | digital out | high while a peak is held |
| clear | digital in | high clears the latches; the hold node follows the input until re-arm |
| lockout | digital in | high freezes the hold node; wins over clear |
| reset | digital in | high at power-up: Mf fully on, latches cleared |

## 2 Results

RESULTS_TABLE

## 3 Use

`make` runs the channel at the typical corner (the chain, peaking and noise
benches) and prints their figures. `make check` runs the Python tests, then
`signoff run signoff/icepeak.toml`, and prints `signoff/pending`.

The project needs `signoff`, the tested sign-off command installed on the
machine, together with ngspice, the sky130A kit under `$PDK_ROOT` and Python 3
with NumPy and pytest. signoff runs every bench at the corners of the
specification, with fixed-seed mismatch samples where a row asks for them,
and holds each figure to its limit. Only `SIGNOFF PASS` on its last line means
that the channel is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list, `signoff/pending`, each row with its reason.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice | one subcircuit file a block, and the top level |
| benches | ngspice decks and Python command benches, with `lib/mcu.inc` (microcontroller and ADC bench models) |
| python/icepeak | measurement package: waveforms, readout, noise, trim search, loop gain |
| tests | tests of the measurement package, `faults/` planted faults |
| tools | `gmid.py`, the gm/ID table generator |
| doc | design notes, design review, gm/ID tables (`doc/gmid`, generated) |
| signoff | configuration, locked limits, pending list |
