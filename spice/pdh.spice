* =============================================================================
* pdh.spice  peak detect-and-hold with output buffer
* =============================================================================

* -----------------------------------------------------------------------------
* Logic cells
* -----------------------------------------------------------------------------
.subckt pdh_inv vdd vss a y
xn  y  a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp  y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pdh_inv

* output driver for the 5 pF interrupt line
.subckt pdh_drv vdd vss a y
xn  y  a  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp  y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pdh_drv

.subckt pdh_nor2 vdd vss a b y
xna y  a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y  b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa m  a  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb y  b  m   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends pdh_nor2

.subckt pdh_nor3 vdd vss a b c y
xna y  a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y  b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc y  c  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa m1 a  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpb m2 b  m1  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpc y  c  m2  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
.ends pdh_nor3

* transmission gate, on while en is high
.subckt pdh_tgate vdd vss a b en enb
xn  a  en  b  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp  a  enb b  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pdh_tgate

* SR latch, reset dominant
.subckt pdh_latch vdd vss s r q qb
xis  vdd vss s sb          pdh_inv
xsg  vdd vss sb r sg       pdh_nor2
xq   vdd vss r qb q        pdh_nor2
xqb  vdd vss sg q qb       pdh_nor2
.ends pdh_latch

* -----------------------------------------------------------------------------
* Comparator
* -----------------------------------------------------------------------------
* out is high while inn is below inp less the built-in offset nUt*ln(ma/mb);
* ma and mb are finger counts of the inp and inn devices, w their width
.subckt pdh_comp vdd vss inp inn out vbp ma=1 mb=1 w=4
xtail ct   vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xina  da   inp  ct   ct  sky130_fd_pr__pfet_01v8_lvt w={w} l=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={ma}
xinb  db   inn  ct   ct  sky130_fd_pr__pfet_01v8_lvt w={w} l=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m={mb}
xlda  da   da   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=2 ad=0.29  as=0.29  pd=2.58  ps=2.58
xldb  db   da   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=2 ad=0.29  as=0.29  pd=2.58  ps=2.58
xcs   o2   db   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=2 ad=0.29  as=0.29  pd=2.58  ps=2.58
xld2  o2   vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
xinv  vdd vss o2 out pdh_inv
.ends pdh_comp

* -----------------------------------------------------------------------------
* Peak detect-and-hold
* -----------------------------------------------------------------------------
.subckt pdh vdd vss in out hold clear lockout reset vref ib

* ---- bias ------------------------------------------------------------------
* 1 uA line termination; pmos copies are 0.25 uA per um of width at l = 1
xpib  ib   ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpnb  vnb  ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xnnb  vnb  vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
* low-current ladder: about 25 nA into vpl, 2.5 nA per um into vnl
xnl1  vpl  vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8  ad=0.122 as=0.122 pd=1.42   ps=1.42
xpl   vpl  vpl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpl2  vnl  vpl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=4  ad=0.58  as=0.58  pd=4.58   ps=4.58
xnl   vnl  vnl  vss  vss sky130_fd_pr__nfet_01v8_lvt w=20   l=4  ad=5.8   as=5.8   pd=40.58  ps=40.58

* ---- hold capacitor --------------------------------------------------------
* 10 pF MIM
xch   h    vss  sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71

* ---- tracking amplifier ----------------------------------------------------
* Complementary input: the pmos pair covers the bottom of the range and the
* nmos pair the top, 1 uA tail each at 25 nA/um (gm/ID 19).
xtt   tt   ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xtpa  ta   in   tt   tt  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58
xtpb  tb   hf   tt   tt  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58
xtnt  tn   vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xtna  tc   in   tn   vss sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58
xtnb  th   hf   tn   vss sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58
* lvt loads keep the pmos drains below 0.45 V at the bottom of the range;
* l 2 on every mirror, whose drains sit up to 1 V apart: the offset must not
* move where the pairs hand over
xtla  ta   ta   vss  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58
xtlb  tb   tb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58
xtmb  tc   tb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58
* nmos pair summed into the same diodes: input side straight into tc,
* feedback side folded into ta
xtph  th   th   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xtpm  ta   th   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xtpc  tc   tc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
* Output at 6x the diode currents (3 uA at rest, 6 uA from one pair fully
* steered). Both sides are cascoded: s follows h over 1 V, and without the
* source cascode the offset moved 5 mV per volt of input. The source
* cascode leaves saturation only while s is driven far above h on a fast
* rise, where it merely limits the slew.
xtso  sc   tc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=2   ad=6.96  as=6.96  pd=48.58  ps=48.58
xtsoc so   vcp  sc   vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=0.5 ad=6.96  as=6.96  pd=48.58  ps=48.58
* Cascode gate: 0.25 uA into a long diode, about vdd - 0.65 V, leaves xtso
* 0.3 V at slow_cold and its cascode saturated up to s = vdd - 0.3 V.
xcpn  vcp  vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=2   ad=0.29  as=0.29  pd=2.58   ps=2.58
xcpp  vcp  vcp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=8   ad=0.145 as=0.145 pd=1.58   ps=1.58
xtsic so   vcn  sn   vss sky130_fd_pr__nfet_01v8_lvt w=30   l=0.5 ad=8.7   as=8.7   pd=60.58  ps=60.58
xtsi  sn   ta   vss  vss sky130_fd_pr__nfet_01v8_lvt w=60   l=2   ad=17.4  as=17.4  pd=120.58 ps=120.58
* sink cascode gate: 0.25 uA diode, leaves s free down to 0.3 V
xcnp  vcn  ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58   ps=2.58
xcnb  vcn  vcn  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4   ad=0.145 as=0.145 pd=1.58   ps=1.58
* The amplifier keeps running in hold and only its output is cut off:
* switching the tails would swing the pairs' sources, which couple to h.
xotg  vdd vss so s run frz pdh_tgate

* Series poly at the feedback gate, no dc current. It is the loop-break point
* of the stability testbench.
xrbk  h    hf   vss  sky130_fd_pr__res_high_po w=0.35 l=10.8

* ---- one-way device --------------------------------------------------------
* All four pmos share one n-well, driven by the well follower (wf).
* xow is the only device on the hold node. Its gate sits one replica vsg
* below the well, so its reverse current is the standing bias (2 x 1 nA)
* and its forward current is whatever the amplifier pushes into s.
* l 0.5 for the lower threshold: at 0.41 V and 0 C the gate can only fall
* 0.41 V below h, which must still sink 0.3 uA while following. 10 um2 of
* gate keeps the channel charge dumped on h at a freeze below 0.3 mV.
xow   h    ga   s    wf   sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58
* S-to-H bypass: carries the loop current past the pole at s while xow is
* nearly off (rest, and near the peak). 50 fF: after a peak it carries 0.5%
* of the fall of s back into h until the freeze returns s to the well.
xcsh  s    h    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* sense copy: carries 2.5 nA at rest, into the peak comparator
xos   p1   r2   s    wf   sky130_fd_pr__pfet_01v8_lvt w=5    l=2   ad=1.45  as=1.45  pd=10.58  ps=10.58
* Gate replicas from the well follower: 1 nA in xrp1 (half of xow) sets a
* 2 nA standing reverse current, 0.2 mV/us on h while the peak comparator
* decides. 2.5 nA in xrp2 biases the sense copy; l 2 there, because at
* 70 C an l 0.5 copy drawn at 0.5 nA/um does not follow its replica. r1
* gets 0.25 uA more while following both ways, so xow then sinks 0.5 uA.
xrp1  r1   r1   wf   wf   sky130_fd_pr__pfet_01v8_lvt w=10   l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58
xrp2  r2   r2   wf   wf   sky130_fd_pr__pfet_01v8_lvt w=5    l=2   ad=1.45  as=1.45  pd=10.58  ps=10.58
xrn1  r1   vnl  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42   ps=1.42
xrn2  r2   vnl  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xfsw  r1   fol  fb   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58
xfb   fb   vnb  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=2   ad=0.29  as=0.29  pd=2.58   ps=2.58
* xow's gate to vdd in hold, replica disconnected; xos stays biased and
* draws its 2.5 nA from the well follower through s. The pull-up is a long
* standard-vt device: a short one leaks more than the 2.5 nA replica at 70 C
* and would turn xow off while tracking.
xgtg  vdd vss r1 ga run frz pdh_tgate
xgup  ga   frzb vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
* s parked on the well follower in hold, so xow sees no drain-source voltage
xstg  vdd vss s wf frz run pdh_tgate

* ---- well follower ---------------------------------------------------------
* two 5-transistor followers in parallel, pmos pair for the bottom of the
* range and nmos pair for the top
xwt   wt   ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58
xwpa  wa   h    wt   wt   sky130_fd_pr__pfet_01v8_lvt w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58
xwpb  wf   wf   wt   wt   sky130_fd_pr__pfet_01v8_lvt w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58
xwla  wa   wa   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.5  l=2   ad=0.725 as=0.725 pd=5.58   ps=5.58
xwlb  wf   wa   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.5  l=2   ad=0.725 as=0.725 pd=5.58   ps=5.58
xwnt  wn   vnb  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=2   ad=0.29  as=0.29  pd=2.58   ps=2.58
xwna  wb   h    wn   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xwnb  wf   wf   wn   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xwma  wb   wb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29  as=0.29  pd=2.58   ps=2.58
xwmb  wf   wb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29  as=0.29  pd=2.58   ps=2.58

* ---- peak, trigger and re-arm comparators ----------------------------------
* xpks: W/L 0.175 against xrn2's 0.25, so peak rises once the
* sense copy falls below 0.7 x 2.5 nA, about 13 mV of s below its rest.
* Short for its ratio: p1 settles on nA, and its gate area set the delay.
xpks  p1   p1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.4 ad=0.122 as=0.122 pd=1.42   ps=1.42
* 1 um fingers: p1 settles on nA, so its capacitance sets the delay after
* a peak
xcpk  vdd vss vnl p1 peak ib              pdh_comp ma=1 mb=1 w=1
* vref on the diode side, so a large input only steers the tail into the
* diode and the tail node stays within 25 mV: with in on that side the
* tail rose to vdd and the vref devices' channels kicked vref by 10 mV.
* 3:4 fingers for about 15 mV (570 e), 7:8 for about 7 mV (260 e), both
* set on the pdh_thresh bench (about 57 mV per unit of ln(mb/ma)).
xctr  vdd vss vref in trigb ib            pdh_comp ma=3 mb=4
xcra  vdd vss vref in rehib ib            pdh_comp ma=7 mb=8
xrhi  vdd vss rehib rehi                  pdh_inv

* ---- control ---------------------------------------------------------------
* Pin filters, 40 ns. A 2 ns runt on clear set the arm latch at slow_cold:
* the stacked pull-up node of its reset gate is pumped above vdd and dumps
* into q as the runt ends. The peak comparator reads peak at rest, so hold
* followed with no event.
xfcr  clear   clearf  vss  sky130_fd_pr__res_high_po w=0.35 l=215   $ 200 kOhm, 615 squares
xfcc  clearf  vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=10          $ 0.2 pF
xflr  lockout lockf   vss  sky130_fd_pr__res_high_po w=0.35 l=215   $ 200 kOhm, 615 squares
xflc  lockf   vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=10          $ 0.2 pF
xfrr  reset   resetf  vss  sky130_fd_pr__res_high_po w=0.35 l=215   $ 200 kOhm, 615 squares
xfrc  resetf  vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=10          $ 0.2 pF

xbc1  vdd vss clearf clrb                 pdh_inv
xbc2  vdd vss clrb clr                    pdh_inv
xbl1  vdd vss lockf lckb                  pdh_inv
xbl2  vdd vss lckb lck                    pdh_inv
xbr1  vdd vss resetf rstb                 pdh_inv
xbr2  vdd vss rstb rst                    pdh_inv

* any of clear, lockout, reset
xany  vdd vss clr lck rst anyb            pdh_nor3
xanyi vdd vss anyb any                    pdh_inv
* clear or reset
xcrn  vdd vss clr rst crb                 pdh_nor2
xcri  vdd vss crb cr                      pdh_inv

* Freeze stretch: the ready latch stays reset for about 2 us after a freeze,
* so xow's gate (about 0.1 pF) is pulled down from vdd by the follow current
* before tracking starts; the replica alone would take tens of us.
xsp   dly  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
xsn   dly  frz  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsc   dly  vss  sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xsi   vdd vss dly dlyb                    pdh_inv

* re-arm interlock: ready only after the input is below the re-arm level
xrrn  vdd vss any dlyb rrb                pdh_nor2
xrri  vdd vss rrb rr                      pdh_inv
xrds  vdd vss any dlyb rehi rdys          pdh_nor3
xlrdy vdd vss rdys rr rdy rdyb            pdh_latch

* arm on the trigger while ready and while the peak comparator reads no peak
xars  vdd vss trigb rdyb peak arms        pdh_nor3
xlarm vdd vss arms any arm armb           pdh_latch

* hold at the peak while armed, never under lockout
xpkb  vdd vss peak peakb                  pdh_inv
xhds  vdd vss armb peakb lck holds        pdh_nor3
xlhld vdd vss holds cr hq hqb             pdh_latch

* freeze on hold or lockout; follow both ways while not ready
xfzn  vdd vss hq lck frzb                 pdh_nor2
xfzi  vdd vss frzb frz                    pdh_inv
xrun  vdd vss frz run                     pdh_inv
xfol  vdd vss rdy frz fol                 pdh_nor2

* interrupt output
xho1  vdd vss hqb hd1                     pdh_inv
xho2  vdd vss hd1 hd2                     pdh_inv
xho3  vdd vss hd2 hold                    pdh_drv

* ---- output buffer ---------------------------------------------------------
* Two-stage Miller amplifier, 16 uA class-A output. Complementary input:
* 2 uA pmos pair into the nmos mirror, 1 uA nmos pair folded into it
* through pmos diodes.
xbt   bt   ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58
xbpa  ba   bf   bt   bt   sky130_fd_pr__pfet_01v8_lvt w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbpb  b1   h    bt   bt   sky130_fd_pr__pfet_01v8_lvt w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbla  ba   ba   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5 ad=0.87  as=0.87  pd=6.58   ps=6.58
xblb  b1   ba   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5 ad=0.87  as=0.87  pd=6.58   ps=6.58
xbnt  bn   vnb  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xbna  bna  bf   bn   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58
xbnb  bnb  h    bn   vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58
xbma  bna  bna  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xbca  b1   bna  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xbmb  bnb  bnb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xbcb  ba   bnb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
* second stage, 16 uA at about twice the loads' current density
xbcs  out  b1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=0.5 ad=9.28  as=9.28  pd=64.58  ps=64.58
xbld  out  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=64   l=1   ad=18.56 as=18.56 pd=128.58 ps=128.58
* Cc 2 pF with a 6 kOhm zero-nulling resistor
xbrz  b1   bz   vss  sky130_fd_pr__res_high_po w=0.35 l=6.5
xbcc  bz   out  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* series poly at the feedback gate, loop-break point of the stability testbench
xbrk  out  bf   vss  sky130_fd_pr__res_high_po w=0.35 l=10.8

.ends pdh
