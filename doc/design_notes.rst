============
Design notes
============

Each entry is a failure met while the channel was built, with its cause and
its fix. Figures are from schematic runs of the benches named, at tt unless
stated.

1. Mf would not simulate at L = 60 um
=====================================

The kit's pfet_01v8 is binned up to L = 20.2 um, and ngspice refuses a
longer device ("could not find a valid modelname"). The Mf unit is three
W 2 um, L 20 um segments in series under one gate, with the n-well at the
source (``csa_unit``). The vgf replica in the bias block is built of the
same unit.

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

While the pdh comparators switch during a pulse, vref_s moves by 9 mV. With
the pdh fed from a separate ideal reference it moves by 0.8 mV (chain, run by
hand with the pdh reference split off). The pdh's reference input is being
isolated; until then the row hold_error carries the effect.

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

12. Gain stage phase margin in the channel
==========================================

The gain stage was sped up (2 uA tail, 0.5 pF Miller capacitor) because its
0.9 us settling stretched the 5 us peaking time. In the channel its loop then
has 36 degrees (stability). A second cut of the gain stage is in work; the
row pm_gain is on the pending list until it is met.
