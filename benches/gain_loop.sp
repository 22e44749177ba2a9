* gain_loop
* =============================================================================
* gain_loop.sp  loop gains of the gain stage, Middlebrook injection
* =============================================================================
.option gmin=1e-15

* -----------------------------------------------------------------------------
* Corner-dependent bias
* -----------------------------------------------------------------------------
* The bias block's ib and vref_g at each corner, keyed by the corner's supply.
.param ibias = {vdd < 1.75 ? 0.79u : (vdd > 1.85 ? 1.33u : 1u)}
.param vrefg = {vdd < 1.75 ? 0.72  : (vdd > 1.85 ? 0.92  : 0.80)}

vdd     vdd     0       {vdd}
iib     ib      0       {ibias}
vref    vref    0       {vrefg}
vin     in      0       {vrefg}

* -----------------------------------------------------------------------------
* Gain stage as in gain.spice, reference buffer flattened
* -----------------------------------------------------------------------------
* Main loop: broken between the divider output (xfb port 2) and the
* amplifier's inverting input. Buffer loop: between vr and the amplifier's
* sense input. Follower loop: between d and the gate of xsh.
xbias   vdd 0 ib vbn                gain_bias
xmain   vdd 0 in   inn  out vbn ib  gain_ota
xfb     out inn_b vr 0              gain_feedback
vinj    inn     inn_b   dc 0 ac 0
iinj    0       inn     dc 0 ac 0

xamp    vdd 0 vref vrs g vbn ib     gain_ota tailm=4 outm=2
xsrc    vr   ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58 m=5
xsf     d    g    vr   vr  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsfb    d    vbn  0    0   sky130_fd_pr__nfet_01v8     w=2 l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58 m=2
xsh     vr   dg   0    0   sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xcdd    d    0    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
vinj2   vrs     vr      dc 0 ac 0
iinj2   0       vrs     dc 0 ac 0
vinj3   dg      d       dc 0 ac 0

* -----------------------------------------------------------------------------
* Shaper input load
* -----------------------------------------------------------------------------
xcd     out     x       sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
rx      x       xh      2.5meg
vxh     xh      0       0.45

* keeps the cell in the netlist that signoff supplies
vdd2    vdd2    0       {vdd}
iib2    ib2     0       {ibias}
xcell   vdd2 0 in outc vref ib2 gain

.control
alter vinj ac = 1
ac dec 20 10 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 10 1g
alter iinj ac = 0
alter vinj2 ac = 1
ac dec 20 10 1g
alter vinj2 ac = 0
alter iinj2 ac = 1
ac dec 20 10 1g
alter iinj2 ac = 0
alter vinj3 ac = 1
ac dec 20 10 1g

* -----------------------------------------------------------------------------
* Middlebrook combination
* -----------------------------------------------------------------------------
* The follower loop is broken at a gate, so the voltage run alone gives it.
let tv   = -ac1.v(inn_b)/ac1.v(inn)
let ti   = ac2.i(vinj)/(1 - ac2.i(vinj))
let t    = (tv*ti - 1)/(tv + ti + 2)
let tdb  = db(t)
let tph  = 180/pi*cph(t)
let tv2  = -ac3.v(vr)/ac3.v(vrs)
let ti2  = ac4.i(vinj2)/(1 - ac4.i(vinj2))
let t2   = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
let t3   = -ac5.v(d)/ac5.v(dg)
let tdb3 = db(t3)
let tph3 = 180/pi*cph(t3)
settype decibel tdb tdb2 tdb3
meas ac loop_dc_db   find tdb  at=100
meas ac fc_gain      when tdb=0  fall=1
meas ac ph_gain      find tph  when tdb=0  fall=1
meas ac buffer_dc_db find tdb2 at=100
meas ac fc_ref       when tdb2=0 fall=1
meas ac ph_ref       find tph2 when tdb2=0 fall=1
meas ac fc_follow    when tdb3=0 fall=1
meas ac ph_follow    find tph3 when tdb3=0 fall=1
let pm_gain_deg     = 180 + ph_gain
let pm_ref_deg      = 180 + ph_ref
let pm_follower_deg = 180 + ph_follow
let fc_gain_khz     = fc_gain/1e3
let fc_ref_khz      = fc_ref/1e3
let fc_follower_khz = fc_follow/1e3
echo "pm_gain_deg = $&pm_gain_deg"
echo "fc_gain_khz = $&fc_gain_khz"
echo "pm_ref_deg = $&pm_ref_deg"
echo "fc_ref_khz = $&fc_ref_khz"
echo "pm_follower_deg = $&pm_follower_deg"
echo "fc_follower_khz = $&fc_follower_khz"
.endc
.end
