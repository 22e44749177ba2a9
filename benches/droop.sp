droop: held peak over 1 ms under the ADC load
* =============================================================================
* droop.sp  1000 and 30000 e, ADC samples 5 us and 1 ms after hold
* =============================================================================
* gear integration, largest step the .tran step; tscale = 0.5 halves it
.option gmin=1e-15 abstol=1e-16 method=gear
.include benches/lib/mcu.inc
.include spice/icepeak.spice

.param pt_sel = 0
.param il     = 10p
* 5 us setting; the row runs at 70 C
.param gap    = 1.1m
.param t1     = 60u
.param t2     = {t1 + gap}
.param tstop  = {t2 + gap}
.param qs     = {1.602177e-19/100n}

vdd     vdd     0   {vdd}

* ---- detector ---------------------------------------------------------------
cdet    in      0   200f
ileak   in      0   {il}
iq      in      0   pwl(0 0 {t1} 0 {t1+1n} {1000*qs} {t1+100n} {1000*qs} {t1+101n} 0
+                       {t2} 0 {t2+1n} {30000*qs} {t2+100n} {30000*qs} {t2+101n} 0)

* ---- static pins: trim code 3 -----------------------------------------------
vpt     ptd     0   {vdd*pt_sel}
vt0     t0d     0   {vdd}
vt1     t1d     0   {vdd}
vt2     t2d     0   0
rpt     ptd     pt_sel 1k
rt0     t0d     trim0  1k
rt1     t1d     trim1  1k
rt2     t2d     trim2  1k
vrst    rstd    0   0
rrst    rstd    reset  1k

* ---- microcontroller ---------------------------------------------------------
* Fixed schedule, so that every window is a breakpoint: pedestal first (clear
* 0-25 us, lockout 15-35 us, sample 27-29 us), then for each event samples
* 12 us and 1.012 ms after it (at least 5 us after hold at every corner, and
* 1 ms apart), the ADC cap emptied 0.5 us before each, clear 20 us after.
vsmp    sample  0   pwl(0 0 27u 0 27.005u 1 29u 1 29.005u 0
+                       {t1+12u} 0 {t1+12.005u} 1 {t1+14u} 1 {t1+14.005u} 0
+                       {t1+1.012m} 0 {t1+1.012005m} 1 {t1+1.014m} 1 {t1+1.014005m} 0
+                       {t2+12u} 0 {t2+12.005u} 1 {t2+14u} 1 {t2+14.005u} 0
+                       {t2+1.012m} 0 {t2+1.012005m} 1 {t2+1.014m} 1 {t2+1.014005m} 0)
vemp    empty   0   pwl(0 0 {t1+11.5u} 0 {t1+11.505u} 1 {t1+11.9u} 1 {t1+11.905u} 0
+                       {t1+1.0115m} 0 {t1+1.011505m} 1 {t1+1.0119m} 1 {t1+1.011905m} 0
+                       {t2+11.5u} 0 {t2+11.505u} 1 {t2+11.9u} 1 {t2+11.905u} 0
+                       {t2+1.0115m} 0 {t2+1.011505m} 1 {t2+1.0119m} 1 {t2+1.011905m} 0)
vclrd   clrd    0   pwl(0 {vdd} 25u {vdd} 25.005u 0
+                       {t1+1.015m} 0 {t1+1.015005m} {vdd} {t1+1.035m} {vdd} {t1+1.035005m} 0
+                       {t2+1.015m} 0 {t2+1.015005m} {vdd} {t2+1.035m} {vdd} {t2+1.035005m} 0)
vlckd   lckd    0   pwl(0 0 15u 0 15.005u {vdd} 35u {vdd} 35.005u 0)
rclr    clrd    clear   1k
rlck    lckd    lockout 1k
xadc    out sample empty adc mcu_adc
chold   hold    0   5p

xdut    vdd 0 in out pt_sel trim0 trim1 trim2 hold clear lockout reset icepeak

.param tscale = 1
.tran {1u*tscale} {tstop} 0 {1u*tscale}
.control
run
wrdata droop_wave.txt v(hold) v(adc) v(sample) v(xdut.shp_out) v(out)
echo "droop_run = 1"
.endc
.end
