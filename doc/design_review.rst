=============
Design review
=============

The plan was reviewed before any circuit was designed, and a second review
of the plan and the specification followed. Each finding below is a failing
case worked by hand; the table gives its severity, the fix taken into the
design, and the run that covers it today. Status is that of the last
sign-off run named in the README.

1. First review
===============

The first review found the following cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 40 us a 30000 e pulse is still at 77% of its peak when clear falls
       at minimum timing; the channel re-arms on its own tail and holds
       ghosts.
     - blocks
     - Re-arm interlock: after clear the hold node follows both ways until the
       re-arm comparator is low.
     - hold at pt_sel = 1 (minimum timing; a hold it did not cause voids the
       run)
   * - R2
     - Mpz's DC current and the amplifier offsets lift the 40 us baseline by
       about 124 mV.
     - blocks
     - Baseline holder: a slow integrator sets conveyor 2's reference, which
       the baseline follows one to one at DC.
     - chain (0.1 pA), hold (10 pA), pm_baseline
   * - R3
     - A 400 e threshold gives 21 false holds per second at 40 us.
     - costs margin
     - Trigger at 570 e; offsets within 60 e at 3 sigma.
     - hold_error_mismatch; noise prints the false-trigger rate
   * - R4
     - One n+ diffusion on the hold node leaks 71 fA at 70 C; default gmin
       adds 1.25 pA.
     - blocks
     - gmin 1e-15 in every deck; only PMOS diffusions on the hold node, in a
       bootstrapped well.
     - droop at 70 C, every corner
   * - R5
     - At 0.1 pA and 70 C, junction current into the input exceeds the
       detector leakage and the charge amplifier collapses.
     - blocks
     - Mf's well at its source, shared minimal drain (38 fA at 70 C).
     - chain at 0.1 pA at every corner
   * - R6
     - 6% Mf-to-Mpz mismatch leaves 1% INL at 3 sigma.
     - costs margin
     - Mf 120 um2 of gate, Mpz 60 separate units.
     - inl_mismatch (pending until the model exists)
   * - R7
     - The tracking loop's gm rises a thousandfold while charging; 4 degrees
       of margin at 3.2 uA.
     - blocks
     - The one-way device is driven as a current from the amplifier's
       output stage, with a small capacitor from s to h.
     - stability: tracking loop at rest, 0.4 uA and 3.2 uA
   * - R8
     - At fast_hot the MIM's -14% raises the 30000 e amplitude to 0.93 V.
     - minor
     - Every-corner window 0.60 to 1.00 V; typical window 0.76 to 0.84 V.
     - function, function_tt
   * - R9
     - A pt_sel or trim change at 10 pA steps the baseline and can trigger
       a hold.
     - minor
     - pt_sel and trim are static; the firmware waits and clears after a
       change.
     - datasheet read sequence (pending: the datasheet is not written yet)

2. Second review
================

The second review found the following cases. Each is taken into the design
or listed as pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The baseline holder cannot both ignore a large pulse and settle within
       the 2 ms wait after a pt_sel change.
     - blocks
     - The holder sets conveyor 2's reference, so its DC gain does not
       depend on pt_sel. A live change still moves the baseline by about
       275 mV (the bank ratios of the two settings differ by a few percent),
       and the holder needs over 100 ms to remove it; the firmware's wait is
       to be set from that. Its slew was cut to about 0.1 nA into 40 pF.
     - ptswitch, row baseline_slew (8 mV/ms); unmet at tt and fast_hot, on
       the pending list
   * - C2
     - INL is judged only on the model, so a compressing transistor channel
       passes.
     - blocks
     - The inl rows will take the worse of the model and the transistor
       channel at 1000 to 30000 e.
     - pending with the model
   * - C3
     - A 5 mV baseline tolerance is three times the 1.6 mV that the trigger
       budget allows.
     - blocks
     - Baseline holder cascoded, its cascode gate referred to vref and its
       mirror standard-vt: the baseline is within 0.02 mV of vref_s at every
       corner. Comparator offsets at 3 sigma are not measured on their own.
     - baseline, row baseline_error (1 mV); comparator offset on the pending
       list
   * - C4
     - Re-arm and trigger share one threshold, so noise on a slow tail
       re-triggers.
     - blocks
     - Separate re-arm comparator at about 7 mV (260 e), trigger at
       15.5 mV (580 e) at tt.
     - pdh_thresh, rows trigger_level and rearm_level
   * - C5
     - When lockout falls during a pulse, the tail is held.
     - blocks
     - The falling edge of lockout starts the clear interlock.
     - pdh_seq, row lockout_release (no hold)
   * - C6
     - The pedestal frozen from a one-way node rides on noise peaks.
     - costs margin
     - The pedestal is read with lockout raised while clear is high; lockout
       wins over clear.
     - chain, hold and droop read the pedestal this way

3. Review of the first landing
==============================

The channel as first landed was read again with its netlists, its pending
list and the waveforms of its sign-off run. Each case below was shown by a
run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R10
     - The hold bench at 40 us with the trapezoidal rule and 0.3 us steps
       rings on the ADC node and gives an error ratio of 4.18 at tt.
     - blocks
     - Every transient deck sets gear integration and a stated largest
       step; each figure is run once at half the step.
     - every transient bench; convergence table in the design notes
   * - R11
     - Trigger and re-arm levels are built-in offsets of small comparators
       whose random offset is of the order of the levels, so a channel can
       stay un-armed or miss small events.
     - blocks
     - Comparators sized for a 3-sigma offset within 1.2 mV.
     - hold_error_mismatch; rows trigger_level_mismatch and
       rearm_level_mismatch (pdh_thresh over 8 samples)
   * - R12
     - About 1 pF of n-well capacitance of the feedback units on csa_out is
       carried by no element.
     - minor
     - The drawn array's n-well (10692 um2) is carried by the extraction,
       1.30 pF from out to vss.
     - every channel bench, on the extracted csa
   * - R13
     - The start-up row covers the bias only; the ready time after power-up
       and after a pt_sel change is not measured.
     - costs margin
     - Ready time from a dead supply and the wait after a live pt_sel
       change, measured outside CI.
     - make ready (records in the README)
   * - R14
     - The stability bench breaks the charge amplifier's loop inside its
       subcircuit, which a flat extraction does not have.
     - blocks (drawn row)
     - The input device's gate is a port of the csa, joined to in one level
       up; both loop benches break the loop there.
     - pm_csa (stability), pm_csa_drawn (csa_loop on the extraction)
   * - R15
     - The peaking ratio spreads 7.69 to 8.42 over 8 samples, more than the
       bank sections explain.
     - blocks
     - A sensitivity run found the divider units and turn mirrors in triode
       at 5 us. The NMOS cascode bias rises to 0.68 V and the PMOS one falls
       to vdd - 0.8 V, the turn mirrors are standard-vt W 4 L 2, the 40 us
       section has 90 units, and Rp_2 is 9% lower for the gain the
       saturated units restore (design notes, 30).
     - tpeak_ratio_mismatch
   * - R16
     - With the charge amplifier extracted, a model fault patched into its
       schematic and a layout fault whose copy keeps the clean GDS change
       nothing simulated.
     - blocks (planted faults)
     - The layout fault is a patch to the layout script, rebuilt with
       ``make layout``; the model fault waits for the model.
     - csa's lvs; model fault (open)
   * - R17
     - A peak comparator sized for 1.2 mV would freeze 5 to 18 us late.
     - costs margin
     - The peak comparator stays small and takes its margin in the current
       domain of the sense path.
     - hold_error, hold_error_mismatch
   * - R18
     - A model bench with a trim search, two events, two .noise runs and a
       five-event transient takes 5.5 to 6.5 minutes a run.
     - costs margin
     - Not taken yet: comes with the model.
     - open
   * - R19
     - An unshielded input wire across the feedback array adds about 5 fF to
       Cf.
     - costs margin
     - in runs on met3 between two vss guards over a vss shield, and Cf's
       top plate has a small contact.
     - extraction: 0.32 fF from in to out, 0.22 fF from in to vgf

4. Review of the third landing
==============================

The channel with the drawn charge amplifier was read again with its
netlists, its sign-off configuration and the waveforms of a sign-off run
on a clean clone. Each case below was shown by that run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R20
     - 200 us after a 30000 e event at 40 us and 10 pA the shaper output
       lies 22.1 mV below its level at fast_hot and 8.4 mV at tt, so a
       following 1000 e event is read low or missed. At 5 us the baseline
       sits a few millivolts off for 20 peaking times. The hold row compares
       with the shaper's own peak and cannot see it.
     - blocks
     - Cause found by taking each suspect away in turn (design note 39).
       Cd is made of Cf's own cell, so the pole-zero ratio no longer moves
       with the MIM corner. The rest comes from the drawn feedback array
       (late units, 22 pF between csa_out and vgf) and stays open.
     - baseline_recovery (recovery, both settings, 0.1 and 10 pA, every
       corner)
   * - R21
     - The sign-off took twice as long on another 8-core machine, with
       single runs of the hold bench over 7 minutes.
     - costs margin
     - Shorter transients and the longest runs in parallel (design note
       36).
     - the sign-off log's run times; README
   * - R28
     - The benches' read counter starts on its own voltage as well as on
       hold, so at a coarse step a read can start with no hold.
     - minor
     - The counter starts only on a rising edge of hold after arm (design
       note 37).
     - tests/cases/mcu_read.sp, run by the test suite at four step sizes
   * - R29
     - The vgf replica loop had 33 degrees of margin at tt; no row broke it.
     - blocks
     - 0.3 pF at d (design note 41).
     - pm_vgf_replica, 70.9 degrees at its lowest

5. Status at the last sign-off run
==================================

The runs named in the tables give the following today, from the sign-off run
named in the README. The charge amplifier is simulated from its extraction
in every channel bench; the other blocks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - ID
     - Status
   * - R1
     - Passes: hold_error 0.24 to 0.57 at both settings and every corner,
       the 40 us runs at the minimum read timing with one hold an event.
   * - R2
     - Passes: chain at 0.1 pA at every corner, pm_baseline 89.6 degrees;
       the hold row passes at both settings and 10 pA.
   * - R3
     - Passes: hold_error_mismatch 0.33 to 0.51 over the 8 samples, each
       event held once; the noise bench prints the false-trigger rate.
   * - R4
     - Passes: droop at most 0.05 mV at 70 C at every corner.
   * - R5
     - Passes: chain at 0.1 pA at every corner, fast_hot included.
   * - R6
     - Open: inl_mismatch waits for the model.
   * - R7
     - Passes: tracking loop at least 62 degrees at rest, 0.4 uA and 3.2 uA
       (at rest only at 1.4 V), with the latches held in the tracking state.
   * - R8
     - Passes: function 0.70 to 0.87 V over the corners, function_tt
       0.778 V.
   * - R9
     - Open: the datasheet is not written; the waits it needs are measured
       (README, ready times).
   * - C1
     - Passes: baseline_slew 2.4 to 5.3 mV/ms over the corners (design note
       25); the wait after a change is 0.1 to 0.2 s (make ready).
   * - C2
     - Open: waits for the model and a transistor INL run.
   * - C3
     - Baseline part passes (under 0.02 mV). The trigger and re-arm levels
       spread 0.25 and 0.23 mV at 1 sigma over the 8 samples (3 sigma under
       the 1.2 mV budget); the peak comparator's offset is not measured on
       its own.
   * - C4
     - Passes: trigger 14.4 to 15.8 mV and re-arm 6.1 to 6.9 mV over the
       corners, 14.7 to 15.4 mV and 6.1 to 6.7 mV over the 8 samples.
   * - C5
     - Passes: no hold when lockout falls on a tail, at every corner.
   * - C6
     - Taken into every bench that reads a pedestal.
   * - R10
     - Passes: every transient deck states gear integration and its largest
       step, the block decks included since design note 38, and its figures
       were run once at half the step (design notes 17, 22, 25, 30, 31, 34,
       38 and 40).
   * - R11, R17
     - Pass: trigger_level_mismatch and rearm_level_mismatch are met, and
       hold_error_mismatch is met.
   * - R12
     - Taken: the extraction carries the n-well, 1.30 pF on out.
   * - R13
     - Taken: ready times 0.22 to 0.46 s from a dead supply and 0.1 to
       0.2 s after a pt_sel change (make ready, runs named in the README).
   * - R14
     - Passes: pm_csa 94.0 to 97.0 degrees in the channel and pm_csa_drawn
       89.4 degrees at its lowest on the extraction alone.
   * - R15
     - Passes: tpeak_ratio_mismatch 7.82 to 8.11 over the 8 samples.
   * - R16
     - The layout fault is caught by the csa's lvs; the model fault waits
       for the model.
   * - R18
     - Open: comes with the model.
   * - R19
     - Passes: 0.54 fF from in to out and vgf together in the extraction.
   * - R20
     - Open: baseline_recovery is unmet, at most 6.5 mV (fast_hot, 5 us,
       0.1 pA) and 2.6 mV at 40 us against 1.5 mV. The pole-zero ratio no
       longer moves with the MIM corner (at fast_hot, 40 us and 10 pA the
       output stood 22.1 and 9.7 mV low at 5 and 7 peaking times before,
       1.8 mV high and 2.6 mV low after); the rest waits for a redrawn
       feedback array (design notes 39 and 40).
   * - R21
     - Open: the whole of CI took 29 min 18 s (spec rows 1583 s), and the
       stability bench took 359 to 555 s a corner and the noise bench 336 s
       at fast_hot, over 5 minutes (design notes 36 and 41).
   * - R28
     - Passes: the read model's own deck stays idle without hold at steps of
       20 ns to 1 us and reads once per hold (design note 37).
