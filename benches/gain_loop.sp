* gain_loop
* =============================================================================
* gain_loop.sp  loop gain of the gain stage, Middlebrook injection
* =============================================================================
.option gmin=1e-15

vdd     vdd     0       {vdd}
iib     ib      0       1u
vref    vref    0       0.8
vin     in      0       0.8

* closed-loop cell for the operating point
xdut    vdd 0 in outc vref ibc gain
iibc    ibc     0       1u

* the gain cell's own blocks, wired as in gain with the main loop opened at out
xbias   vdd 0 ib vbn                gain_bias
xmain   vdd 0 in   inn a   vbn      gain_ota tailm=4 outm=8 ccw=22.4
xref    vdd 0 vref vr  vr  vbn      gain_ota tailm=2 outm=8 ccw=22.4
xfb     b inn vr 0                  gain_feedback
vinj    b       a       dc 0 ac 1
iinj    0       b       dc 0 ac 0

* shaper input load
xcd     b       x       sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
rx      x       xh      2.5meg
vxh     xh      0       0.45

* reference buffer loop, opened at its output
xbufr   vdd 0 vref vq  vp  vbn      gain_ota tailm=2 outm=8 ccw=22.4
xbias2  vdd 0 ib2 vbn2              gain_bias
iib2    ib2     0       1u
vinj2   vq      vp      dc 0 ac 0
iinj2   0       vq      dc 0 ac 0
xfb2    vin2 inn2 vq 0              gain_feedback
xmain2  vdd 0 in   inn2 vin2 vbn2   gain_ota tailm=4 outm=8 ccw=22.4

.control
ac dec 20 1 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 1g
alter iinj ac = 0
alter vinj2 ac = 1
ac dec 20 1 1g
alter vinj2 ac = 0
alter iinj2 ac = 1
ac dec 20 1 1g

let tv  = -ac1.v(a)/ac1.v(b)
let ti  = ac2.i(vinj)/(1 - ac2.i(vinj))
let t   = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tv2  = -ac3.v(vp)/ac3.v(vq)
let ti2  = ac4.i(vinj2)/(1 - ac4.i(vinj2))
let t2   = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
settype decibel tdb tdb2
meas ac loop_dc_db find tdb at=10
meas ac fc_gain when tdb=0 fall=1
meas ac ph_gain find tph when tdb=0 fall=1
meas ac fc_ref when tdb2=0 fall=1
meas ac ph_ref find tph2 when tdb2=0 fall=1
let pm_gain_deg = 180 + ph_gain
let pm_ref_deg  = 180 + ph_ref
let fc_gain_khz = fc_gain/1e3
let fc_ref_khz  = fc_ref/1e3
echo "pm_gain_deg = $&pm_gain_deg"
echo "fc_gain_khz = $&fc_gain_khz"
echo "pm_ref_deg = $&pm_ref_deg"
echo "fc_ref_khz = $&fc_ref_khz"
.endc
.end
