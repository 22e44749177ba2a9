* =============================================================================
* gain.spice  noninverting gain-of-three stage
* =============================================================================

* -----------------------------------------------------------------------------
* Bias from the ib line
* -----------------------------------------------------------------------------
.subckt gain_bias vdd vss ib vbn
* line termination, also the gate of every pmos current source
xpd   ib   ib   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
* nmos reference: W 1 of 4 gives 0.30 uA, not 0.25, from the larger VSD of xpm
xpm   vbn  ib   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xnd   vbn  vbn  vss vss sky130_fd_pr__nfet_01v8     w=2   l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
.ends gain_bias

* -----------------------------------------------------------------------------
* Two-stage Miller amplifier
* -----------------------------------------------------------------------------
* tailm and outm count 0.30 uA units of the vbn reference.
.subckt gain_ota vdd vss inp inn o vbn vbp tailm=10 outm=6
* input stage
xtail tail vbn  vss  vss sky130_fd_pr__nfet_01v8     w=2   l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58 m={tailm}
xina  da   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=6   l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58
xinb  db   inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=6   l=3   ad=1.74 as=1.74 pd=12.58 ps=12.58
xca   m    vcn  da   vss sky130_fd_pr__nfet_01v8_lvt w=16  l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
xcb   n1   vcn  db   vss sky130_fd_pr__nfet_01v8_lvt w=16  l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
xlda  m    m    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16  l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58
xldb  n1   m    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16  l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58

* xin*: lvt keeps the tail 0.12 V above vss at slow_cold with the input at 0.65 V;
*       18 um2 trades 1/f noise against the inn capacitance that the divider sees
* xca, xcb: cascodes, W 16 L 1 at far lower current density than the xcd diode
* xld*: gm/ID near 20 at L 8; a W 4 load went into triode at fast_hot

* cascode gate follows the tail
* The diode sits on the tail node so that vcn rides with the input common mode
* and the input devices keep 0.19 to 0.25 V of VDS over the whole input range.
xcp   vcn  vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58
xcd   vcn  vcn  tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8   ad=0.15 as=0.15 pd=1.58  ps=1.58

* output stage
xcs   o    n1   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnk  o    vbn  vss  vss sky130_fd_pr__nfet_01v8     w=2   l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58 m={outm}

* xcs: gm 26 uS at 1.8 uA; L 2 keeps n1 low enough for the load at fast_hot
* xsnk: class A sink, 6 units cover the 0.6 uA divider current at 0.5 V out

* compensation, Cc 0.25 pF with Rz 0.2 MOhm: 60 deg with Cd and x as load
xrz   n1   z    vss sky130_fd_pr__res_high_po w=0.35 l=220
xcc   z    o    sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
.ends gain_ota

* -----------------------------------------------------------------------------
* Reference buffer
* -----------------------------------------------------------------------------
* The amplifier drives the gate of a super source follower (xsf, xsh), whose
* local loop gives vr a low impedance for the R1 current step (0.58 uA in
* 100 ns); the amplifier only trims the DC level.
.subckt gain_buffer vdd vss in sense o vbn vbp
xamp  vdd vss in sense g vbn vbp gain_ota tailm=4 outm=2
xsrc  o    vbp  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58 m=5
xsf   d    g    o    o   sky130_fd_pr__pfet_01v8_lvt w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
xsfb  d    vbn  vss  vss sky130_fd_pr__nfet_01v8     w=2   l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58 m=2
xsh   o    d    vss  vss sky130_fd_pr__nfet_01v8_lvt w=4   l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
xcdd  d    vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* xamp: 1.2 uA tail; its output g sits 0.14 V above vss at slow_cold
* xsrc: 1.5 uA into vr, leaves 0.3 uA in xsh when vr sources 0.6 uA (0.5 V out)
* xsf: 0.6 uA, own n-well on vr; with the well on vdd g hit vss at slow_cold
* xsh: lvt shunt, sinks the R1 current at the top of the range (1.2 uA)
* xcdd: 0.5 pF makes d the dominant pole of the follower loop (74 deg)
.ends gain_buffer

* -----------------------------------------------------------------------------
* Feedback divider
* -----------------------------------------------------------------------------
* 24 equal 20.8 kOhm units, R2 = 16, R1 = 8: R1 || R2 = 111 kOhm gives 43 nV/rtHz
.subckt gain_feedback out inn vr vss
xr2_0   out   r2_1  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_1   r2_1  r2_2  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_2   r2_2  r2_3  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_3   r2_3  r2_4  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_4   r2_4  r2_5  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_5   r2_5  r2_6  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_6   r2_6  r2_7  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_7   r2_7  r2_8  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_8   r2_8  r2_9  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_9   r2_9  r2_10 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_10  r2_10 r2_11 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_11  r2_11 r2_12 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_12  r2_12 r2_13 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_13  r2_13 r2_14 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_14  r2_14 r2_15 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr2_15  r2_15 inn   vss sky130_fd_pr__res_high_po w=0.5 l=30
xr1_0   inn   r1_1  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr1_1   r1_1  r1_2  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr1_2   r1_2  r1_3  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr1_3   r1_3  r1_4  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr1_4   r1_4  r1_5  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr1_5   r1_5  r1_6  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr1_6   r1_6  r1_7  vss sky130_fd_pr__res_high_po w=0.5 l=30
xr1_7   r1_7  vr    vss sky130_fd_pr__res_high_po w=0.5 l=30
.ends gain_feedback

* -----------------------------------------------------------------------------
* Gain stage
* -----------------------------------------------------------------------------
.subckt gain vdd vss in out vref ib
xbias vdd vss ib vbn              gain_bias
xmain vdd vss in   inn out vbn ib gain_ota
* vref_g carries gate loads only, so R1 returns to a buffered copy of it
xref  vdd vss vref vr  vr  vbn ib gain_buffer
xfb   out inn vr vss              gain_feedback
.ends gain
