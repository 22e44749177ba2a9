csa loop gain by Middlebrook injection at the input gate
* =============================================================================
* csa_loop.sp  charge amplifier phase margin, 0.1 pA and 10 pA
* =============================================================================
.option gmin=1e-15 abstol=1e-16
.include benches/lib/vgf_replica.inc

* -----------------------------------------------------------------------------
* Supplies, bias lines, vgf replicas
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
iib1    ib1   0  1u
iib2    ib2   0  1u
vrep    rep   0  0.8
xrep1   vgf1  rep  vgf_replica
irep1   vgf1  0  1p
xrep2   vgf2  rep  vgf_replica
irep2   vgf2  0  1p

* -----------------------------------------------------------------------------
* Loops broken at the input device's gate, a port of the csa
* -----------------------------------------------------------------------------
* The break is outside the cell, so that the drawn cell's flat extraction
* runs here as it is. vinj carries no DC, so Mf holds the rest point.
cdet1   in1   0  200f
ileak1  in1   0  0.1p
cload1  out1  0  50f
vpz1    pz1   0  0.45
x1      vdd 0 in1 gate1 out1 pz1 vgf1 ib1 0 csa
vinj1   gate1 in1  dc 0 ac 1
iinj1   0     gate1 dc 0 ac 0

cdet2   in2   0  200f
ileak2  in2   0  10p
cload2  out2  0  50f
vpz2    pz2   0  0.45
x2      vdd 0 in2 gate2 out2 pz2 vgf2 ib2 0 csa
vinj2   gate2 in2  dc 0 ac 1
iinj2   0     gate2 dc 0 ac 0

.control
op
print v(out1) v(out2) v(in1) v(in2)

* voltage injection
ac dec 40 100 1g
let tv1 = -v(in1)/v(gate1)
let tv2 = -v(in2)/v(gate2)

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
