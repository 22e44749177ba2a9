* =============================================================================
* csa.spice  folded-cascode charge amplifier with leakage sink
* =============================================================================

* -----------------------------------------------------------------------------
* Feedback unit, one Mf (W 2 um, L 60 um)
* -----------------------------------------------------------------------------
* The kit bins pfet_01v8 only up to L = 20.2 um, so the 60 um channel is three
* series segments under one gate. The unit is drawn as one diffusion strip,
* s-G3-n2-G2-n1-G1-d-G1-n1-G2-n2-G3-s: two W 1 legs that share one minimum
* drain (0.29 um long). That drain's only STI edges are its two 0.29 um ends
* (pd 2.58 = 2 um of gate edge + 0.58 um over the two legs), which keeps the
* drain junction current near 40 fA at 70 C instead of 170 fA for a single
* finger. Each leg's share of a shared diffusion is half its area and
* perimeter; the sources at the strip ends are its own.
.subckt csa_unit d g s
xa1 d   g na1 s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.145 pd=1.29 ps=1.29
xa2 na1 g na2 s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.145 pd=1.29 ps=1.29
xa3 na2 g s   s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.29  pd=1.29 ps=2.58
xb1 d   g nb1 s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.145 pd=1.29 ps=1.29
xb2 nb1 g nb2 s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.145 pd=1.29 ps=1.29
xb3 nb2 g s   s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.29  pd=1.29 ps=2.58
.ends csa_unit

* -----------------------------------------------------------------------------
* Feedback network: Cf, Mf and the pole-zero mirror Mpz
* -----------------------------------------------------------------------------
* Mpz is K = 60 separate units (common centroid with Mf), wells at out.
* Capacitance it adds, from one unit: at pz, drain junction 0.4 fF and gate
* overlap 0.1 fF, so about 30 fF for all 60; at out, the source junctions
* (about 1 fF each, 60 fF) plus the n-well to substrate of about 7000 um2
* (roughly 1 pF, not in the device model). The gate-to-channel capacitance of
* 0.36 pF a unit (22 pF for Mf and Mpz) couples out to vgf.
.subckt csa_feedback in out cf_top pz vgf
xcf  in cf_top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85    $ 50 fF: 96 mV for 30000 e
xmf  in vgf out csa_unit                                  $ leakage sink, 120 um2 gate
xpz01 pz vgf out csa_unit
xpz02 pz vgf out csa_unit
xpz03 pz vgf out csa_unit
xpz04 pz vgf out csa_unit
xpz05 pz vgf out csa_unit
xpz06 pz vgf out csa_unit
xpz07 pz vgf out csa_unit
xpz08 pz vgf out csa_unit
xpz09 pz vgf out csa_unit
xpz10 pz vgf out csa_unit
xpz11 pz vgf out csa_unit
xpz12 pz vgf out csa_unit
xpz13 pz vgf out csa_unit
xpz14 pz vgf out csa_unit
xpz15 pz vgf out csa_unit
xpz16 pz vgf out csa_unit
xpz17 pz vgf out csa_unit
xpz18 pz vgf out csa_unit
xpz19 pz vgf out csa_unit
xpz20 pz vgf out csa_unit
xpz21 pz vgf out csa_unit
xpz22 pz vgf out csa_unit
xpz23 pz vgf out csa_unit
xpz24 pz vgf out csa_unit
xpz25 pz vgf out csa_unit
xpz26 pz vgf out csa_unit
xpz27 pz vgf out csa_unit
xpz28 pz vgf out csa_unit
xpz29 pz vgf out csa_unit
xpz30 pz vgf out csa_unit
xpz31 pz vgf out csa_unit
xpz32 pz vgf out csa_unit
xpz33 pz vgf out csa_unit
xpz34 pz vgf out csa_unit
xpz35 pz vgf out csa_unit
xpz36 pz vgf out csa_unit
xpz37 pz vgf out csa_unit
xpz38 pz vgf out csa_unit
xpz39 pz vgf out csa_unit
xpz40 pz vgf out csa_unit
xpz41 pz vgf out csa_unit
xpz42 pz vgf out csa_unit
xpz43 pz vgf out csa_unit
xpz44 pz vgf out csa_unit
xpz45 pz vgf out csa_unit
xpz46 pz vgf out csa_unit
xpz47 pz vgf out csa_unit
xpz48 pz vgf out csa_unit
xpz49 pz vgf out csa_unit
xpz50 pz vgf out csa_unit
xpz51 pz vgf out csa_unit
xpz52 pz vgf out csa_unit
xpz53 pz vgf out csa_unit
xpz54 pz vgf out csa_unit
xpz55 pz vgf out csa_unit
xpz56 pz vgf out csa_unit
xpz57 pz vgf out csa_unit
xpz58 pz vgf out csa_unit
xpz59 pz vgf out csa_unit
xpz60 pz vgf out csa_unit
.ends csa_feedback

* -----------------------------------------------------------------------------
* Amplifier: NMOS input folded cascode with its own bias
* -----------------------------------------------------------------------------
.subckt csa_amp vdd vss gate out ib reset

* bias line termination and PMOS mirror
xmref   ib   ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3   l=4  ad=0.87 as=0.87 pd=6.58 ps=6.58       $ gm/ID 7, Vsg 0.69 V: ib line near 1.1 V
xmsrc   fold pg   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3   l=4  ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10  $ 10 uA, low gm/ID for low noise

* The fold and sink gates are low-passed near 1 Hz by back-to-back diode
* pseudo-resistors (tens of GOhm at zero bias) and MIM caps. Otherwise the
* bias line's noise, copied x10 into the fold node, is most of the ENC at 5 us.
* lvt PMOS with their well on the middle node give about 10 GOhm at zero
* bias (a well at vdd would raise Vth and make it 1e14), so fA of leakage
* moves the gates by microvolts only.
xfp1    pm   pm   ib   pm  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp2    pm   pm   pg   pm  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcfp    pg   vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                    $ 1.8 pF to the source rail
xfn1    nm   nm   bn   nm  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn2    nm   nm   ng   nm  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcfn    ng   vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmpn1   bn   ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4  ad=0.44 as=0.44 pd=3.58 ps=3.58       $ 0.5 uA to the NMOS bias
xmpn2   cn   ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4  ad=0.44 as=0.44 pd=3.58 ps=3.58       $ 0.5 uA to the NMOS cascode bias

* Reset joins each filtered gate to its bias line. From a dead supply pg
* starts at vdd and ng at vss, and the pseudo-resistors pass only the
* off-current of their reverse leg, femtoamperes at slow_cold, so the
* amplifier would stay without bias for seconds.
xsp     pg   reset ib   vss sky130_fd_pr__nfet_01v8_lvt w=1   l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn     ng   reset bn   vss sky130_fd_pr__nfet_01v8_lvt w=1   l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58

* input device
xmin    fold gate vss  vss sky130_fd_pr__nfet_01v8     w=10  l=1  ad=2.9  as=2.9  pd=20.6 ps=20.6 m=8   $ 8 uA, gm/ID 22, 80 um2 (Cgg 0.34 pF) for 1/f, in at 0.53 V

* PMOS cascode and its bias
* Rp sets the fold node 0.35 V below vdd (Mpd and Mcp at equal current density).
xrp     vdd  pr   vss      sky130_fd_pr__res_high_po   w=0.35 l=700                                      $ 0.7 MOhm at 0.5 uA
xmpd    cp   cp   pr   vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58       $ replica of one Mcp finger
xmnp    cp   bn   vss  vss sky130_fd_pr__nfet_01v8     w=2   l=8  ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 0.5 uA
xccp    vss  cp   vss  vss sky130_fd_pr__nfet_01v8     w=20  l=20 ad=5.8  as=5.8  pd=40.6 ps=40.6       $ 3 pF: filters xmnp and Rp noise on cp
xmcp    out  cp   fold vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4   $ 2 uA, gm/ID 15

* NMOS cascoded sink and its bias
* Rn sets the sink drain near 0.32 V (Mnd and Mcn at equal current density).
xmbn    bn   bn   vss  vss sky130_fd_pr__nfet_01v8     w=2   l=8  ad=0.58 as=0.58 pd=4.58 ps=4.58       $ gm/ID 13 at 0.5 uA
xmnd    cn   cn   nr   vss sky130_fd_pr__nfet_01v8     w=2   l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58       $ replica of one Mcn finger
xrn     nr   vss  vss      sky130_fd_pr__res_high_po   w=0.35 l=600                                      $ 0.6 MOhm at 0.5 uA
xmcn    out  cn   sink vss sky130_fd_pr__nfet_01v8     w=2   l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ 2 uA, gm/gds 120
xmsink  sink ng   vss  vss sky130_fd_pr__nfet_01v8     w=2   l=8  ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ 2 uA, long L for low noise

.ends csa_amp

* -----------------------------------------------------------------------------
* Charge amplifier
* -----------------------------------------------------------------------------
* The input device's gate is a port of its own, joined to in one level up, so
* that a loop bench can break the loop outside the drawn cell.
.subckt csa vdd vss in gate out pz vgf ib reset
xamp vdd vss gate out ib reset csa_amp
xfb  in out out pz vgf csa_feedback
.ends csa
