* =============================================================================
* gain.spice  noninverting gain-of-three stage
* =============================================================================

* -----------------------------------------------------------------------------
* Bias from the ib line
* -----------------------------------------------------------------------------
.subckt gain_bias vdd vss ib vbn
* 1 uA line termination, 0.25 uA copy into the nmos reference
xpd   ib   ib   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
xpm   vbn  ib   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xnd   vbn  vbn  vss vss sky130_fd_pr__nfet_01v8     w=2   l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
.ends gain_bias

* -----------------------------------------------------------------------------
* Two-stage Miller amplifier
* -----------------------------------------------------------------------------
* unit current 0.25 uA; tail = tailm units, output stage = outm units
.subckt gain_ota vdd vss inp inn o vbn tailm=4 outm=8 ccw=22.4
* input stage
xtail tail vbn  vss  vss sky130_fd_pr__nfet_01v8     w=2   l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58 m={tailm}
xina  m    inn  tail vss sky130_fd_pr__nfet_01v8     w=20  l=4 ad=5.8  as=5.8  pd=40.6  ps=40.6
xinb  n1   inp  tail vss sky130_fd_pr__nfet_01v8     w=20  l=4 ad=5.8  as=5.8  pd=40.6  ps=40.6
xlda  m    m    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=8 ad=1.16 as=1.16 pd=8.58  ps=8.58
xldb  n1   m    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=8 ad=1.16 as=1.16 pd=8.58  ps=8.58

* xin*: 12.5 nA/um, gm/ID 24 from the nfet_01v8 table, L 4 um for gain
* xld*: gm/ID near 10 at L 8 um keeps the load noise below the pair's

* output stage
xcs   o    n1   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=2 ad=2.32 as=2.32 pd=16.6  ps=16.6 m={outm/2}
xsnk  o    vbn  vss  vss sky130_fd_pr__nfet_01v8     w=2   l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58 m={outm}

* xcs: 2 uA at gm/ID 15; the 1 MOhm divider sets most of the stage gain
* xsnk: 8 units of the 0.25 uA vbn reference

* compensation, Cc 1 pF, Rz 83 kOhm above 1/gm of xcs
xrz1  n1   z1   vss sky130_fd_pr__res_high_po w=0.5 l=60
xrz2  z1   z2   vss sky130_fd_pr__res_high_po w=0.5 l=60
xcc   z2   o    sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
.ends gain_ota

* -----------------------------------------------------------------------------
* Feedback divider
* -----------------------------------------------------------------------------
.subckt gain_feedback out inn vr vss
* equal 41 kOhm units, R2 = 16, R1 = 8; 1 MOhm keeps the output stage gain
* R2
xr2_0   out   r2_1  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_1   r2_1  r2_2  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_2   r2_2  r2_3  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_3   r2_3  r2_4  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_4   r2_4  r2_5  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_5   r2_5  r2_6  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_6   r2_6  r2_7  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_7   r2_7  r2_8  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_8   r2_8  r2_9  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_9   r2_9  r2_10 vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_10  r2_10 r2_11 vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_11  r2_11 r2_12 vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_12  r2_12 r2_13 vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_13  r2_13 r2_14 vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_14  r2_14 r2_15 vss sky130_fd_pr__res_high_po w=0.5 l=60
xr2_15  r2_15 inn   vss sky130_fd_pr__res_high_po w=0.5 l=60
* R1
xr1_0   inn   r1_1  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr1_1   r1_1  r1_2  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr1_2   r1_2  r1_3  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr1_3   r1_3  r1_4  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr1_4   r1_4  r1_5  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr1_5   r1_5  r1_6  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr1_6   r1_6  r1_7  vss sky130_fd_pr__res_high_po w=0.5 l=60
xr1_7   r1_7  vr    vss sky130_fd_pr__res_high_po w=0.5 l=60
.ends gain_feedback

* -----------------------------------------------------------------------------
* Gain stage
* -----------------------------------------------------------------------------
.subckt gain vdd vss in out vref ib
xbias vdd vss ib vbn           gain_bias
xmain vdd vss in   inn out vbn gain_ota tailm=8 outm=8 ccw=15.8
* vref_g carries gate loads only, so R1 returns to a unity-gain copy of it
xref  vdd vss vref vr  vr  vbn gain_ota tailm=2 outm=8 ccw=22.4
xfb   out inn vr vss           gain_feedback
.ends gain
