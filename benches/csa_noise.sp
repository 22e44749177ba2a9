csa noise with ideal CR-RC-RC shapers
* =============================================================================
* csa_noise.sp  equivalent noise charge at 5 us and 40 us peaking
* =============================================================================
.option gmin=1e-15 abstol=1e-16
.include benches/lib/vgf_replica.inc
.param tau_short = 2.5u
.param tau_long  = 20u
.param r_shaper  = 100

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
* Detectors: 0.1 pA without and 10 pA with the leakage shot noise
* -----------------------------------------------------------------------------
* The ideal leakage source is silent, so a resistor of 2kT/(q IL) behind a
* blocking capacitor adds 2q IL (5.17 GOhm at 10 pA, 300 K).
cdet1   in1   0  200f
ileak1  in1   0  0.1p
iq1     in1   0  dc 0 ac 1
cdet2   in2   0  200f
ileak2  in2   0  10p
iq2     in2   0  dc 0 ac 0
rshot2  in2   blk2  5.17g  temp=26.85
cblk2   blk2  0  1

cload1  out1  0  50f
vpz1    pz1   0  0.45
cload2  out2  0  50f
vpz2    pz2   0  0.45
x1      vdd 0 in1 in1 out1 pz1 vgf1 ib1 0 csa
x2      vdd 0 in2 in2 out2 pz2 vgf2 ib2 0 csa

* -----------------------------------------------------------------------------
* Ideal CR-RC-RC shapers, unity gain, tau = tp/2
* -----------------------------------------------------------------------------
.subckt csa_bench_shaper in out tau=1u r=100
ebuf1  b1  0  in 0 1
cdiff  b1  d1 {tau/r}
rdiff  d1  0  {r} noisy=0
ebuf2  b2  0  d1 0 1
rint1  b2  d2 {r} noisy=0
cint1  d2  0  {tau/r}
ebuf3  b3  0  d2 0 1
rint2  b3  out {r} noisy=0
cint2  out 0  {tau/r}
.ends csa_bench_shaper

xs1s    out1  s1s  csa_bench_shaper tau={tau_short} r={r_shaper}
xs1l    out1  s1l  csa_bench_shaper tau={tau_long}  r={r_shaper}
xs2s    out2  s2s  csa_bench_shaper tau={tau_short} r={r_shaper}
xs2l    out2  s2l  csa_bench_shaper tau={tau_long}  r={r_shaper}

.control
* effective feedback capacitance from the integrator gain at 20 kHz
ac lin 1 20k 20k
let cf_eff = 1/(2*pi*20e3*abs(v(out1)))
let peak_per_e = 1.602177e-19/cf_eff*0.2707

noise v(s1s) iq1 dec 20 0.1 100meg
setplot noise2
let n1s = onoise_total
noise v(s1l) iq1 dec 20 0.01 100meg
setplot noise4
let n1l = onoise_total

alter iq1 acmag = 0
alter iq2 acmag = 1
noise v(s2s) iq2 dec 20 0.1 100meg
setplot noise6
let n2s = onoise_total
noise v(s2l) iq2 dec 20 0.01 100meg
setplot noise8
let n2l = onoise_total

let enc_5us_0p1pa_e  = noise2.n1s/ac1.peak_per_e
let enc_40us_0p1pa_e = noise4.n1l/ac1.peak_per_e
let enc_5us_10pa_e   = noise6.n2s/ac1.peak_per_e
let enc_40us_10pa_e  = noise8.n2l/ac1.peak_per_e
let cf_eff_ff = 1e15*ac1.cf_eff
echo "cf_eff_ff = $&cf_eff_ff"
echo "enc_5us_0p1pa_e = $&enc_5us_0p1pa_e"
echo "enc_40us_0p1pa_e = $&enc_40us_0p1pa_e"
echo "enc_5us_10pa_e = $&enc_5us_10pa_e"
echo "enc_40us_10pa_e = $&enc_40us_10pa_e"
.endc
.end
