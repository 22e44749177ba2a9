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
| out | analog out | held peak, into 10 pF behind 1 kOhm, sampled for at least 2 us starting at least 1 us after hold rises; a shorter acquisition from a discharged sampling capacitor reads low |
| pt_sel | digital in | 0 selects 5 us, 1 selects 40 us |
| trim0, trim1, trim2 | digital in | peaking-time trim, set once per die to the code whose 5 us peaking time at 27 C and 1.8 V lies nearest 5 us; left at code 3, the mid-range code, the peaking times miss their limits at slow_cold |
| hold | digital out | high while a peak is held |
| clear | digital in | high clears the latches; the hold node follows the input until re-arm |
| lockout | digital in | high freezes the hold node; wins over clear |
| reset | digital in | high at power-up: Mf fully on, latches cleared |

## 2 Results

### 2.1 Sign-off

The figures below come from `.ci/run` (that is, `make check`) on a clean
clone of commit 8d0510a with an empty HOME, on an 8-core machine. Since that
commit only the documents, `signoff/pending` and a comment in
`spice/bias.spice` changed. The drawn charge
amplifier's own configuration ended SIGNOFF PASS, and the channel's ended
SIGNOFF OPEN: everything that failed is on the pending list, which is the
three rows of the Python model and baseline_recovery. The channel's spec
rows took 1583 s, its planted fault 142 s, and the whole of CI 29 min 18 s.
The longest single run was the stability bench at fast_hot, 555 s by the
times of its run folder. The stability bench at slow_cold (421 s) and tt
(359 s) and the noise bench at fast_hot (336 s) also took over the 5
minutes a run may take (signoff/pending). Every other run took at most
263 s (hold at fast_hot, 40 us). Each row is judged at tt (1.8 V,
27 C), slow_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and
fast_hot (ff, 1.89 V, 70 C, low), and with 8 fixed-seed mismatch samples at
tt where the row asks for them. Every transient used Gear integration.

Every channel figure comes from the charge amplifier's extraction (its
drawn layout, with the wiring capacitance and the n-well) together with
the schematic netlists of the other blocks and estimated top-level wire
loads. signoff's status column says "on the schematic" while any block of
a bench is a schematic. The peaking-time and noise rows use the code that
the trim search finds at each corner. The results are given in the
following table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held amplitude at the ADC for 30000 e, 5 us, typical | at least 0.76, at most 0.84 | 0.77768 | V | tt | 0.77768 | 0.77768 | met on the schematic |
| held amplitude at the ADC for 30000 e, 5 us, every corner | at least 0.6, at most 1 | 0.70025 | V | slow_cold | 0.70025 | 0.86938 | met on the schematic |
| equivalent noise charge, 5 us, 10 pA leakage | at most 200 | 176.21 | e rms | fast_hot | 136.08 | 176.21 | met on the schematic |
| equivalent noise charge, 40 us, 10 pA leakage | at most 200 | 171.04 | e rms | fast_hot | 142.11 | 171.04 | met on the schematic |
| equivalent noise charge, 40 us, 1 pA leakage | at most 100 | 156.54 | e rms | fast_hot | 124.02 | 156.54 | missed on the schematic (stretch) |
| peaking time, 5 us setting | at least 4, at most 6 | 5.4901 | us | slow_cold | 4.8562 | 5.4901 | met on the schematic |
| peaking time, 40 us setting | at least 32, at most 48 | 43.581 | us | slow_cold | 38.725 | 43.581 | met on the schematic |
| ratio of the two peaking times | at least 7.6, at most 8.4 | 8.0985 |  | fast_hot | 7.938 | 8.0985 | met on the schematic |
| ratio of the two peaking times, mismatch samples | at least 7.6, at most 8.4 | 7.8238 |  | tt sample 4 | 7.8238 | 8.1122 | met on the schematic |
| integral nonlinearity, 1000 to 30000 e | at most 0.5 |  | %FS |  |  |  | not measured |
| integral nonlinearity, 1000 to 30000 e, mismatch samples | at most 0.5 |  | %FS |  |  |  | not measured |
| held peak error over max(1%, 1.5 mV), 1000 to 30000 e | at most 1 | 0.5668 |  | fast_hot pt_sel=1 | 0.2375 | 0.5668 | met on the schematic |
| held peak error over max(1%, 1.5 mV), 5 us, mismatch samples | at most 1 | 0.5092 |  | tt pt_sel=0 sample 4 | 0.3269 | 0.5092 | met on the schematic |
| held peak droop over 1 ms under the ADC load, 70 C | at most 8 | 0.0175 | mV | fast_hot temp=70 | 0.0046 | 0.0175 | met on the schematic |
| phase margin, charge amplifier | at least 45 | 94.02 | deg | slow_cold | 94.02 | 97.04 | met on the schematic |
| phase margin, second gain stage | at least 45 | 66.05 | deg | slow_cold | 66.05 | 69.12 | met on the schematic |
| phase margin, first shaper integrator | at least 45 | 83.87 | deg | fast_hot | 83.87 | 84.04 | met on the schematic |
| phase margin, second shaper integrator | at least 45 | 62.13 | deg | fast_hot | 62.13 | 65.14 | met on the schematic |
| phase margin, lowest of the divided-resistor conveyors | at least 45 | 50.51 | deg | fast_hot | 50.51 | 57.56 | met on the schematic |
| phase margin, baseline holder loop | at least 45 | 89.57 | deg | fast_hot | 89.57 | 89.66 | met on the schematic |
| phase margin, tracking loop at rest and while charging | at least 45 | 62.04 | deg | fast_hot | 62.04 | 63.21 | met on the schematic |
| phase margin, output buffer with the ADC load | at least 45 | 66.32 | deg | fast_hot | 66.32 | 71.95 | met on the schematic |
| bias settles within 5% after the supply ramp | at most 100 | 13.503 | us | slow_cold | 11.986 | 13.503 | met on the schematic |
| supply power while armed, typical | at most 250 | 162.67 | uW | tt | 162.67 | 162.67 | met on the schematic |
| model noise against the transistors, worst setting | at most 15 |  | % |  |  |  | not measured |
| ratio of the two peaking times at ff, 1.71 V, 70 C, typical passives | at least 7.6, at most 8.4 | 7.9887 |  | fast_hot | 7.9887 | 7.9887 | met on the schematic |
| held amplitude for 30000 e, 5 us, at ss, 1.8 V, 27 C, low passives | at least 0.6, at most 1 | 0.87762 | V | slow_cold | 0.87762 | 0.87762 | met on the schematic |
| holds caused by lockout falling on the tail of a pulse | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| phase margin, vgf replica loop of the bias block, 0.1 pA and 10 pA | at least 45 | 70.91 | deg | tt | 70.91 | 90.14 | met on the schematic |
| baseline holder slew after a live pt_sel change, 10 pA | at most 8 | 5.2708 | mV/ms | fast_hot | 2.3712 | 5.2708 | met on the schematic |
| shaper baseline from vref_s at rest, 0.1 pA and 10 pA | at most 1 | 0.019514 | mV | fast_hot pt_sel=1 | 0.0064548 | 0.019514 | met on the schematic |
| shaper baseline from 7 to 25 peaking times after 30000 e, 0.1 pA and 10 pA | at most 1.5 | 6.4586 | mV | fast_hot il=0.1p pt_sel=0 | 0.8469 | 6.4586 | missed on the schematic |
| trigger level above vref, 570 e with 60 e of offset either way | at least 13.6, at most 16.8 | 14.433 | mV | slow_cold | 14.433 | 15.792 | met on the schematic |
| re-arm level above vref, below the trigger and above the noise | at least 3, at most 10 | 6.1149 | mV | slow_cold | 6.1149 | 6.8687 | met on the schematic |
| trigger level above vref, mismatch samples | at least 13.6, at most 16.8 | 14.67 | mV | tt sample 2 | 14.67 | 15.358 | met on the schematic |
| re-arm level above vref, mismatch samples | at least 3, at most 10 | 6.0613 | mV | tt sample 2 | 6.0613 | 6.7163 | met on the schematic |

The drawn charge amplifier's own row, from `signoff run signoff/csa.toml` in
the same run on its extraction alone, is given in the following table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the charge amplifier, extracted layout, 0.1 pA and 10 pA | at least 45 | 89.43 | deg | slow_cold | 89.43 | 90.219 | met |

The rows not met are those of the Python model, which does not exist
yet, baseline_recovery (section 2.5), and the stretch row of 100 e at
40 us and 1 pA (printed only). The planted faults are caught: a 40 us
divider section one 12-unit group short (`tests/faults/short_40us_bank.patch`)
by the peaking-ratio row, and the layout fault by the csa's lvs.

The shaper output of the channel for 30000 e at both settings is shown below
(peaking bench, tt, schematic csa, from an earlier cut of the shaper, drawn by
`tools/plot_pulses.py`).

![shaper pulses](doc/shaper_pulses.png)

### 2.1.1 Noise by block

The noise bench also prints, at each setting, each block's share of the
integrated output noise power (`enc_40us_1pa_dividers_share` and so on) and
the ENC that the block alone would give (`enc_40us_1pa_dividers_e`); the
block figures add in quadrature to the channel's. They come from ngspice's
per-device noise of the same .noise run, grouped by instance path, and in the
drawn csa by the nets of its devices (`python/icepeak/contributors.py`). The
following table gives them at 40 us and 1 pA from the sign-off run above
(trim codes 1, 0 and 5), in e rms with the share of the power in brackets.

| Block | tt | slow_cold | fast_hot |
|---|---|---|---|
| input device | 30.6 (5.6 %) | 29.7 (5.7 %) | 31.4 (4.0 %) |
| Mf and the leakage shot noise | 17.6 (1.9 %) | 18.7 (2.3 %) | 18.1 (1.3 %) |
| rest of the charge amplifier, Mpz included | 33.7 (6.8 %) | 31.9 (6.6 %) | 46.2 (8.7 %) |
| gain stage | 4.5 (0.1 %) | 5.0 (0.2 %) | 3.8 (0.1 %) |
| conveyors, divider banks and segment strings | 111.9 (75.0 %) | 105.2 (71.9 %) | 139.6 (79.6 %) |
| integrator amplifiers | 9.1 (0.5 %) | 9.1 (0.5 %) | 9.3 (0.4 %) |
| baseline holder | 0.8 (0.0 %) | 0.8 (0.0 %) | 0.8 (0.0 %) |
| bias block | 40.5 (9.8 %) | 43.8 (12.5 %) | 37.6 (5.8 %) |
| x buffer, shaper bias and decode, pdh, pin resistors | 6.6 (0.3 %) | 6.9 (0.3 %) | 6.2 (0.2 %) |
| channel (enc_40us_1pa_e) | 129.19 | 124.02 | 156.54 |

The divided resistors' conveyors, banks and outputs carry 72 to 80% of the
output noise power at 40 us and 1 pA. Their bank and output units run at
tens of nanoamperes, and their current noise sets the ENC. Every other block
together gives 65 e at tt, 66 e at slow_cold and 71 e at fast_hot, so the
stretch row of 100 e would be met only with the dividers' noise power cut
to about 0.47 of its present value at tt, 0.51 at slow_cold and 0.26 at fast_hot.
The input device (30 to 31 e), Mf with the leakage shot noise (18 to 19 e)
and the bias block (38 to 44 e) do not set the gap.

### 2.2 Ready times

The channel is ready when the shaper baseline lies within 1 mV of its final
value and a clear arms it. `make ready` measures this outside CI from a
dead supply (vdd from 0 in 10 us, reset until 50 us) at 0.1 pA and 10 pA,
and after a live pt_sel change either way at 10 pA, at 40 us and with the
extracted csa. The power-up figures come from runs of commit 8d0510a and
the pt_sel figures from runs of commit e7dac77, which the shaper changes of
design notes 30, 31, 35 and 39 and the bias change of design note 41
followed. The pt_sel runs were not repeated after them. The channel armed
within 0.05 us of a clear in every case. The times are given in the
following table.

| Case | tt | slow_cold | fast_hot |
|---|---|---|---|
| power-up, 0.1 pA | 337 ms | 461 ms | 238 ms |
| power-up, 10 pA | 300 ms | 400 ms | 218 ms |
| pt_sel 0 to 1, 10 pA | 143 ms | 194 ms | 99 ms |
| pt_sel 1 to 0, 10 pA | 138 ms | 189 ms | 96 ms |

The firmware must therefore wait 0.5 s after power-up and 0.2 s after a
pt_sel change, and then clear the channel, before it reads.

### 2.3 Drawn charge amplifier

`make layout` draws the charge amplifier, the whole csa leaf, into
`build/gds/csa.gds` with a gdstk script, and `signoff/csa.toml` checks it.
The cell is 222.95 by 87.10 um (19419 um2). In the sign-off run of section
2.1, Magic's full rules and the kit's KLayout deck find no error, netgen
matches it to `spice/csa.spice`, and the planted layout fault
(`tests/faults/csa_dummy_on_pz.patch`, the dummy rows of the feedback array
contacted to the pz line) is caught by its lvs. The input runs on met3
between two vss guards over a vss shield. Its extraction (`signoff extract
signoff/csa.toml csa`, the netlist the sign-off run of section 2.1
simulates) gives 0.32 fF from in to out and 0.22 fF from in to vgf (0.54 fF
against the budget of 1 fF), and 1.30 pF from out to vss for the feedback
array's n-well of 10692 um2. Every channel bench simulates this extraction.
The picture below is made by `tools/plot_layout.py`.

![csa layout](doc/csa_layout.png)

### 2.4 Crossings

`make crossings` runs the shortest bench of each block with the chain and
peaking benches at four corners that cross supply, temperature and
passives against the devices. The Crossings document (`doc/crossings.rst`)
gives the figures, from a run on the netlist of commit 9c44084. The two
cases that failed there earlier are mended and kept as rows of the
sign-off (tpeak_ratio_ff_1v71_70c and function_ss_rc_low).

The block benches used while designing (`benches/bias_dc.sp`, `csa_*.sp`,
`gain_*.sp`, `shaper_pulse.sp`, `pdh_*.sp`) run at tt on the schematics with
`make blocks`; they are not part of the sign-off. `csa_step.sp` stops with a
time step too small on the schematic csa and runs on the extracted one
(signoff/pending).

### 2.5 Baseline after a large event

Every event must read the same whatever came before it. The row
baseline_recovery holds the shaper output within 1.5 mV of its level before
a 30000 e event, read at minimum timing, from 7 to 25 of the event's own
peaking times after it, at both settings, 0.1 pA and 10 pA and every corner
(`benches/recovery.sp`, one event a run). It is not met. While the shaper
output stands above its level by more than the re-arm level, the channel
does not re-arm after a clear, and an event arriving then is lost. The
following table gives the largest distance in mV from the sign-off run of section 2.1 (extracted csa).

| Corner | 5 us, 10 pA | 5 us, 0.1 pA | 40 us, 10 pA | 40 us, 0.1 pA |
|---|---|---|---|---|
| tt | 3.62 | 4.15 | 1.87 | 0.85 |
| slow_cold | 2.36 | 2.68 | 0.93 | 1.05 |
| fast_hot | 5.35 | 6.46 | 2.64 | 0.98 |

The causes were found by taking each suspect away in turn (design note 39).
The pole-zero ratio 3 Cd / Cf moved with the MIM corner, because a large
square and the small Cf do not scale together. Cd is now made of Cf's own
cell, which took the tail at fast_hot, 40 us and 10 pA from 13.3 to 2.6 mV.
The rest comes from the drawn charge amplifier's feedback array. Its
three-segment units answer a change of their gate voltage only after 100 to
300 us, so the charge amplifier's own recovery rings, and their 22 pF of
gate between csa_out and vgf draw current through csa_out while vgf
settles, which parks about 6% of a large event on the input and delivers it
late. The three attempts are in design note 40, with a scratch run of
single-segment units that stayed within 1.5 mV in the two cases it was run
at (fast_hot at 40 us and tt at 5 us, both 10 pA).

## 3 Use

`make` runs the channel at the typical corner (the chain, peaking and noise
benches, side by side, each reported as it starts and ends with its time)
and prints their figures; a command bench there runs up to three ngspice
runs side by side. `make check` runs the Python tests, draws the charge
amplifier (`make layout`), signs it off with `signoff run signoff/csa.toml`,
then runs `signoff run -j 8 signoff/icepeak.toml` with `ICEPEAK_WORKERS=1`,
so that signoff's eight benches at a time each run one ngspice process, and
prints `signoff/pending`. `make ready` and `make crossings` run the longer
records outside CI (section 2).

Every transient bench integrates with Gear's method at a stated largest
step. `--at tscale=0.5` on `signoff sim` halves that step, which is how each
figure was shown converged (design notes, sections 17 and 22).

The project needs `signoff`, the tested sign-off command installed on the
machine, together with ngspice, Magic, netgen and KLayout (which signoff
calls), the sky130A kit under `$PDK_ROOT` and Python 3 with NumPy, pytest
and gdstk. signoff runs every bench at the corners of the
specification, with fixed-seed mismatch samples where a row asks for them,
and holds each figure to its limit. Only `SIGNOFF PASS` on its last line means
that the channel is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list, `signoff/pending`, each row with its reason.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| spice | one subcircuit file a block, and the top level |
| benches | ngspice decks and Python command benches, with `lib/mcu.inc` (microcontroller and ADC bench models) and `lib/vgf_replica.inc` (an Mf unit for the csa block benches) |
| python/icepeak | measurement package: waveforms, readout, noise and its contributors, trim search, loop gain |
| tests | tests of the measurement package and of the bench read model, `cases/` test inputs written here, `faults/` planted faults |
| layout | `csa.py`, the gdstk script of the drawn charge amplifier |
| tools | `gmid.py`, the gm/ID table generator; `plot_layout.py`, the layout picture |
| doc | design notes, design review, crossings, gm/ID tables (`doc/gmid`, generated) |
| signoff | configuration, locked limits, pending list |
