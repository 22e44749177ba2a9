csa loop gain by Middlebrook injection in the Cf path
* =============================================================================
* csa_loop.sp  charge amplifier phase margin, 0.1 pA and 10 pA
* =============================================================================
.option gmin=1e-15 abstol=1e-16

* -----------------------------------------------------------------------------
* Supplies, bias lines, vgf replicas
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
iib1    ib1   0  1u
iib2    ib2   0  1u
iib3    ib3   0  1u
vrep    rep   0  0.8
xrep1   vgf1  vgf1 rep csa_unit
irep1   vgf1  0  1p
xrep2   vgf2  vgf2 rep csa_unit
irep2   vgf2  0  1p
xrep3   vgf3  vgf3 rep csa_unit
irep3   vgf3  0  1p

* -----------------------------------------------------------------------------
* Loops broken between out and the top plate of Cf; Mf stays closed for DC
* About 1.3 fF from in to out through Mf (its gate follows out) also stays
* closed, so the low-frequency figure is the Cf path's share of the loop gain.
* -----------------------------------------------------------------------------
cdet1   in1   0  200f
ileak1  in1   0  0.1p
cload1  out1  0  50f
vpz1    pz1   0  0.45
xamp1   vdd 0 in1 out1 ib1 csa_amp
xfb1    in1 out1 top1 pz1 vgf1 csa_feedback
vinj1   top1  out1 dc 0 ac 1
iinj1   0     top1 dc 0 ac 0

cdet2   in2   0  200f
ileak2  in2   0  10p
cload2  out2  0  50f
vpz2    pz2   0  0.45
xamp2   vdd 0 in2 out2 ib2 csa_amp
xfb2    in2 out2 top2 pz2 vgf2 csa_feedback
vinj2   top2  out2 dc 0 ac 1
iinj2   0     top2 dc 0 ac 0

* closed reference copy for the rest point
cdet3   in3   0  200f
ileak3  in3   0  1p
cload3  out3  0  50f
vpz3    pz3   0  0.45
x3      vdd 0 in3 out3 pz3 vgf3 ib3 csa

.control
op
print v(out1) v(out2) v(out3) v(in1) v(in2) v(x3.xamp.fold) v(x3.xamp.cp) v(x3.xamp.sink)

* voltage injection
ac dec 40 100 1g
let tv1 = -v(out1)/v(top1)
let tv2 = -v(out2)/v(top2)

* current injection
alter vinj1 acmag = 0
alter vinj2 acmag = 0
alter iinj1 acmag = 1
alter iinj2 acmag = 1
ac dec 40 100 1g
let ti1 = i(vinj1)/(1 - i(vinj1))
let ti2 = i(vinj2)/(1 - i(vinj2))

let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let mag1 = abs(t1)
let mag2 = abs(t2)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)
meas ac ugf1 when mag1=1 fall=1
meas ac ugf2 when mag2=1 fall=1
meas ac phu1 find ph1 when mag1=1 fall=1
meas ac phu2 find ph2 when mag2=1 fall=1
meas ac tmid1 find mag1 at=10k
meas ac tmid2 find mag2 at=10k
let pm1 = 180 + phu1
let pm2 = 180 + phu2
let pm_csa_deg = min(pm1, pm2)
let ugf_csa_hz = min(ugf1, ugf2)
let t10k_db = 20*log10(min(tmid1, tmid2))
echo "pm_csa_0p1pa_deg = $&pm1"
echo "pm_csa_10pa_deg = $&pm2"
echo "ugf_csa_0p1pa_hz = $&ugf1"
echo "ugf_csa_10pa_hz = $&ugf2"
echo "loop_gain_10khz_db = $&t10k_db"
echo "pm_csa_deg = $&pm_csa_deg"
echo "ugf_csa_hz = $&ugf_csa_hz"
.endc
.end
