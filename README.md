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

The figures below come from `.ci/run` (that is, `make check`, which runs
`signoff run -j 8` with one ngspice run a bench at a time) on a clean clone
of commit 3e218ee with an empty HOME. Its circuits and configuration
equal those of this commit. Since then the benches changed only in form
(the pdh loop decks' state sources as one subcircuit, one trim-search call
a code), with the same figures at tt, and the documents and
`signoff/pending` changed. It ended SIGNOFF OPEN in 14 min 10 s on an 8-core
machine with nothing else running (spec rows 742 s, planted fault 104 s);
no single bench run took more than 209 s. Every figure is from the
schematic netlists with estimated wire loads; no block is drawn or
extracted yet, and the Python model does not exist yet. Each row is judged
at tt (1.8 V, 27 C), slow_cold (ss, 1.71 V, 0 C, resistors and capacitors
high) and fast_hot (ff, 1.89 V, 70 C, low), and with 8 fixed-seed mismatch
samples at tt where the row asks for them. Every transient used Gear
integration. The results are given in the following table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held amplitude at the ADC for 30000 e, 5 us, typical | at least 0.76, at most 0.84 | 0.80443 | V | tt | 0.80443 | 0.80443 | met on the schematic |
| held amplitude at the ADC for 30000 e, 5 us, every corner | at least 0.6, at most 1 | 0.956 | V | fast_hot | 0.70183 | 0.956 | met on the schematic |
| equivalent noise charge, 5 us, 10 pA leakage | at most 200 | 156.66 | e rms | fast_hot | 127.21 | 156.66 | met on the schematic |
| equivalent noise charge, 40 us, 10 pA leakage | at most 200 | 164.45 | e rms | fast_hot | 139.15 | 164.45 | met on the schematic |
| equivalent noise charge, 40 us, 1 pA leakage | at most 100 | 148.41 | e rms | fast_hot | 120.49 | 148.41 | missed on the schematic (stretch) |
| peaking time, 5 us setting | at least 4, at most 6 | 5.1187 | us | tt | 4.9369 | 5.1187 | met on the schematic |
| peaking time, 40 us setting | at least 32, at most 48 | 39.195 | us | slow_cold | 39.195 | 40.778 | met on the schematic |
| ratio of the two peaking times | at least 7.6, at most 8.4 | 7.7771 |  | slow_cold | 7.7771 | 8.0135 | met on the schematic |
| ratio of the two peaking times, mismatch samples | at least 7.6, at most 8.4 | 8.4113 |  | tt sample 3 | 7.6869 | 8.4113 | missed on the schematic |
| integral nonlinearity, 1000 to 30000 e | at most 0.5 |  | %FS |  |  |  | not measured |
| integral nonlinearity, 1000 to 30000 e, mismatch samples | at most 0.5 |  | %FS |  |  |  | not measured |
| held peak error over max(1%, 1.5 mV), 1000 to 30000 e | at most 1 | 0.6427 |  | fast_hot pt_sel=0 | 0.2344 | 0.6427 | met on the schematic |
| held peak error over max(1%, 1.5 mV), 5 us, mismatch samples | at most 1 | 0.6718 |  | tt pt_sel=0 sample 1 | 0.354 | 0.6718 | met on the schematic |
| held peak droop over 1 ms under the ADC load, 70 C | at most 8 | 0.1264 | mV | fast_hot temp=70 | 0.0059 | 0.1264 | met on the schematic |
| phase margin, charge amplifier | at least 45 | 92.46 | deg | slow_cold | 92.46 | 94.5 | met on the schematic |
| phase margin, second gain stage | at least 45 | 67.25 | deg | slow_cold | 67.25 | 74.24 | met on the schematic |
| phase margin, first shaper integrator | at least 45 | 84.75 | deg | slow_cold | 84.75 | 85.71 | met on the schematic |
| phase margin, second shaper integrator | at least 45 | 64.63 | deg | fast_hot | 64.63 | 67.13 | met on the schematic |
| phase margin, lowest of the divided-resistor conveyors | at least 45 | 50.36 | deg | fast_hot | 50.36 | 53.84 | met on the schematic |
| phase margin, baseline holder loop | at least 45 | 89.4 | deg | fast_hot | 89.4 | 89.59 | met on the schematic |
| phase margin, tracking loop at rest and while charging | at least 45 | 62.04 | deg | fast_hot | 62.04 | 63.21 | met on the schematic |
| phase margin, output buffer with the ADC load | at least 45 | 66.32 | deg | fast_hot | 66.32 | 71.95 | met on the schematic |
| bias settles within 5% after the supply ramp | at most 100 | 13.5 | us | slow_cold | 11.986 | 13.5 | met on the schematic |
| supply power while armed, typical | at most 250 | 163.03 | uW | tt | 163.03 | 163.03 | met on the schematic |
| model noise against the transistors, worst setting | at most 15 |  | % |  |  |  | not measured |
| shaper baseline from vref_s at rest, 0.1 pA and 10 pA | at most 1 | 0.015336 | mV | slow_cold pt_sel=1 | 0.00024765 | 0.015336 | met on the schematic |
| baseline holder slew after a live pt_sel change, 10 pA | at most 8 | 15.081 | mV/ms | fast_hot | 4.3235 | 15.081 | missed on the schematic |
| trigger level above vref, 570 e with 60 e of offset either way | at least 13.6, at most 16.8 | 14.433 | mV | slow_cold | 14.433 | 15.792 | met on the schematic |
| re-arm level above vref, below the trigger and above the noise | at least 3, at most 10 | 6.1149 | mV | slow_cold | 6.1149 | 6.8687 | met on the schematic |
| trigger level above vref, mismatch samples | at least 13.6, at most 16.8 | 14.67 | mV | tt sample 2 | 14.67 | 15.358 | met on the schematic |
| re-arm level above vref, mismatch samples | at least 3, at most 10 | 6.0613 | mV | tt sample 2 | 6.0613 | 6.7163 | met on the schematic |
| holds caused by lockout falling on the tail of a pulse | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The held-peak rows are met at every corner and in every mismatch sample
with the fifth cut of the peak detect-and-hold (design notes 21 to 23): the
trigger and re-arm levels come from one comparator of large units and lie
within 0.25 and 0.23 mV at 1 sigma over the 8 samples, the peak is decided
in the current domain of the sense path, the tracking amplifier and buffer
have a weak NMOS pair for the top of the range, and the latches cannot flip
within one simulator step. The tracking loop is measured with its latches
held in the tracking state by the bench.

Three rows are missed: the peaking-time ratio in mismatch sample 3 (8.41
against 8.4, divider-bank mismatch), the baseline holder's slew at fast_hot
(15.1 against the project's 8 mV/ms), and the stretch row of 100 e at 40 us
and 1 pA (120 to 148 e, printed only). The model rows wait for the model.
Each stands in `signoff/pending` with its reason. The planted fault (a
40 us divider section one 12-unit group short,
`tests/faults/short_40us_bank.patch`) is caught by the peaking-ratio row.

The shaper output of the channel for 30000 e at both settings is shown below
(peaking bench, tt, schematic, drawn by `tools/plot_pulses.py`).

![shaper pulses](doc/shaper_pulses.png)

`make layout` draws the charge amplifier into `build/gds/csa.gds`, and
`signoff/csa.toml` checks it (drc, lvs and pex, and the loop's phase margin on
the extracted netlist). The picture below is made by `tools/plot_layout.py`.

![csa layout](doc/csa_layout.png)

The block benches used while designing (`benches/bias_dc.sp`, `csa_*.sp`,
`gain_*.sp`, `shaper_pulse.sp`, `pdh_*.sp`) run at tt with `make blocks`;
they are not part of the sign-off. `make crossings` runs the shortest
of them, with the chain and peaking benches, at four corners that cross
supply, temperature and passives against the devices; the Crossings
document (`doc/crossings.rst`) gives the figures.

## 3 Use

`make` runs the channel at the typical corner (the chain, peaking and noise
benches, side by side, each reported as it starts and ends with its time)
and prints their figures; a command bench there runs up to three ngspice
runs side by side. `make check` runs the Python tests, then
`signoff run -j 8 signoff/icepeak.toml` with `ICEPEAK_WORKERS=1`, so that
signoff's eight benches at a time each run one ngspice process, and prints
`signoff/pending`.

Every transient bench integrates with Gear's method at a stated largest
step. `--at tscale=0.5` on `signoff sim` halves that step, which is how each
figure was shown converged (design notes, sections 17 and 22).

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
| layout | `csa.py`, the gdstk script of the drawn charge amplifier |
| tools | `gmid.py`, the gm/ID table generator; `plot_layout.py`, the layout picture |
| doc | design notes, design review, crossings, gm/ID tables (`doc/gmid`, generated) |
| signoff | configuration, locked limits, pending list |
