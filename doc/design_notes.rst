============
Design notes
============

Each entry is a failure met while the channel was built, with its cause and
its fix. Figures are from schematic runs of the benches named, at tt unless
stated.

1. Mf would not simulate at L = 60 um
=====================================

The kit's pfet_01v8 is binned up to L = 20.2 um, and ngspice refuses a
longer device ("could not find a valid modelname"). The Mf unit is two
W 1 um legs that share one drain, each three L 20 um segments in series
under one gate, with the n-well at the source (``csa_unit``). The layout
draws a unit as one diffusion strip, and the netlist names the same six
devices, since LVS merges parallel devices but not series ones. The vgf
replica in the bias block has the same channel, W 2 um and L 60 um.

2. False operating points at picoampere nodes
=============================================

With ngspice's default abstol of 1 pA, a diode-connected Mf replica carrying
1 pA converged at Vsg = 0. Every deck and command bench sets
``abstol=1e-16`` beside ``gmin=1e-15``.

3. Mf drain leakage at 70 C
===========================

A single 2 um finger gave 170 fA of drain junction current into the input at
fast_hot, more than the 0.1 pA the detector draws, so the charge amplifier
output would collapse. The drain is shared by two 1 um fingers (pd 2.58 um),
which gives about 38 fA (csa_step, fast_hot). The 30 fA goal of the plan is
not reached.

4. Conveyor node a moved 110 mV during a pulse
==============================================

The first conveyor drove all 96 bank gates (6.5 pF) from a 0.2 uA OTA, which
slews at 0.03 V/us, so the virtual ground a followed the signal and the
divided resistors read wrong (shaper_pulse). The 84 switched units now have
their gates, not their cascodes, switched by pt_sel, so at 5 us the loop sees
one fifth of the gate load, the bank units are W 1 L 4, and a Miller
capacitor from g to a fixes the crossover near 0.7 MHz whatever the bank
current. The worst conveyor margin is 53 degrees (stability).

5. Standing currents of the divided resistors
=============================================

A class-A conveyor carries a standing current that its divider copies into
every node it feeds. At the integrator summing nodes the standing currents
of the input and feedback outputs are balanced by unit counts (0.4, 0.8 and
1.6 uA conveyors with 6:3 outputs), so no offset current is needed there.
Node x has only sinking outputs, so a diode-connected copy of the bank fed
the same 0.4 uA returns the standing current into x.

6. Baseline holder offset of 9 mV
=================================

The first baseline holder was a plain five-transistor OTA at 0.1 nA per side,
with a voltage gain near 100. Its output had to sit 0.9 V from its natural
level, which left the shaper baseline 9 mV above vref_s. The OTA is now
cascoded, and conveyor 2's standing current was raised to 2.0 uA so that its
reference vbl sits near 0.87 V. The baseline is now within 0.4 mV at tt
(shaper_pulse).

7. References kicked by the charge amplifier
============================================

Mf and the 60 Mpz units put 22 pF between csa_out and vgf. A 90 mV step on
csa_out lifted vgf by 70 mV, and the replica's 2.9 pF of channel carried that
kick into vref_g (+15 mV) and vref_s (+20 mV). The gain stage output and the
shaper baseline moved with them, and the held amplitude was 0.61 V instead of
0.8 V (chain). The replica now drives its own gate vgr, and vgf is a slow
follower copy of vgr, so the kick stays on vgf. vref_s has an 8 pF bypass of
its own.

8. Comparator kickback into vref_s
==================================

While the pdh comparators switched during a pulse, vref_s moved by 9 mV; with
the pdh fed from a separate ideal reference it moved by 0.8 mV (chain, run by
hand with the pdh reference split off). The trigger and re-arm comparators had
their load diode on the input side, so a large input left the tail current
nowhere to go, the tail node rose to vdd and the vref devices dumped their
channel charge into vref. vref now sits on the diode side, and the kick is
0.45 mV (pdh_hold, tt).

9. Bias-line noise in the charge amplifier
==========================================

The fold-node source copies the 1 uA bias line ten times, so the bias core's
noise reached the input: ENC 261 e rms at 5 us (noise). The fold and sink
gates are now low-passed near 1 Hz by pseudo-resistors and MIM capacitors,
and the ENC is 131 e rms at 5 us and 145 e rms at 40 us (noise, tt).

10. Pseudo-resistors with their well at vdd
===========================================

With the n-well at vdd the pseudo-resistor devices saw 0.9 V of back bias,
their resistance rose near 1e14 Ohm, and femtoamperes of leakage pulled the
filtered sink gate from 0.67 V to 0.39 V. The charge amplifier then rose in
0.7 us instead of 0.1 us (csa_step). The wells now sit on the middle node of
each pair.

11. Shaper peak 10% low in the channel
======================================

The shaper gave 0.82 V alone but 0.73 V in the channel: x carries about
0.1 pF of Mpz drains, buffer gate and wiring, and Mf adds about 1.3 fF to Cf.
The second integrator's gain was raised from 3.33 to 3.64 (Rp_2 1.15 MOhm,
C2 0.54 pF), and the held amplitude is 0.78 V (chain).

12. Gain stage slow, then short of margin
=========================================

The first gain stage settled in 0.9 us, which stretched the 5 us peaking
time. Its large input pair sat behind the 222 kOhm divider and made a pole
near 2 MHz, and the unity buffer behind R1 moved 5 to 10 mV at each R1
current step. The second cut halves the divider, uses a smaller lvt input
pair with cascodes and a super source follower for the reference, and settles
to 0.5% in 0.3 us (gain_step). In the channel, with Cd and x as its load, its
margin was 42 degrees at slow_cold with a 0.17 pF Miller capacitor; 0.25 pF
gives 67 degrees (stability, slow_cold).

13. Baseline 8.6 mV high at fast_hot
====================================

At 70 C the baseline holder's NMOS pair, at 0.2 nA, lost its drain-source
voltage: vref_s (PTAT) rose to 0.52 V while the cascode bias vcn fell. Its
lvt PMOS mirror sat at 0.09 V of Vsg, out of saturation on the diode side.
The baseline stood 8.6 mV above vref_s (baseline, fast_hot), above the pdh's
re-arm level, so the channel never re-armed and held nothing (chain,
fast_hot). The cascode gate now rides one PMOS Vsg above vref and the mirror
is standard-vt; the baseline error is under 0.02 mV at every corner
(baseline).

14. Peaking-time ratio 7.44 at slow_cold
========================================

Fixed delays in the 5 us path (integrator opamps near 470 kHz, conveyors,
gain stage) lengthen the 5 us peaking time but hardly the 40 us one, so the
ratio fell to 7.44 at slow_cold, and the trim could not bring the 5 us time
below 5.39 us (peaking). The integrator Miller capacitors were halved to
0.9 pF, which gives 7.99 and 5.01 us at slow_cold. A doubled conveyor OTA
tail at 5 us was tried as well and taken out again: it left the conveyor
loops with 30 degrees at slow_cold (stability).

15. Baseline holder slew after a pt_sel change
==============================================

A live change from 5 us to 40 us moves the baseline by about 275 mV, because
the bank ratios of the two settings differ by a few percent. The holder then
slewed at 12 mV/ms, too fast to ignore a 40 us pulse of 180 us. Its tail was
cut to about 0.1 nA (L 4 um), for 7.6 mV/ms (ptswitch). The holder then needs
over 100 ms to settle after a change, which sets the firmware's wait.

16. Held peak low and late
==========================

The first peak detect-and-hold used PMOS input pairs only, which stop near
1.2 V at 1.71 V, and its peak comparator had 9 mV of margin at rest, so at
slow_cold a pulse could be held at the trigger crossing. The second cut has
complementary pairs and arms only while the peak comparator reads no peak.
The hold still came 0.6 to 1.9 us after the peak, because the sense copy of
the one-way device settles on nanoamperes, and meanwhile s fell and pulled
the hold node down through the s-to-h capacitor; the tracking amplifier's
offset also moved 5 mV per volt of input with its output current source
uncascoded. The third cut cascodes that source and speeds the peak
comparator. The held error is within limits at tt and slow_cold but not at
fast_hot (hold, fast_hot, 5 us: error ratio 1.90), where the one-way
device's gate bias copy does not saturate at 70 C and leaks back while the
peak is decided.

17. Held values off by the integration rule
===========================================

The hold bench at 40 us gave an error ratio of 4.18 at tt with the
trapezoidal rule and 0.3 us steps. The trapezoidal rule is not damped, so on
the ADC's 10 ns node and the pdh's fast loop, both far below the step, out
and hold zig-zagged at every time point for tens of microseconds after each
hold and through each ADC sample. Every transient deck now sets
``method=gear`` and gives its largest step as the fourth ``.tran`` argument,
scaled by the parameter ``tscale`` (``SIGNOFF_TSCALE`` in the command
benches, which run at a largest step of tp/250). Each figure was run once at
``tscale = 0.5`` to show it converged; the pairs are given in the following
table (``signoff sim``, schematic, tt unless stated). The hold pairs were run
at tt, slow_cold and fast_hot on the fourth cut of the peak detect-and-hold
(notes 19 and 20), the worst corner being fast_hot at both settings, and
every one of the six moved by at most 0.045; on the third cut, which the
channel simulated then, the 40 us pair at tt was 0.334 and 0.341. The
other decks' pairs were run on the third cut.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - Figure
     - Largest step
     - tscale 1
     - tscale 0.5
     - Tenth of the limit
   * - chain.held_v
     - 20 ns
     - 0.80317 V
     - 0.80303 V
     - 4 mV
   * - hold.error_ratio, 5 us, worst corner
     - 60 ns
     - 0.568
     - 0.576
     - 0.1
   * - hold.error_ratio, 40 us, worst corner
     - 0.3 us
     - 0.447
     - 0.491
     - 0.1
   * - droop.droop_mv, 70 C
     - 1 us
     - 0.529 mV
     - 0.408 mV
     - 0.8 mV
   * - startup.settle_us
     - 0.2 us
     - 12.47 us
     - 12.71 us
     - 10 us
   * - power.power_uw
     - 0.1 us
     - 137.99 uW
     - 137.99 uW
     - 25 uW
   * - ptswitch.slew_mv_per_ms
     - 5 us
     - 6.849 mV/ms
     - 6.848 mV/ms
     - 0.8 mV/ms
   * - peaking.tpeak_5us_us
     - tp/250
     - 5.1155 us
     - 5.1153 us
     - 0.2 us
   * - peaking.tpeak_40us_us
     - tp/250
     - 40.7914 us
     - 40.7910 us
     - 1.6 us
   * - peaking.ratio
     - tp/250
     - 7.9741
     - 7.9744
     - 0.08
   * - noise.enc_5us_e, enc_40us_e, enc_40us_1pa_e
     - tp/250
     - 142.09, 150.89, 132.45 e
     - 142.08, 150.89, 132.45 e
     - 20 e

18. Command benches over five minutes
=====================================

The stability and noise benches took 6.5 to 9.3 minutes a corner in the
sign-off run, where every bench shares the cores. Loading the models costs
about 2.5 s a deck, but each operating point of the channel took 10 to 14 s
of gmin stepping (about 3300 Newton iterations), and the stability bench
solved it 33 times. Both Middlebrook injections of a loop now run in one
ngspice process, every loop starts from the operating point of the unbroken
channel given as nodesets, each round of the trim search runs up to three
codes side by side, and the three noise settings run side by side with each
.noise started from its own transient's operating point. Alone at tt the
stability bench went from 174 s to 64 to 113 s, noise from 262 s to 98 to
109 s and peaking from 137 s to 86 to 88 s (three workers each), with every
printed figure unchanged within its convergence noise. Putting all loop
breaks into one netlist was tried as well: its operating point failed gmin
and source stepping and ngspice fell back to a transient operating point
that gave a wrong loop, so each loop keeps a netlist of its own.

19. Comparator offsets larger than the levels
=============================================

Notes 19 and 20 describe a fourth cut of the peak detect-and-hold (commit
63ee683). Its sign-off run (.ci/run on a clean clone) met hold_error,
hold_error_mismatch and both level rows over the mismatch samples, but the
tracking loop read 0 degrees of margin at slow_cold (stability) and the
droop bench printed 0.11 mV, under what signoff accepts as millivolts
without an as_printed entry. The netlist was therefore taken back to the
third cut, which the channel simulated until the fifth cut (notes 21 to
23) brought the fourth back with its repairs.

The trigger (15 mV, 570 e) and re-arm (7 mV) levels were built-in offsets of
W 4 L 1 pfet_01v8_lvt pairs with finger ratios 3:4 and 7:8. Over the 8
mismatch samples at tt the trigger level spread from 2.8 to 25.9 mV and the
re-arm level from 1.1 to 18.5 mV, and in two samples a level was never
crossed (pdh_thresh), so channels missed events or never re-armed. Both
levels now come from one comparator of W 15 L 4 pfet_01v8 units, each an
instance of its own: 17 input units against 13 reference units for the
trigger and against 15 for re-arm, with two reference units switched
between the load diode and a dump diode. Its loads are L 80 strong-inversion
devices, and its output is taken in the current domain through a
common-gate stage so that the large input drains do not slow a short pulse.
Over the same 8 samples the trigger level lies at 14.90 to 15.82 mV and the
re-arm level at 6.25 to 7.14 mV, 0.32 and 0.30 mV at 1 sigma
(pdh_thresh, tt, 8 samples).

20. Peak decided late and held twice at 70 C
============================================

The peak comparator read the sense copy of the one-way device against 0.7
of its rest current, a margin of about 13 mV at its input, which its own
offset under mismatch could use up. It now decides at a quarter of the rest
current (about 50 mV at 27 C against about 8 mV at 1 sigma from the
comparator, the sense copy, its diode and the well follower), and a 20 fF
capacitor pulls its node down with s after the peak. At 70 C the one-way
device's L 0.5 gate replica was not saturated, its standing reverse current
rose twentyfold, and the fast_hot 40 us hold bench missed the 1000 e event
and held another twice. The one-way device and its replica are now L 2 at
0.25 nA per square, and a separate follow device (xfw) carries the two-way
following, so the hold node carries two PMOS diffusions in the bootstrapped
well. The tracking amplifier has one PMOS pair over the whole range, since
the hand-over of a complementary pair gave several millivolts of
level-dependent offset under mismatch. The held error ratio is now 0.22 to
0.57 over the corners at both settings (hold, tt, slow_cold and fast_hot)
and 0.40 to 0.71 over the 8 samples at 5 us.

The tracking loop is measured with 0.4 and 3.2 uA forced through the
one-way device at the baseline and at 0.9 V, and at rest only at 1.4 V. A
pulse near 1.4 V is at its top and draws little current, and the L 2 device
cannot pass 0.4 uA there with s at most 0.3 V below vdd.

21. Tracking amplifier and buffer out of range at the top
=========================================================

The 0 degrees of the fourth cut at slow_cold was not a compensation fault.
At 1.71 V and 0 C the PMOS input pairs of the tracking amplifier and of the
output buffer run out of tail headroom above about 1.2 V: with the input at
1.4 V the tracking tail sat at 1.702 V, 8 mV below vdd, and h settled 9 mV
below the input (operating point of the pdh_loop deck). The loop then has
no crossing. Each amplifier now has a weak NMOS pair (0.7 uA) besides its
PMOS pair, with a diode in its tail that keeps it off below about 0.8 V, so
the small events see the PMOS pair alone and the hand-over offset lands
where the 1% term of the hold limit dominates. The margins are 62.0 to
63.2 degrees for the tracking loop and 66.3 to 72.0 degrees for the buffer
over the three corners (pdh_track_loop and pdh_buffer_loop, schematic; at
1.4 V and slow_cold the tracking loop crosses at 43 kHz with 110 degrees).

22. Latches flipped within one simulator step
=============================================

In mismatch sample 1 of the hold bench (tt, 5 us) the ready, re-arm and arm
latches all set within one 24 ns step at 92.1 us, with no set input high,
while the level comparator's output was moving. The channel then held at
94 us with no event, and the readout voided the sample (two samples after
the first hold). A side of a latch carries 0.3 pF; at a 60 ns step that is
a conductance of 5 uS against the tens of microsiemens of the cross-coupled
NOR pull-downs, so a Newton iteration could land on the other state. The
latch (pdh_latch) now keeps strong set and reset devices but starves its
cross-coupled pull-downs to about 25 nA (an L 8 tail at vnb), so one step
cannot move a side far. The same sample then holds each event once
(hold bench rerun on its netlist), and the hold rows are met at every
corner and in every sample (the sign-off run named in the README). At tt the
fifth cut's figures moved as follows at half the step (signoff sim with
tscale 0.5, against a whole sign-off run of the same netlist at 1):
hold.error_ratio 0.448 to 0.455 at 5 us and 0.260 to 0.257 at 40 us,
chain.held_v 0.80443 to 0.80436 V, droop.droop_mv 0.0093 to 0.0091 mV,
power.power_uw 163.03 uW at both and startup.settle_us 12.47 to 12.71 us,
each well within a tenth of its limit.

23. Loop decks found the latches half-set
=========================================

With the starved latches the operating point of the pdh loop decks landed
with the hold latch half-way (q and qb both at 1.33 V at tt) and the hold
node pulled to -0.49 V by the forced charging current, so the tracking loop
had no crossing at tt and fast_hot. Nodesets on every latch and logic node,
nodesets from the end of a transient started from reset, stepping the
current up from an operating point at rest, and a resistor in place of the
forced current all left some case in a wrong state. The decks now hold the
latch outputs in the tracking state with sources of the bench (the loops run
through none of them), and each case starts its operating point afresh
(alterparam, then reset); carried over from the case before, the deck had
once settled on a state with no loop gain at tt, 0.9 V and 0.4 uA. The pdh
loops are two decks run as parallel workers (tracking, buffer), 18 to 36 s
each at a corner instead of 130 s for the joint deck.

24. Sign-off runs over five minutes under full load
===================================================

With signoff running eight benches at once and each command bench starting
three ngspice workers, 14 to 24 ngspice runs shared the 8 cores, and single
runs took up to 7.1 minutes (noise at slow_cold) in a whole sign-off
(signoff run -j 8 on the working tree, spec rows 1040 s). Two changes: the
sign-off (``make check``) sets ICEPEAK_WORKERS=1, so a command bench starts
its ngspice runs one after another and every run has a core of its own, and
an event run of the trim search and the noise gain ends 2.5 peaking times
after the event instead of 4. The latest peak the search can meet is code 7
at slow_cold, about 8.2 us or 1.6 peaking times: code 3 peaks at 6.36 us
there, and a time constant goes with the segment count, 18 at code 7
against 14 at code 3. The trim search now predicts its code from the
first run (code 3) by the segment counts and then steps to the neighbour
across the target, two or three event runs where the binary search took
three or four. In ``.ci/run`` on a clean clone of commit 3e218ee, with
nothing else running, the longest single runs were stability and noise at
slow_cold (209 and 208 s), the spec rows took 742 s and the whole of CI
14 min 10 s.

25. Baseline holder tail off by its mirrors
===========================================

The holder's slew after a pt_sel change was 4.3, 6.8 and 15.1 mV/ms at
slow_cold, tt and fast_hot (ptswitch, schematic), against the project's
8 mV/ms, and its tail carried 0.16, 0.24 and 0.46 nA where 0.1 nA was meant.
The tail is nb scaled down by a PMOS mirror of 1:25 and an NMOS mirror
of 1:40, both with L 1 diodes. With the copies' drains near vdd and their
diodes at a few hundred millivolts, drain-induced barrier lowering made them
1:14 and 1:18 at tt and 1:9 at fast_hot (operating point of the channel,
10 pA). Both mirrors now use L 4 units on both sides, 1:25 and 1:20, so the
tail is 0.13 nA at tt, 0.095 at slow_cold and 0.19 at fast_hot. The slew is
3.7 mV/ms at tt and 6.0 mV/ms at fast_hot (ptswitch; 6.02 at half the step),
and the baseline error stays at most 0.012 mV (baseline, fast_hot). The fit
of the recovery gives a settling time of 400 ms at tt and 270 ms at fast_hot
after a change, which the firmware must wait. This is the second recorded
attempt at baseline_slew (the first cut the tail to L 4, design note 15).

26. Input coupling in the drawn charge amplifier
================================================

Every femtofarad from in to out or vgf adds to Cf. In the first layout the
60 um met3 run of in, from the Mf drain at the array's centre to Cf, lay
over a 3 um met2 shield on vss, and the extraction (``signoff extract``)
still gave 4.8 fF from in to vgf: the run's fringe reached the vgf poly
past the shield's edges. The met4 top plate over Cf added 2.2 fF from in to
out, which Magic counts beside the capacitor itself. Two met3 guards on vss
now run either side of in, and Cf's top plate has a 0.8 by 0.6 um met4
contact. The extracted coupling is 0.32 fF to out and 0.22 fF to vgf, most
of the latter at the Mf drain's via stack. The input gate, which joins in
one level up, sits under Cf; the out track first passed under its fingers
(0.2 fF from gate to out) and now turns down before it, leaving 0.1 fF.

27. Latch-up distance in the feedback array
===========================================

Magic's full rules want every p diffusion within 15 um of an n tap (LU.3).
The 122 um unit strips had taps only at their ends. The array is now three
banks of 20, 21 and 20 rows with n-tap rows between them, each bank between
vgf bars of its own, and Mf in the middle of the centre bank.

28. Bias resistors of the drawn csa above their schematic value
===============================================================

Magic extracts a drawn 0.35 um high-resistance poly resistor as the kit's
res_high_po_0p35, which models 1111 Ohm/um at tt against 981 Ohm/um for the
generic res_high_po at w 0.35 that the schematics use (one 100 um resistor of
each, operating point at tt). With the segment ends, the drawn Rp and Rn of
the charge amplifier are 795 and 682 kOhm against 682 and 584 kOhm in the
schematic, so its fold node sits about 50 mV lower. The csa meets its
rows on the extraction (pm_csa_drawn 89.5 degrees at slow_cold, csa_loop;
the channel rows in the sign-off run named in the README), and no resistor
was redrawn. The shaper's divided resistors are sized with the generic model
as well and would come out about 13% higher once drawn, which its trim
cannot take at every corner; this is on the pending list for the shaper's
layout.

29. Loop break of the charge amplifier moved to its input gate
==============================================================

A flat extraction keeps no csa_amp inside the drawn cell, so the stability
bench could no longer break the loop at the amplifier's output. The input
device's gate is now the csa's port gate, joined to in one level up, and
both the channel's stability bench and the block's csa_loop break the loop
there, with the gate as the load side. At tt the channel's pm_csa is
93.3 degrees on the schematic with the new break and 95.6 degrees on the
extraction (stability, tt); broken at the output it was 92.5 to 94.5 degrees
over the corners (sign-off run of commit 3e218ee). csa_loop gives 85.5
degrees on the schematic at tt.

30. Peaking-time ratio spread under mismatch
============================================

Over the 8 mismatch samples the ratio of the peaking times lay at 7.69 to
8.41, with a standard deviation of 0.294 (3.6%), and three samples lay
above 8.4 (peaking, tt, 8 samples, schematic). The divider banks were taken
to explain about 1%. To find the rest, one device group at a time was made
free of mismatch in a scratch copy of the netlist, by multiplying its
``mult`` by 10^6: the kit divides the threshold spread by sqrt(l w mult),
and the instances and their draws stay as they were, so each sample's
change is that group's share. The following table gives the ratio over the
8 samples and the standard deviation of the change per sample (peaking, tt,
8 samples, schematic, every run with the trim search).

.. list-table::
   :header-rows: 1
   :widths: 40 25 15 20

   * - Group made ideal
     - Ratio over 8 samples
     - Std. deviation
     - Change per sample
   * - none (first landing)
     - 7.687 to 8.411
     - 0.294
     -
   * - divider banks, 12 and 82 units
     - 7.666 to 8.439
     - 0.298
     - 0.016
   * - divider outputs with their cascodes
     - 7.641 to 8.418
     - 0.248
     - 0.176
   * - turn mirrors
     - 7.603 to 8.263
     - 0.278
     - 0.167
   * - conveyor OTAs, bank cascodes, pt_sel gates
     - 7.740 to 8.380
     - 0.262
     - 0.141
   * - standing-current sources, bias and return copy
     - 7.750 to 8.518
     - 0.292
     - 0.057
   * - integrator and buffer opamps
     - 7.691 to 8.408
     - 0.292
     - 0.004

Poly resistors, capacitors, the baseline holder and the blocks outside the
shaper were not part of the sensitivity run.

The groups that mattered share one cause. At 5 us a divider unit carries
33 to 133 nA at rest and up to 0.5 uA in a 30000 e pulse, and its W 1 L 1
cascode then takes most of vcn, which stood at 0.59 V. The bank and output
units had 18 to 73 mV of drain voltage and worked in triode, so each divided
current followed its own cascode's threshold, a mismatch that the 40 us
setting, with eight times less current and 90 to 140 mV, does not share.
The turn mirrors likewise had 0.10 to 0.16 V at 5 us under vcp at vdd -
0.57 V. The triode units also shortened the 5 us peaking time by about 2%
against the 40 us one, which is why the 40 us section had needed only 82
units.

The vcn self-cascode first got a single W 0.42 L 20 lower device in place of
the W 1 L 8, and vcp's lower device became W 0.42 L 20, so vcn rose from
0.59 to 0.69 V and vcp fell to vdd - 0.8 V, which gives the turn mirrors
0.3 V at 5 us. These changes keep the instances, and so the draws of the
table, and the spread fell to 0.145 (7.83 to 8.28), with the 40 us section
at 86 units. That device gave no operating point at slow_cold, so the lower
device is now a stack of two W 1 L 20 devices: vcn is 0.68 V at tt and
0.70 V at slow_cold, the units keep at least 90 mV at 5 us at tt, and the
cascodes at least 0.2 V at 40 us. The added instance changes the draws of
every later one, and on the new draws the spread was 0.192, with one sample
at 8.51. There, making the turn mirrors ideal left 0.068, and making the
divider outputs, bank and bank cascodes ideal left 0.116. The turn mirrors
were therefore changed from lvt W 1 L 8 to standard-vt W 4 L 2 at the same
area, about half the threshold spread, which took the spread to 0.139 and
the ratio to 7.85. The 40 us section now has 88 units instead of 82 (the
return copy likewise), which centres the ratio near 8.

The triode units had also cut the 5 us gain: the shaper peak was 0.808 V at
5 us against 0.877 V at 40 us (code 3, tt). In saturation both are 0.886 V,
and the held amplitude rose to 0.883 V, above the 0.84 V of function_tt
(chain, tt). Rp_2 is therefore 9% lower (segments of 77.3 um in place of
85.2 um) and C2 9% larger (0.57 pF), which keeps its time constant and
brings the second integrator's gain from 3.82 to 3.48.

The following table gives the figures of the channel as it is now (peaking,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Run
     - Trim code
     - tpeak_5us
     - tpeak_40us
     - Ratio
   * - tt
     - 2
     - 5.054 us
     - 40.497 us
     - 8.014
   * - tt, 8 samples
     -
     -
     -
     - 7.876 to 8.235, std. deviation 0.127
   * - slow_cold
     - 0
     - 5.300 us
     - 41.897 us
     - 7.906
   * - fast_hot
     - 5
     - 4.916 us
     - 39.808 us
     - 8.097

The 8 sample ratios are 8.007, 8.181, 8.090, 7.937, 8.111, 8.235, 7.876 and
7.944. This is the second recorded attempt at the row; it now meets 7.6 to
8.4 at every sample. At half the step (tscale 0.5, tt) the three figures are
5.0531 us, 40.4964 us and 8.0142. The held amplitude is 0.79994 V at tt
(0.79985 V at tscale 0.5), 0.70213 V at slow_cold and 0.91598 V at fast_hot
(chain). The loop margins at tt are at least 54.7 degrees for the conveyors
and 63.6 degrees for the second integrator (stability). With the 5 us path
slower against its time constants, the trim sits at code 2 at tt instead of
3, and at slow_cold at code 0, the end of its range, 5.30 us against the
5 us target. The planted fault that shortens the 40 us section by 12 units
now goes from 90 to 78 units.

A live pt_sel change now moves the baseline by 116 to 132 mV instead of
about 275 mV. Before the holder's tail was mended (design note 25) it
slewed 4.1, 6.2 and 12.8 mV/ms at slow_cold, tt and fast_hot (ptswitch,
6.2149 mV/ms at tscale 0.5, tt); with both changes it slews 5.2 mV/ms at
fast_hot (ptswitch, extracted csa). The baseline error is 0.011 mV at most
at tt (baseline), and the ENC at tt is 144.3, 148.3 and 129.6 e for the
5 us, 40 us and 40 us at 1 pA rows (noise, schematic csa), against 142.1,
150.9 and 132.5 e before.

The merged channel (this change with the transmission-gate trim switches
of design note 31 and the drawn csa) gave 7.67 to 8.02 over the 8 samples
and 7.76 at slow_cold, close to the lower limit, so the 40 us section and
its return copy went from 88 to 90 units: 7.82 to 8.18 over the 8 samples,
7.97 at tt and 8.10 at fast_hot, and 7.99 at ff, 1.71 V and 70 C (peaking
and peaking_ff_1v71_70c, extracted csa).

31. Peaking-time ratio 7.43 at ff, 1.71 V and 70 C
==================================================

The crossing runs found a ratio of 7.43 at ff devices, 1.71 V, 70 C and
typical passives: the trim search chose code 1 for 5.05 us, and the 40 us
time was 37.51 us (peaking, commit 180baa8, schematic csa). Code 3 peaked
there at 5.61 us against 5.12 us at tt, while the csa and gain stage
outputs rose as at tt to within the 20 ns step, and the operating points of
the opamps and conveyors showed nothing near its limit.

Rp_2 ends at a2, which conveyor 2 holds at vbl, not at vref_s, so its trim
switches do not sit a few hundred millivolts above vss as the other strings'
do. vbl lies at 1.04 V at tt and at 1.17 V at this corner with pt_sel 0, and
at 0.89 and 1.00 V with pt_sel 1, since the bank ratios of the two settings
differ (note 15). The switches were NMOS devices with their gates at vdd;
at 1.71 V and vbl 1.17 V the switch on at code 3 read 58 kOhm (25 mV at
0.43 uA) with pt_sel 0 but 6 kOhm with pt_sel 1 (operating point of the
channel). That lengthened the second integrator at 5 us alone, and the trim
then shortened the 40 us time with it. Each trim switch is now a
transmission gate: a W 2 L 0.15 pfet_01v8 beside the NMOS device, its gate
on the trim bit itself.

The ratio at that corner is 7.98 on the schematic csa (code 2, 5.03 and
40.14 us) and 7.81 on the extracted one (code 1, 4.82 and 37.60 us; make
crossings, commit c4e5ce7). The following table gives the other corners
(peaking, extracted csa, commit 256b932).

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 20 25

   * - Corner
     - Trim code
     - tpeak_5us
     - tpeak_40us
     - Ratio
   * - tt
     - 2
     - 4.865 us
     - 38.41 us
     - 7.894
   * - slow_cold
     - 0
     - 5.188 us
     - 39.71 us
     - 7.654
   * - fast_hot
     - 6
     - 5.012 us
     - 40.05 us
     - 7.991

With the extracted csa the ratio was 7.76 at tt and 7.03 at ff, 1.71 V and
70 C before the change (peaking, and at the crossing in make crossings'
configuration, commit 180baa8); slow_cold is the subject of note 30. On the schematic csa the
change moved the ratio from 7.97 to 8.08 at tt, from 7.78 to 7.80 at
slow_cold and from 8.01 to 8.13 at fast_hot. The extracted csa adds about
0.16 us to the 5 us time at tt (code 3: 5.20 against 5.04 us), which is why
slow_cold stands 0.05 above the limit at the bottom code. The phase margins
at slow_cold and fast_hot are at least 84.8 and 85.7 degrees for the first
integrator, 67.2 and 64.7 for the second, 52.7 and 50.2 for the conveyors
and 89.7 and 89.6 for the baseline holder (stability, extracted csa), and
the ratio at ff, 1.71 V and 70 C moves by 0.0007 at half the step.

32. Held amplitude over 1.0 V at ss with low passives
=====================================================

The first crossing run gave a held amplitude of 1.0015 V at ss devices,
1.8 V, 27 C and low resistors and capacitors (chain, schematic csa), over
the function row's 1.0 V. The csa step was 108.6 mV there, 93.5 mV at tt
and 81.2 mV at ff with high passives. The step goes as 1/Cf, so an even
spread of the MIM capacitance is uneven in the step, and the low corner
gains more than the high one loses. On commit 180baa8 the same run gave
0.998 V on the schematic csa and 0.964 V on the extracted csa, which every
channel bench now simulates. After note 28 it is 0.939 V, and 0.653 V at ff
with high passives (make crossings, commit c4e5ce7, extracted csa); at tt
it is 0.775 V, inside the typical window, and at slow_cold and fast_hot
0.677 and 0.914 V (chain, extracted csa). No change was made for this case;
it stays in the sign-off as a row of its own.

33. Peaking time read from a false operating point
==================================================

On commit 180baa8 with the extracted csa, the peaking bench printed a ratio
of 8.15 at slow_cold (code 0, 5.20 and 42.37 us). The operating point of
its 40 us event run had failed gmin stepping and came from source
stepping, with csa_out at 1.69 V and vbl at 0.05 V. The shaper output still
stood 0.54 V above vref_s before the event and clipped near 1.66 V, so the
printed 40 us time was no peaking time. With note 28's netlist gmin stepping
converges there and the ratio is 7.65. Each event run now writes vref_s
beside the shaper output and fails when the baseline before the event lies
more than 20 mV from it; on commit 180baa8 the same run then ends with
that message instead of a figure (peaking, slow_cold, extracted csa).

34. Charge amplifier without bias for seconds after power-up
============================================================

From a dead supply the channel did not become ready at slow_cold with
0.1 pA of leakage: csa_out was at 0.067 V after 10 ms and 0.20 V after
1.9 s (ready_power, extracted csa). The vgf replica and its follower were
not the cause: vgr, vgf and the replica's drain d settled at 0.064, 0.075
and 0.517 V within 5 ms (tt: 0.212, 0.218 and 0.656 V within 10 ms). The
charge amplifier's own bias was. Its fold and sink gates pg and ng are coupled
to vdd and vss by their 1.8 pF filter capacitors, so they start at the
rails, and the back-to-back pseudo-resistors that should bring them to ib
and bn pass only the off-current of their reverse leg. At slow_cold pg
stayed at 1.697 V against 0.931 V on ib, and ng at 3 mV against 0.682 V
on bn, for the whole 0.19 s of the run; at tt pg fell only from 1.78 to
1.37 V in 0.29 s. With neither the fold source nor the sink conducting,
csa_out could not rise to turn Mf on, and the input, which the leakage had
pulled to -1.57 V while the supply was off, climbed 40 mV in 0.19 s. These
figures are from a 0.3 s copy of ready_power with more nodes saved, at
slow_cold and tt with 0.1 pA and the extracted csa.

Reset now joins pg to ib and ng to bn through two lvt NMOS switches
(W 1 um, L 1 um) in the charge amplifier, which takes reset as a ninth
port. In the same copy of the bench both gates reach their lines within
20 us, and the input is at its rest of 0.56 V by 0.5 ms. csa_out then
climbs as 0.1 pA charges Cf, from 0.18 V at 1 ms to 0.63 V at 0.2 s
(ready_power, slow_cold), and the baseline holder follows. Ready times
from a dead supply, to within 1 mV of the final value (ready_power,
extracted csa):

==========  =======  ========  =======
Corner      Leakage  Baseline  csa_out
==========  =======  ========  =======
slow_cold   0.1 pA   477 ms    219 ms
slow_cold   10 pA    418 ms    6.5 ms
tt          0.1 pA   349 ms    199 ms
tt          10 pA    313 ms    9.5 ms
fast_hot    0.1 pA   245 ms    304 ms
fast_hot    10 pA    225 ms    4.5 ms
==========  =======  ========  =======

The channel arms within 0.05 us of the last clear in every case. Before the
change the same bench gave 363 and 798 ms at tt and 0.1 pA, 356 and 402 ms
at tt and 10 pA, and at slow_cold and 0.1 pA a record that ended with
csa_out still rising by about 0.03 V/s. At half the time step, in a 1 s
record, the slow_cold baseline at 0.1 pA settles in 477.27 ms and csa_out
in 218.8 ms, against 477.3 and 219 ms in the 2 s record at the full step.

The switches sit in the n row of the drawn cell with a reset track in its
channel; DRC and LVS of the csa are clean (signoff run of the csa
configuration, drc and lvs), and the extraction couples reset to out by
0.32 fF. With reset low the channel rows hold (extracted csa, before and
after): held amplitude 0.77962 and 0.77979 V at tt, 0.68091 and 0.68446 V
at slow_cold, 0.92278 and 0.92299 V at fast_hot (chain), and supply power
162.53 and 162.54 uW (power, tt). The bias start-up is 13.5 us at slow_cold
(startup), since it has no csa. The ENC after the change is 132.8, 142.7
and 165.6 e rms at 5 us and 140.6, 147.5 and 169.6 e rms at 40 us at
slow_cold, tt and fast_hot (noise); at fast_hot it was 165.7 and 169.7 e rms
before.
The charge amplifier's phase margin is 94.0 deg at slow_cold, its lowest
(stability).

35. Small event missed after a large one at 40 us
=================================================

With the drawn csa and the shaper changes of notes 30 and 31 together, the
hold bench at slow_cold with pt_sel = 1 held three of its four events
(``.ci/run`` of commit 44691bc): 300 us after the 30000 e event the shaper
output still stood 8.8 mV above vref_s, above the re-arm level, so the
1000 e event that followed found the channel not ready. The tail is the
pole-zero residual. Mpz's K = 60 must equal 3 Cd / Cf, and the Cf of the
drawn csa is about 51.8 fF with the 1.3 fF that Mf adds and the coupling of
the drawn input, against the 50 fF that Cd was sized for. Cd is now 3.6%
larger (MIM 22.7 by 22.7 um). The same run gives an error ratio of 0.17 with
every event held (hold, slow_cold, pt_sel = 1, extracted csa); Cd 3.6%
smaller instead left the miss in place. The larger Cd raises the channel's
gain by the same 3.6%. At half the step the error ratio is 0.2185 against
0.1698 (hold, slow_cold, pt_sel = 1, tscale 0.5 against the sign-off run of
commit c700a9e), and at tt the peaking figures are 4.8997 us, 39.115 us and
7.9832 against 4.8999 us, 39.1159 us and 7.983 (peaking, tt, extracted
csa), each within a tenth of its limit.

36. Runs over five minutes with the extracted csa
=================================================

With the extracted csa the channel is a matrix of about 5500 equations.
In the sign-off run of commit c700a9e the noise bench took 358 to 447 s a
corner and the peaking bench 309 s at fast_hot, and on a slower machine of
eight cores the hold bench's mismatch samples and its 40 us run at fast_hot
took over 7 minutes each. Three causes added up. First, every run of the
channel found its operating point from scratch, and ngspice needs about
4400 Newton iterations for it (dynamic gmin stepping fails at its last
step, and true gmin stepping then converges), about half of a 5 us event
run. The trim search, the noise bench's three settings and the stability
bench's four operating points each paid it again. Second, Sparse 1.3 spent
a quarter of each transient factoring and stamping the matrix. Third, the
event runs stepped at tp/250, while their figures moved by parts in ten
thousand when that step was halved (note 17). The noise bench repeats the
peaking bench's trim search, since benches share no results.

Every transient of the channel in the command benches and the hold bench
is now integrated by KLU, started from an operating point as nodesets. KLU
is never left to find an operating point itself, because its gmin stepping
failed where Sparse's converged: on the chain deck at slow_cold both gmin
steppings and source stepping failed, and ngspice ran its transient op for
more than 8 minutes. A run's operating point comes from another run of the
same pt_sel setting, or from an operating point run of its own with Sparse
(``channel.operating_point``, ``decks.run``). The KLU run has gmin and
source stepping turned off, and a run whose log shows any stepping or the
transient op is made again, first from its own Sparse operating point and
last with Sparse alone, as before. The hold deck is unchanged and is run
this way by ``benches/hold.py``.

Within a bench, later runs of one pt_sel start from the first run's
operating point: the trim search's later codes from its first, the noise
bench's 5 us setting from the search's run at the chosen code and its
40 us setting at 1 pA from the one at 10 pA, and the stability bench's
operating points at 0.1 and 10 pA from the one at 1 pA. Newton's method
then converges in about ten iterations, once the static pins and the
shaper's nodes at a rail (its trim and pt_sel decode) are left out of the
nodesets. With those nodes in, or from the other pt_sel setting, it fails
and ngspice steps gmin again. At fast_hot the 10 pA setting at 5 us does
not converge from the 1 pA point and takes the fallback.

The event runs step at tp/100 and the chain deck at 50 ns. The crossing
rows stand before the project rows in the configuration, so that signoff,
which queues its runs in row order, starts their long peaking run before
the short ones.

The following table gives the wall time of single runs (``signoff sim``,
one run a worker, extracted csa) before, on commit 033d3da, and after, on
commit 235503e. The before and after run of each line were started
together, so that both met the same load, since other work shared the
machine (load average 2 to 10 during these runs).

=============================  ==========  ==========
Run                            Before      After
=============================  ==========  ==========
noise, fast_hot                371 s       224 s
peaking, fast_hot              281 s       163 s
hold, tt, 5 us                 233 s       144 s
hold, fast_hot, 40 us          259 s       188 s
stability, fast_hot            408 s       355 s
chain, tt                      164 s       88 s
=============================  ==========  ==========

At the other corners, in runs that did not start together, noise took 333
and 361 s before and 172 and 182 s after (slow_cold, tt), peaking 252 and
307 s before and 113 and 126 s after, the hold bench 241 to 422 s before
and 151 to 189 s after at the six corner and setting points, stability 346
and 292 s before and 183 and 218 s after, the peaking bench's mismatch
samples 181 to 202 s before (samples 1 to 3) and 102 to 134 s after
(samples 1 to 8), and the hold bench's mismatch samples at 5 us 216 to
240 s before and 150 to 215 s after. The stability bench is now the
longest run. It is 22 ngspice runs in turn, and each of its 16 loop runs
spends about 3.5 of its 5 s reading and expanding the netlist.

The figures whose step changed were run again at half the step
(``--at tscale=0.5``), at the commit above, with the results in the
following table.

================================  =========  ===========  ================  ================  =========
Figure                            Corner     Step         tscale 1          tscale 0.5        Tenth
================================  =========  ===========  ================  ================  =========
peaking.tpeak_5us_us              tt         50 ns        4.9003 us         4.8999 us         0.2 us
peaking.tpeak_5us_us              slow_cold  50 ns        5.4963 us         5.4959 us         0.2 us
peaking.tpeak_5us_us              fast_hot   50 ns        5.1293 us         5.1288 us         0.2 us
peaking.tpeak_40us_us             tt         0.4 us       39.1189 us        39.1162 us        1.6 us
peaking.tpeak_40us_us             slow_cold  0.4 us       43.6370 us        43.6340 us        1.6 us
peaking.tpeak_40us_us             fast_hot   0.4 us       41.5939 us        41.5908 us        1.6 us
peaking.ratio                     tt         tp/100       7.9829            7.9831            0.08
peaking.ratio                     slow_cold  tp/100       7.9393            7.9394            0.08
peaking.ratio                     fast_hot   tp/100       8.1090            8.1092            0.08
peaking_ff_1v71_70c.ratio         fast_hot   tp/100       7.9969            7.9972            0.08
noise.enc_5us_e                   tt         50 ns        142.84 e          142.87 e          20 e
noise.enc_5us_e                   slow_cold  50 ns        135.81 e          135.83 e          20 e
noise.enc_5us_e                   fast_hot   50 ns        170.16 e          170.18 e          20 e
noise.enc_40us_e                  tt         0.4 us       142.80 e          142.82 e          20 e
noise.enc_40us_e                  slow_cold  0.4 us       141.86 e          141.87 e          20 e
noise.enc_40us_e                  fast_hot   0.4 us       165.66 e          165.68 e          20 e
noise.enc_40us_1pa_e              tt         0.4 us       126.73 e          126.74 e          10 e
noise.enc_40us_1pa_e              slow_cold  0.4 us       123.75 e          123.76 e          10 e
noise.enc_40us_1pa_e              fast_hot   0.4 us       150.76 e          150.78 e          10 e
chain.held_v                      tt         50 ns        0.79533 V         0.79521 V         4 mV
chain.held_v                      slow_cold  50 ns        0.70207 V         0.70202 V         4 mV
chain.held_v                      fast_hot   50 ns        0.90681 V         0.90660 V         4 mV
chain_ss_rc_low.held_v            slow_cold  50 ns        0.91543 V         0.91517 V         4 mV
================================  =========  ===========  ================  ================  =========

The hold bench keeps its step. With KLU its error ratio is 0.4107 and
0.2499 at tt (5 and 40 us), 0.4789 and 0.1741 at slow_cold and 0.4708 and
0.5884 at fast_hot, against 0.4094, 0.2518, 0.4791, 0.1698, 0.4708 and
0.5889 with Sparse, and over the 8 samples it lies at 0.3478 to 0.595
(sample 5) against 0.3471 to 0.5941, so the samples draw the same
mismatch. The stability margins are unchanged to 0.01 degree at every
corner. Before an event the shaper baseline of a run started from another
run's operating point can differ by up to 0.7 mV from that of a run
solved from scratch (5 us, fast_hot, code 5), within the 0.9 mV that
ngspice's relative tolerance of 1e-3 leaves on the holder's node, and the
figures are measured from that baseline. Waveforms and latch states (rdy,
ok, arm, hq) of the hold bench at tt and 40 us, and of the chain and event
runs, lie on top of those before.

Several other changes were tried and left out. Saving only the written
nodes (``.save``) and skipping the first Newton attempt (``noopiter``)
gained nothing measurable on a 5 us event run. A gmin factor of 100 and
larger iteration limits (itl1 1000 with nodesets, itl2 200 and 500) did not
shorten the operating point, and itl2 500 made it four times longer.
Spice3 gmin stepping (gminsteps 10) failed. KLU selected in the plain decks
gave the chain deck at slow_cold no operating point, so every deck keeps
Sparse (a test holds this), and KLU is selected only by runs that start
from nodesets. The records of the hold and chain decks were not shortened
after their last read, because the time after the read checks that no
hold follows the re-arm. ngspice has no largest step that varies within a
run, and a comb of breakpoints would shorten the steps after each of them.

37. Reads started with no hold by the bench read model
======================================================

The microcontroller model of the benches counts the time of a read on tm, a
1 pF node charged at 1 uA, and opens its clear, sample and empty windows at
fixed values of tm. Its current was on while hold stood above 0.9 V or tm
above 0.02 V. Once arm had fallen tm floated, and at any step over 20 ns
both the idle state (0 V, 0 A) and the counting state (0.2 V after a
0.2 us step) solve the integrated equation. The solver could then land on
the counting state with no hold, and nothing would stop the count. A copy
of the hold bench with its first event alone (30000 e, pt_sel = 1, 10 pA,
fast_hot, largest step 0.2 us, commit 033d3da, extracted csa) started a
read 4.2 us after the event while hold stayed below 0.1 mV. Its clear,
from 67.7 to 87.7 us, fell on the rising pulse, and the event was never
held. At a 0.3 us step the same deck held the event at 98.2 us. The design
review of the third landing reports the same case (R28).

The count now starts on a rising edge of hold after arm. A level of hold
between 0.89 and 0.91 V (0 to 1) charges a node run to its rise above the
lowest level since arm fell. run therefore needs an edge, stays set when
hold falls at clear and is emptied only by arm, and tm counts while run is
above one half. Every source of the counter depends on its own node only
through negative feedback, so each step has one solution. pdh_hold,
pdh_droop and pdh_seq carried copies of the old counter and now use the
same one.

The read model has a deck of its own among the test cases (mcu_read),
which the Python tests run in ngspice. Before the first hold it gives two
arm pulses and three glitches on hold, which a diode clamp holds at 0.58 V
and whose source has no breakpoints. Then come two holds, one that falls
with clear and one of 0.3 us with a bounce 10 us later and no arm in
between, and two more arm pulses. The test matches every clear, sample and
empty window to the first hold edge after each fall of arm, within one
largest step, and checks each ADC sample against the driven output. The
reads found are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Counter
     - 20 ns
     - 0.2 us
     - 0.5 us
     - 1 us
   * - started on its own voltage
     - 2 reads
     - 2 reads, 3 with no hold
     - 2 reads, 3 with no hold
     - 2 reads, 1 with no hold
   * - started on an edge of hold
     - 2 reads
     - 2 reads
     - 2 reads
     - 2 reads

With the new counter the single-event deck holds the event at 98.2 us at
both steps, and the read starts on that hold (fast_hot, commit 3a83d50,
extracted csa). A copy of the hold bench that also writes clear and arm
shows every read starting on its hold (tt, both settings, commit 3a83d50,
extracted csa). The sample window opens 0.99 to 1.00 us and clear 3.49 to
3.50 us after the hold edge at 5 us, and 0.98 to 1.01 us and 3.44 to
3.50 us at 40 us, where the largest step is 0.3 us. Hold falls with clear,
and the pedestal read is the only window without a hold. The bench figures
before and after the change are given in the following table (tt, commits
033d3da and 3a83d50, extracted csa in the channel benches, schematic pdh
in pdh_seq and pdh_hold).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - chain.held_v
     - 0.79519 V
     - 0.79519 V
   * - hold.error_ratio, 5 us
     - 0.4094
     - 0.4090
   * - hold.error_ratio, 40 us
     - 0.2518
     - 0.2521
   * - droop.droop_mv, 70 C
     - 0.0086 mV
     - 0.0086 mV
   * - pdh_seq.lockout_holds, holds_count
     - 0, 1
     - 0, 1
   * - pdh_seq.rearm_us
     - 47.535 us
     - 47.535 us
   * - pdh_seq.read_raw_error_mv
     - 0.6306 mV
     - 0.6309 mV
   * - pdh_hold.error_ratio
     - 0.40985
     - 0.40944

The droop bench drives its own windows and uses only the ADC model, so its
figures cannot move. The others moved by at most 0.0004 of a ratio, within
the convergence noise of notes 17 and 22.

38. Block decks integrated by the trapezoidal rule
==================================================

csa_step, gain_step, shaper_pulse, pdh_hold and pdh_droop still ran with
the trapezoidal rule, at the largest step that ngspice takes by default,
which is the print step. Each now sets ``method=gear`` and gives its
largest step as the fourth argument of its transient, scaled by
``tscale``. csa_step, gain_step, shaper_pulse and pdh_hold keep the steps
they had (2 ns, 1 ns, 20 ns and 10 ns). pdh_droop took 26 minutes at
20 ns, and at half of that step it had not ended after the 30 minutes that
signoff allows a run, so its largest step is now 0.2 us. At 20 ns with Gear
it gave 0 and 0.0053 mV of droop.

On the schematic csa, csa_step ends with a time step too small at tt under
either rule (at 96 ns with the trapezoidal rule and at the first step with
Gear's), before and after the change. It runs on the extracted csa, in the
channel's configuration as make crossings runs it, and its figures below
come from there. Every other deck ran in the block configuration of make
blocks (schematics).

Each figure was run once at half the step. The figures before the change
(commit 033d3da), with Gear's method (commit afe2214, and 42ef506 for
pdh_droop) and at ``tscale = 0.5`` are given in the following table (tt).
The error ratio and the droop figures are held to a tenth of the limits of
the hold and droop rows, 0.1 and 0.8 mV. The other figures have no limit,
and each moved by at most 0.6% of its value at half the step, the largest
being err_3000_mv (0.0026 mV).

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Figure
     - Largest step
     - Trapezoidal
     - Gear
     - Gear, half step
   * - csa_step.step_mv_0p1pa, _10pa (extracted csa)
     - 2 ns
     - 92.050, 92.054 mV
     - 92.052, 92.055 mV
     - 92.054, 92.058 mV
   * - csa_step.rise_ns_0p1pa, _10pa
     - 2 ns
     - 340.16, 339.46 ns
     - 340.16, 339.46 ns
     - 340.17, 339.47 ns
   * - csa_step.droop_mv_0p1pa, _10pa
     - 2 ns
     - 0.0317, 0.0298 mV
     - 0.0317, 0.0301 mV
     - 0.0317, 0.0301 mV
   * - csa_step.ipz_pa_0p1pa, _10pa
     - 2 ns
     - 6.0213, 600.52 pA
     - 6.0216, 600.52 pA
     - 6.0198, 600.52 pA
   * - gain_step.step_mv
     - 1 ns
     - 287.908 mV
     - 287.908 mV
     - 287.908 mV
   * - gain_step.rise_ns, settle_ns
     - 1 ns
     - 118.672, 381.966 ns
     - 118.672, 381.978 ns
     - 118.669, 381.970 ns
   * - gain_step.tail_mv, overshoot_pct
     - 1 ns
     - 0.025 mV, 1.5293 %
     - 0.025 mV, 1.5304 %
     - 0.025 mV, 1.5293 %
   * - shaper_pulse.shp_amp_v
     - 20 ns
     - 0.917232 V
     - 0.917234 V
     - 0.917231 V
   * - shaper_pulse.tpeak_us
     - 20 ns
     - 5.18709 us
     - 5.18831 us
     - 5.18711 us
   * - pdh_hold.error_ratio
     - 10 ns
     - 0.40985
     - 0.41105
     - 0.41120
   * - pdh_hold.err_30000_mv, err_1000_mv
     - 10 ns
     - -2.6212, -0.3249 mV
     - -2.6262, -0.3280 mV
     - -2.6283, -0.3295 mV
   * - pdh_hold.err_10000_mv, err_3000_mv
     - 10 ns
     - -1.0943, -0.5128 mV
     - -1.0975, -0.5137 mV
     - -1.0979, -0.5163 mV
   * - pdh_hold.pedestal_mv, vref_kick_mv
     - 10 ns
     - 1.7272, 1.7603 mV
     - 1.7272, 1.7565 mV
     - 1.7273, 1.7552 mV
   * - pdh_droop.droop_30000_mv, droop_1000_mv
     - 0.2 us (20 ns before)
     - 0.017, 0.0075 mV
     - 0.007, 0.0049 mV
     - 0.001, 0.0049 mV
   * - pdh_droop.droop_mv
     - 0.2 us (20 ns before)
     - 0.017 mV
     - 0.007 mV
     - 0.0049 mV

Figures taken before the event or from the operating point, noise and DC
sweep did not move (csa_step out_dc_v, in_dc_v and idd_ua, the gain
stage's gain, range, INL and noise, the shaper's base, x, v1, vbl and
supply current). pdh_hold counted 4 holds in every run. The pdh_hold and
pdh_droop figures after the change also include the read counter of
note 37, which alone moved error_ratio from 0.40985 to 0.40944.

The crossings (make crossings, commit c4e5ce7) took twelve of their block
figures from these decks with the trapezoidal rule: the csa step, rise time
and supply current, the gain, settling time and overshoot of the gain
stage, the shaper's amplitude, peaking time and vbl, and the pdh's error
ratio, holds and kick on vref. They were not run again.

39. Baseline below its level long after a large event
=====================================================

After a 30000 e event at 40 us and 10 pA the shaper output stood 9.7 mV
below its level 7 peaking times later at fast_hot, and 22.1 mV below it at
5 peaking times. At 5 us it sat 3 to 5 mV above its level from 7 to 20
peaking times (recovery bench on commit 033d3da, extracted csa; the figures
at fixed times below are in nominal peaking times, 40 or 5 us). The hold
bench could not see it, because it compares the held value with the
shaper's own peak.

Each suspect was taken away in turn in a copy of the recovery run at
fast_hot, pt_sel = 1 and 10 pA, as given in the following table (shaper
output less its level before the event, in mV). A node was frozen by a 1 F
capacitor, which leaves its operating point unchanged.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Run
     - 5 tp
     - 7 tp
     - 10 tp
     - 25 tp
   * - as built
     - -22.14
     - -9.70
     - -1.11
     - -0.49
   * - baseline holder frozen (vbl)
     - -21.62
     - -9.12
     - -0.41
     - +0.31
   * - vref_s and vref_g frozen
     - -21.51
     - -9.17
     - -1.00
     - -0.37
   * - pdh on a reference of its own
     - -21.99
     - -9.46
     - -0.98
     - -0.36
   * - csa filtered gates, cascode bias and ib frozen
     - -23.68
     - -9.80
     - -0.76
     - -0.54
   * - Mpz as an exact 60 times copy of Mf's drain current, drains held
     - -22.38
     - -9.54
     - -1.08
     - -0.49
   * - vgf frozen
     - -17.70
     - -6.71
     - -0.95
     - -0.74
   * - Cd 3% smaller
     - -10.60
     - -6.20
     - -1.54
     - -0.68
   * - Cd 6% smaller
     - +0.83
     - -2.85
     - -1.98
     - -0.86

The references, the pdh, the charge amplifier's filtered bias and the
current ratio of Mf and Mpz at large signal (their drains at different
voltages included) each move the tail by less than 0.6 mV. At tt and 5 us
(with Cd of note 40's 20.25 cells) the same holds: the tail at 7 peaking
times was +5.18 mV as built, +5.21 with the csa's bias frozen, +5.02 with
the exact Mpz copy, +4.91 with the references frozen and +4.86 with the
gain stage's reference buffer replaced by a source. The baseline
holder leaves the baseline 0.6 to 0.9 mV low for the rest of the record,
because its pair is held at full tail for the 150 us of the pulse. The
pole-zero match carries the rest, for three reasons.

First, the ratio 3 Cd / Cf moved with the capacitor corner. The kit's MIM
capacitance is an area term on the drawn size widened by an edge term, so
a 22.7 um square and the csa's 4.85 um Cf do not scale together: Cd / Cf
is 3.1% above its typical value at low capacitance (fast_hot) and 2.8%
below it at high capacitance (slow_cold). The tail was -9.7 mV at fast_hot,
-7.7 mV at tt and +3.6 mV at slow_cold.

Second, the charge amplifier's own recovery undershoots by 16% of its step
for a small event and by 30% for 30000 e, and returns only after about 20
peaking times at 40 us. Mf and each Mpz unit are three L 20 um segments in
series, and the model gives each inner node of the stack about 40 fF, which
the picoampere channel current recharges slowly. One unit with its source
and well stepped by 20 mV at fast_hot (gate and drain held) carried 9.99 pA
before the step, 9.67 pA 20 us after it and 15.6 pA only after 290 us,
while a single L 20 device took its new current at once. Mf thus answers
the output step late, and the charge amplifier's discharge loop rings.
Mpz copies Mf exactly (table above), so the ringing reaches the shaper only
through the remaining mismatch of the pole-zero ratio, but it turns that
mismatch into a tail whose sign changes with time: at 40 us and fast_hot a
smaller Cd raised the tail at 7 tp and lowered it at 15 tp, and no single
value nulls both.

Third, Mf and Mpz couple 22 pF of gate to well between csa_out and vgf.
A 30000 e event lifts vgf by 67 to 80 mV, and the vgf follower pulls it
back within about 15 us. The 0.1 uA that this draws through csa_out holds
the input about 0.5 mV low, and the charge so parked on the input's 0.6 pF
(6% of the event) reaches the output later, as vgf settles. It is signal to
the shaper, which the pole-zero current does not cancel, and at 5 us it is
the positive tail that no value of Cd moves. A 3000 e event gives a tenth
of it scaled to 30000 e.

The first cause is mended: Cd is made of twenty of the csa's own Cf cells
and one 2 um cell, so the ratio no longer moves with the MIM corner. The
count was chosen from a sweep of 19.75, 20.25 and 20.75 cells at every
corner at 10 pA, at which the tail at 40 us was least. The second and third
lie in the drawn charge amplifier's feedback array, which this change does
not redraw. The recovery row stays on the pending list with the figures in
the next table and the three attempts of note 40.

40. Baseline recovery row, three attempts
=========================================

The row baseline_recovery holds the shaper output within 1.5 mV of its
level before a 30000 e event read at minimum timing, from 7 to 25 peaking
times after it, at both settings, 10 pA and 0.1 pA and every corner. Its
bench (recovery) runs the channel at trim code 3, so the window counts the
event's own peaking time, taken from the same waveform: code 3 peaks at
6.9 us at 5 us and 55 us at 40 us at slow_cold, and at 4.5 and 36 us at
fast_hot. The figures below are the largest distance in that window, in mV,
on the extracted csa.

Attempt 1 built Cd from the csa's Cf cell (note 39) and swept the cell
count, with the baseline holder and the vgf follower as built, at 10 pA.
The slow_cold records of this sweep end at 19 peaking times.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Case
     - Single MIM
     - 19.75 cells
     - 20.25 cells
     - 20.75 cells
   * - tt, 40 us
     - -5.49
     - -2.13
     - -2.21
     - -4.80
   * - slow_cold, 40 us
     - -1.25
     - -1.22
     - -1.16
     - -3.23
   * - fast_hot, 40 us
     - -13.35
     - -2.96
     - -3.16
     - -7.31
   * - tt, 5 us
     - +3.29
     - +4.91
     - +3.45
     - +3.20
   * - slow_cold, 5 us
     - +2.17
     - +3.44
     - +2.22
     - +2.28
   * - fast_hot, 5 us
     - +4.66
     - +6.86
     - +5.14
     - +4.13

The 40 us cases improve fourfold at fast_hot, and the 5 us cases hardly
move, since their tail comes from the vgf coupling (note 39). 20.18 cells
are kept.

Attempt 2 changed the vgf follower in the bias block, with 20.25 cells.
Its tail cut tenfold (W 0.42 in place of W 4, about 13 nA) lowers the pull
through csa_out and gave +1.06 at tt and 5 us, but -2.87 at fast_hot and
40 us (+5.75 at 7 peaking times), because vgf now returns late and the
discharge loop of the charge amplifier rings deeper (csa_out 45 mV below
its level instead of 32 mV). 40 pF more on vgf keeps vgf from following
csa_out and gave +2.77 and -2.30, but the charge amplifier then charges
the 22 pF itself during the rise, and the 5 us peaking time grew from 5.63
to 6.45 us at tt, which the ratio of the peaking times cannot take. Both
together gave +1.44 and -1.70 with the same growth, and tails of about 40
and 25 nA gave +2.76 and +2.00 at tt, 5 us and -2.82 and -2.66 at fast_hot,
40 us (with attempt 3's holder). None was kept.

Attempt 3 halved the baseline holder's tail (1/1000 of nb), with 20.18
cells. Over the twelve cases it gave 3.66 and 4.17 mV at tt and 5 us (10
and 0.1 pA), 1.60 and 0.49 mV at tt and 40 us, 5.38 and 6.60 mV at
fast_hot and 5 us, and 2.28 and 0.63 mV at fast_hot and 40 us. It removes
about 0.45 mV at fast_hot and 40 us but leaves the row unmet, and it
doubles the holder's share of the wait after power-up and after a pt_sel
change (the ready records were not rerun), so it was not kept.

A scratch copy of the channel with the schematic csa whose feedback units
are each two single L 20 um legs (40 um2 of gate, a third of what matching
asks of Mf) gave -1.12 mV at fast_hot and 40 us, of which about 1 mV is
the holder, and -1.37 mV at tt and 5 us, the only two cases run. A
feedback unit without inner nodes is therefore the likely repair, but the
drawn array would have to be redrawn with it within the area and
drain-leakage budgets of Mf (design review, R5 and R6), which is left to
the charge amplifier's next layout. The row and
the pending item pz-residual stay on the pending list.

The channel as landed (20.18 cells, holder and vgf follower as built)
gives the following at steps of tp/50 and tp/100 (recovery, extracted
csa). Halving the step moved no figure by more than 0.05 mV. The bench
runs at tp/25, which at fast_hot gave +5.36 and -2.64 mV at 10 pA and
+6.47 and -0.98 mV at 0.1 pA (5 and 40 us), within 0.1 mV of tp/50, a
fifteenth of the limit.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Case
     - 10 pA, tp/50
     - 10 pA, tp/100
     - 0.1 pA, tp/50
     - 0.1 pA, tp/100
   * - tt, 5 us
     - +3.62
     - +3.62
     - +4.16
     - +4.16
   * - tt, 40 us
     - -1.86
     - -1.86
     - -0.85
     - -0.85
   * - slow_cold, 5 us
     - +2.36
     - +2.36
     - +2.71
     - +2.72
   * - slow_cold, 40 us
     - -0.92
     - -0.92
     - -1.05
     - -1.05
   * - fast_hot, 5 us
     - +5.35
     - +5.35
     - +6.57
     - +6.62
   * - fast_hot, 40 us
     - -2.65
     - -2.65
     - -0.98
     - -1.00

41. vgf replica loop short of phase margin
==========================================

The replica loop that sets vgf had 33.2 degrees of phase margin at tt in
the channel (stability on commit 93c6ad1, tt, extracted csa, loop broken at
xfol's gate), against at least 45. No row measured it, because the
stability bench broke only the loops of the signal path. The row
pm_vgf_replica now breaks it at both leakage ends and every corner. On the
bias block alone, with its four current outputs loaded by diodes and 22 pF
on vgf, a 0.4 pA step into d made vgr overshoot its final change by 66% at
tt, 46% at slow_cold and 23% at fast_hot, and ring for about 4 ms.

The replica's three L 20 um devices in series carry 8 pA, so its
transconductance is about 0.2 nS, and node d carried only the 5 um MIM xcd
and the device parasitics, about 0.1 pF. The loop crossed over near 340 Hz.
There the inner nodes r1 and r2 of the replica, which the same picoamperes
recharge, still add phase. The replica's gm and the current into its inner
nodes scale together, so only the capacitance at d against that at r1 and
r2 sets the margin.

xcd is now 12 by 12 um (0.3 pF), which puts the crossover near 100 Hz. Its
size came from a sweep on the bias block alone, broken the same way, in a
scratch copy of the stability bench's break that is not kept in the
project. The sweep is given in the following table (phase margin in
degrees, crossover in brackets).

=============  ===========  ===========  ===========
xcd            tt           slow_cold    fast_hot
=============  ===========  ===========  ===========
5 um, before   33.2 (342)   40.9 (285)   65.9 (237)
8 um           54.6 (189)   61.5 (150)   78.6 (152)
10 um          64.3 (133)   69.9 (104)   85.1 (115)
12 um          70.9 (97)    75.4 (76)    90.1 (89)
14 um          75.5 (74)    79.0 (57)    93.9 (70)
20 um          82.8 (38)    84.6 (29)    100.8 (39)
=============  ===========  ===========  ===========

12 um is the smallest size swept that keeps 10 degrees over the plan's 60
at tt. With it the 0.4 pA step overshoots by 0.7%, 0% and 0.04% and
settles within 5% in 2.5, 3.9 and 2.0 ms (tt, slow_cold, fast_hot). From a dead supply vgf comes within 1 mV
of its final value in 4.6, 9.6 and 5.6 ms, against 9.2, 6.2 and 2.5 ms
before, and at tt d no longer overshoots to 1.04 V and falls back at 8 pA.
These figures are from the same scratch runs of the bias block alone.

At fast_hot the loop's DC gain is 3, against 113 at tt and 150 at
slow_cold, because d sits only 33 mV below r2 there and xr3 leaves
saturation. Its margin there is the largest of the three corners. This
was not changed.

In the channel the row gives 70.91, 75.32 and 90.14 degrees at tt,
slow_cold and fast_hot, the same at 0.1 and 10 pA (sign-off run of commit
8d0510a, extracted csa). Every other row holds at each corner where it
held. The figures that the replica loop reaches are given in the following
table, from the sign-off runs of commits e36e357 (before) and 8d0510a
(after), extracted csa.

==================================  ==================  ==================
Figure                              Before              After
==================================  ==================  ==================
startup, slow_cold                  13.50 us            13.503 us
pm_csa, lowest                      94.02 deg           94.02 deg
pm_csa_drawn, lowest                89.43 deg           89.43 deg
function_tt                         0.77766 V           0.77768 V
enc_5us, enc_40us, fast_hot         176.22, 171.05 e    176.21, 171.04 e
hold_error, worst                   0.5654              0.5668
hold_error, least                   0.1672              0.2375
hold_error_mismatch, worst          0.5086              0.5092
baseline_recovery, worst            6.4697 mV           6.4586 mV
==================================  ==================  ==================

The least hold error is slow_cold at 40 us in both runs. Its move comes
from the read model's sample window, which ends on a time point of the
0.3 us step, and not from the circuit: at half the step the same case
gives 0.2188 before and 0.2190 after (hold, slow_cold, pt_sel = 1,
``--at tscale=0.5``, commits 0342c2b and 8d0510a). The worst
baseline_recovery case, fast_hot at 5 us and 0.1 pA, gives 6.5799 mV at
half the step, 0.12 mV from the sign-off figure, and the startup row
13.609 us at slow_cold, 0.1 us from it.

The ready times from a dead supply (make ready's power-up bench, 40 us,
extracted csa) are given in the following table, before on commit 0342c2b
and after on commit 8d0510a, as baseline wait and csa_out wait in ms.

==========  =======  ==============  ==============
Corner      Leakage  Before          After
==========  =======  ==============  ==============
tt          0.1 pA   336.69, 199.22  336.67, 200.51
tt          10 pA    300.35, 9.46    300.36, 5.19
slow_cold   0.1 pA   460.56, 210.22  460.56, 207.57
slow_cold   10 pA    400.00, 6.49    399.99, 9.75
fast_hot    0.1 pA   237.70, 304.05  237.68, 303.93
fast_hot    10 pA    217.80, 4.54    217.80, 5.77
==========  =======  ==============  ==============

The charge amplifier's own settling at 10 pA follows vgf's, and the wait
before a read is set by the baseline holder as before.

The two loop runs that the row adds took 23 s of the stability bench's
555 s at fast_hot in the sign-off run of commit 8d0510a, against 306 s in
that of commit e36e357. One loop run of that bench (loop1 at tt, rerun
alone from the sign-off run's folder) takes 9.4 s on this machine against
about 5 s in design note 36, so most of the growth is the machine's.
