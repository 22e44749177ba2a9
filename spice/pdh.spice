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

* SR latch, reset dominant, 0.3 pF on each side. Set and reset switch it
* in nanoseconds, but the cross-coupled pull-downs are starved to about
* 25 nA. A latch flipped within one simulator step at the 60 ns step of the
* hold testbench, and starved it cannot: the regenerative path moves a side
* by 25 mV in 300 ns. Never end the set pulse from q; the pulse then stops
* with the latch half-way, and it can fall back.
.subckt pdh_latch vdd vss s r q qb vnb
xis  vdd vss s sb          pdh_inv
xsg  vdd vss sb r sg       pdh_nor2

* q side
xqr  q    r    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqh  q    qb   qn   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqs  qn   vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
xqpa qm   r    vdd  vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xqpb q    qb   qm   vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* qb side
xbs  qb   sg   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbh  qb   q    bn   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbss bn   vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
xbpa bm   sg   vdd  vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbpb qb   q    bm   vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

xcq  q    vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcqb qb   vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
.ends pdh_latch

* -----------------------------------------------------------------------------
* Comparators
* -----------------------------------------------------------------------------
* Peak comparator: out is high while inn is below inp. Kept small and fast;
* its offset is covered by the margin of the sense current.
.subckt pdh_comp vdd vss inp inn out vbp
xtail ct   vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xina  da   inp  ct   ct  sky130_fd_pr__pfet_01v8     w=2    l=2 ad=0.58  as=0.58  pd=4.58 ps=4.58
xinb  db   inn  ct   ct  sky130_fd_pr__pfet_01v8     w=2    l=2 ad=0.58  as=0.58  pd=4.58 ps=4.58
xlda  da   da   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldb  db   da   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcs   o2   db   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld2  o2   vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv  vdd vss o2 out pdh_inv
.ends pdh_comp

* long devices in series under one gate (the kit bins end at L 20)
.subckt pdh_nlong d g s b w=3
x1    d    g    n1   b   sky130_fd_pr__nfet_01v8     w={w}  l=20 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
x2    n1   g    n2   b   sky130_fd_pr__nfet_01v8     w={w}  l=20 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
x3    n2   g    n3   b   sky130_fd_pr__nfet_01v8     w={w}  l=20 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
x4    n3   g    s    b   sky130_fd_pr__nfet_01v8     w={w}  l=20 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends pdh_nlong

.subckt pdh_plong d g s b w=2
x1    d    g    n1   b   sky130_fd_pr__pfet_01v8_lvt w={w}  l=16 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
x2    n1   g    s    b   sky130_fd_pr__pfet_01v8_lvt w={w}  l=16 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends pdh_plong

* Trigger and re-arm comparator: below is high while in is below ref plus
* the level. The level is set by unit counts, in 17 against ref 13 for the
* trigger (sel high) and against ref 15 for re-arm. Each unit is an own
* instance, W 15 L 4 pfet_01v8 (60 um2); with the loads the input offset is
* about 0.35 mV at 1 sigma.
.subckt pdh_level vdd vss ref in below vbp sel selb
xtail ct   vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=1   ad=1.74  as=1.74  pd=12.58 ps=12.58
xin   db   in   ct   ct  sky130_fd_pr__pfet_01v8     w=15   l=4   m=17 mult=17 ad=2.18 as=4.35 pd=15.58 ps=31.16
xref  da   ref  ct   ct  sky130_fd_pr__pfet_01v8     w=15   l=4   m=13 mult=13 ad=2.18 as=4.35 pd=15.58 ps=31.16
xsw   dx   ref  ct   ct  sky130_fd_pr__pfet_01v8     w=15   l=4   m=2  mult=2  ad=2.18 as=4.35 pd=15.58 ps=31.16
* Two ref units switched between the diode (re-arm) and a dump diode
* (trigger). The dump sits at the load's density, so their drains stay near
* da in both modes; a 0.8 V step there reached the input through the tail
* and moved the shaper output by 2 mV.
xs1   dx   sel  da   vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xs2   dx   selb dd   vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xdd   dd   dd   vss  vss pdh_nlong w=1
* dump bias while switched out
xddb  dd   vbp  vdd  vdd pdh_plong w=2
* local nmos bias
xnbp  vnb  vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xnbn  vnb  vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=2   ad=0.29  as=0.29  pd=2.58  ps=2.58
* loads, L 80 in strong inversion
xla   da   da   vss  vss pdh_nlong w=3
xlb   db   da   vss  vss pdh_nlong w=3
* Current-mode output. A common-gate pmos holds db near 1 V and passes the
* difference current plus a 12 nA bias into a diode, whose copy is compared
* with the same bias at r. db moves by tens of mV instead of a volt, so the
* 0.2 pF of input drains on it does not delay a short pulse.
xbsb  db   vbp  vdd  vdd pdh_plong w=2
xbsr  r    vbp  vdd  vdd pdh_plong w=2
xvg   vgp  vgp  ct   ct  sky130_fd_pr__pfet_01v8     w=10   l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58
xvgs  vgp  vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8   ad=0.122 as=0.122 pd=1.42  ps=1.42
xcg   q    vgp  db   ct  sky130_fd_pr__pfet_01v8_lvt w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xqd   q    q    vss  vss sky130_fd_pr__nfet_01v8     w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58
xqc   r    q    vss  vss sky130_fd_pr__nfet_01v8     w=1    l=16  ad=0.29  as=0.29  pd=2.58  ps=2.58
* clamp on db for a fast recovery after a large input
xcl   vdd  ct   db   vss sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42
xinv  vdd vss r below pdh_inv
* Tail shunt regulator. A pulse turns the in units off; without the shunt
* the tail current moves to the ref units, and their 3 pF of gate kicked
* about 20 mV into the shaper reference.
xrp   vss  ref  cr   cr  sky130_fd_pr__pfet_01v8     w=15   l=4   ad=4.35  as=4.35  pd=30.58 ps=30.58
xrs   cr   vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=12  ad=0.29  as=0.29  pd=2.58  ps=2.58
xot   ot   vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=2   ad=0.29  as=0.29  pd=2.58  ps=2.58
xoa   oa   cr   ot   vss sky130_fd_pr__nfet_01v8_lvt w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xob   sh   ct   ot   vss sky130_fd_pr__nfet_01v8_lvt w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xma   oa   oa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb   sh   oa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=2   ad=0.29  as=0.29  pd=2.58  ps=2.58
xsh   vss  sh   ct   ct  sky130_fd_pr__pfet_01v8_lvt w=30   l=1   ad=8.7   as=8.7   pd=60.58 ps=60.58
xcsh  sh   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pdh_level

* -----------------------------------------------------------------------------
* Peak detect-and-hold
* -----------------------------------------------------------------------------
.subckt pdh vdd vss in out hold clear lockout reset vref ib

* ---- bias ------------------------------------------------------------------
* 1 uA line termination, 0.25 uA per um at L 1
xpib  ib   ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpnb  vnb  ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xnnb  vnb  vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
* low-current ladder: about 25 nA into vpl, 2.5 nA per um into vnl
xnl1  vpl  vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8  ad=0.122 as=0.122 pd=1.42   ps=1.42
xpl   vpl  vpl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpl2  vnl  vpl  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=4  ad=0.58  as=0.58  pd=4.58   ps=4.58
xnl   vnl  vnl  vss  vss sky130_fd_pr__nfet_01v8_lvt w=20   l=4  ad=5.8   as=5.8   pd=40.58  ps=40.58
* vnl is also the peak comparator's reference
xcnl  vnl  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- hold capacitor --------------------------------------------------------
* 10 pF MIM
xch   h    vss  sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71

* ---- tracking amplifier ----------------------------------------------------
* The pmos pair (3.2 uA tail) works over the signal range. A weak nmos pair
* (0.7 uA) takes over at the top, where the pmos tail runs out of headroom
* (above about 1.2 V at 1.71 V and 0 C). A diode in its tail keeps it off
* below 0.8 V, so the small events see the pmos pair alone. Two equal pairs
* handing over moved the offset by several mV under mismatch.
xtt   tt   ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58
xtpa  ta   ti   tt   tt  sky130_fd_pr__pfet_01v8_lvt w=100  l=0.5 ad=14.5  as=14.5  pd=102.9  ps=102.9
xtpb  tb   hf   tt   tt  sky130_fd_pr__pfet_01v8_lvt w=100  l=0.5 ad=14.5  as=14.5  pd=102.9  ps=102.9
* lvt loads keep the pmos drains below 0.45 V at the bottom of the range
xtla  ta   ta   vss  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58
xtlb  tb   tb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58
xtmb  tc   tb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58
xtpc  tc   tc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
* nmos pair: input side into tc, feedback side folded into ta
xtnd  tn   tn   tn2  vss sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58
xtnt  tn2  vnb  vss  vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
xtna  tc   ti   tn   vss sky130_fd_pr__nfet_01v8     w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58
xtnb  th   hf   tn   vss sky130_fd_pr__nfet_01v8     w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58
xtph  th   th   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58
xtpm  ta   th   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58
* Output at 6x the diode currents, 9 uA at rest. Both sides are cascoded
* because s follows h over 1 V; without the source cascode the offset moved
* 5 mV per volt of input.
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
* In hold the input gate moves from in to hf. A falling input otherwise
* drags the tail, and the tail's motion reaches h through the feedback gate.
xtig  vdd vss in ti run frz pdh_tgate
xtih  vdd vss hf ti frz run pdh_tgate
* The amplifier keeps running in hold and only its output is cut off:
* switching the tails would swing the pairs' sources, which couple to h.
xotg  vdd vss so s run frz pdh_tgate

* series poly at the feedback gate, loop-break point of the stability testbench
xrbk  h    hf   vss  sky130_fd_pr__res_high_po w=0.35 l=10.8

* ---- one-way and follow devices --------------------------------------------
* Every pmos on s and h sits in one n-well, driven by the well follower (wf).
* xow only charges h; xfw is on only while following both ways.
* xow's gate sits one replica vsg below the well, so its reverse current is
* the 1 nA standing bias (0.1 mV/us on h while the peak is decided). L 2 at
* 0.25 nA per square, replica and device alike. An L 0.5 replica is not
* saturated at 70 C and the standing current rose twentyfold (fast_hot
* missed events and held twice).
xow   h    ga   s    wf   sky130_fd_pr__pfet_01v8_lvt w=8    l=2   ad=1.16  as=2.32  pd=8.58   ps=16.58
xfw   h    fg   s    wf   sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58
* xfw's gate rises slowly when following ends, so the loop absorbs its
* channel charge instead of h
xfgp  fg   ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
xfgn  fg   fol  vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xfgc  fg   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* S-to-H bypass, 25 fF: carries the loop current past the pole at s while
* xow is nearly off (rest, and near the peak). After a peak it couples 0.25%
* of the fall of s into h until the freeze returns s to the well.
xcsh  s    h    sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* sense copy: 2.5 nA at rest into the peak comparator's diode
xos   p1   r2   s    wf   sky130_fd_pr__pfet_01v8_lvt w=10   l=2   ad=1.45  as=2.9   pd=10.58  ps=20.58
* gate replicas from the well follower, 1 nA and 2.5 nA
xrp1  r1   r1   wf   wf   sky130_fd_pr__pfet_01v8_lvt w=8    l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58
xrp2  r2   r2   wf   wf   sky130_fd_pr__pfet_01v8_lvt w=10   l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58
xrn1  r1   vnl  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42   ps=1.42
xrn2  r2   vnl  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
* r1 gets 0.25 uA more while following, so xow's gate is already low when
* tracking resumes (the 1 nA replica alone takes tens of us)
xfsw  r1   fol  fb   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58
xfb   fb   vnb  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=2   ad=0.29  as=0.29  pd=2.58   ps=2.58
* xow's gate to vdd in hold, replica disconnected; xos stays biased and
* draws its 2.5 nA from the well follower through s. The pull-up is a long
* standard-vt device: a short one leaks more than the replica at 70 C and
* would turn xow off while tracking.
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
* Peak rises once the sense copy falls below a quarter of its rest current,
* s about 50 mV below the well at 27 C. The offsets of the comparator, the
* sense copy, its diode and the well follower add to about 8 mV at 1 sigma.
xpks  p1   p1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6.7 ad=0.122 as=0.122 pd=1.42   ps=1.42
* After a peak s falls by volts in under a microsecond. 20 fF pulls p1
* down with it; the diode alone discharges p1 on nanoamperes for 2 us.
xcsp  s    p1   sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpk  vdd vss vnl p1 peak ib              pdh_comp
* Trigger level while ready, re-arm level otherwise. At re-arm trigb must be
* high before rehi falls and sets ready, or the arm latch sets on the edge.
xlvl  vdd vss vref in lvo ib rdy rdyb pdh_level
xlb1  vdd vss lvo lvob                    pdh_inv
xlb2  vdd vss lvob trigb                  pdh_inv
xrhi  vdd vss trigb rehi                  pdh_inv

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

* Freeze stretch: the ready latch stays reset for about 1 us after a freeze,
* so the follow current pulls xow's gate down from vdd before tracking
* starts.
xsp   dly  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
xsn   dly  frz  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsc   dly  vss  sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xsi   vdd vss dly dlyb                    pdh_inv

* Lockout freezes about 1 us late. Following stops at once and xfw turns off
* while the loop still tracks, so the pedestal carries the same freeze step
* as a held peak. Frozen straight from following it read up to 1.3 mV high
* (fast_hot).
xlkp  lkn  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
xlkn  lkn  lckb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlkc  lkn  vss  sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xlki  vdd vss lkn lkdb                    pdh_inv
xlkd  vdd vss lkdb lckd                   pdh_inv

* Re-arm interlock: ready only once the input is below the re-arm level and
* no peak is read. Arming then needs no peak condition, so a trigger that
* decides after the peak still holds it.
xrrn  vdd vss any dlyb rrb                pdh_nor2
xrri  vdd vss rrb rr                      pdh_inv
xrds  vdd vss dlyb rehi peak rdys          pdh_nor3
xlrdy vdd vss rdys rr rdy rdyb vnb        pdh_latch

* Arm only on a trigger that follows a clean below reading, taken about
* 1.5 us after ready. Switching the comparator to the trigger level kicks its
* output for a moment, which must not arm.
xap   rdyd ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
xan   rdyd rdyb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xac   rdyd vss  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xai   vdd vss rdyd rdydb                  pdh_inv
xoks  vdd vss rdydb rehi oks               pdh_nor2
xlok  vdd vss oks rdyb ok okb vnb         pdh_latch
xars  vdd vss trigb okb arms               pdh_nor2
xlarm vdd vss arms any arm armb vnb       pdh_latch

* Hold at the peak while armed, never under lockout. The peak reading must
* last about 0.15 us, because the trigger's switching can flick it.
xpkb  vdd vss peak peakb                  pdh_inv
xpkp  pkn  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkn  pkn  peakb vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpkc  pkn  vss  sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xpki  vdd vss pkn pkdb                    pdh_inv
xhds  vdd vss armb pkdb lck holds          pdh_nor3
xlhld vdd vss holds cr hq hqb vnb         pdh_latch

* freeze on hold or lockout; follow both ways while not ready
xfzn  vdd vss hq lckd frzb                pdh_nor2
xfzi  vdd vss frzb frz                    pdh_inv
xrun  vdd vss frz run                     pdh_inv
xfol  vdd vss rdy frz lck fol             pdh_nor3

* interrupt output
xho1  vdd vss hqb hd1                     pdh_inv
xho2  vdd vss hd1 hd2                     pdh_inv
xho3  vdd vss hd2 hold                    pdh_drv

* ---- output buffer ---------------------------------------------------------
* Two-stage Miller amplifier. Input pairs as in the tracking amplifier, the
* nmos pair folded into the mirror through pmos diodes.
xbt   bt   ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58
xbpa  ba   bf   bt   vdd  sky130_fd_pr__pfet_01v8_lvt w=100  l=0.5 ad=14.5  as=14.5  pd=102.9  ps=102.9
xbpb  b1   h    bt   vdd  sky130_fd_pr__pfet_01v8_lvt w=100  l=0.5 ad=14.5  as=14.5  pd=102.9  ps=102.9
xbla  ba   ba   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5 ad=0.87  as=0.87  pd=6.58   ps=6.58
xblb  b1   ba   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5 ad=0.87  as=0.87  pd=6.58   ps=6.58
xbnd  bn   bn   bn2  vss  sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58
xbnt  bn2  vnb  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
xbna  bna  bf   bn   vss  sky130_fd_pr__nfet_01v8     w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbnb  bnb  h    bn   vss  sky130_fd_pr__nfet_01v8     w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58
xbma  bna  bna  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58
xbca  b1   bna  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58
xbmb  bnb  bnb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58
xbcb  ba   bnb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58
* second stage, 20 uA class A
xbcs  out  b1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=48   l=0.5 ad=13.92 as=13.92 pd=96.58  ps=96.58
xbld  out  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=96   l=1   ad=27.84 as=27.84 pd=192.58 ps=192.58
* Cc 2 pF with a 6 kOhm zero-nulling resistor
xbrz  b1   bz   vss  sky130_fd_pr__res_high_po w=0.35 l=6.5
xbcc  bz   out  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* series poly at the feedback gate, loop-break point of the stability testbench
xbrk  out  bf   vss  sky130_fd_pr__res_high_po w=0.35 l=10.8

.ends pdh
