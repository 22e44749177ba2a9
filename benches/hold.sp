hold: held peak against the shaper peak, 1000 to 30000 e
* =============================================================================
* hold.sp  pedestal, then 30000, 1000, 10000 and 3000 e at 10 pA
* =============================================================================
* gear integration, largest step the .tran step; tscale = 0.5 halves it
.option gmin=1e-15 abstol=1e-16 method=gear
.include benches/lib/mcu.inc
.include spice/icepeak.spice

.param pt_sel = 0
.param tscale = 1
.param il     = 10p
.param gap    = {pt_sel > 0.5 ? 300u : 60u}
.param t1     = 60u
.param t2     = {t1 + gap}
.param t3     = {t2 + gap}
.param t4     = {t3 + gap}
.param tstop  = {t4 + gap}
.param qs     = {1.602177e-19/100n}

vdd     vdd     0   {vdd}

* ---- detector ---------------------------------------------------------------
cdet    in      0   200f
ileak   in      0   {il}
iq      in      0   pwl(0 0 {t1} 0 {t1+1n} {30000*qs} {t1+100n} {30000*qs} {t1+101n} 0
+                       {t2} 0 {t2+1n} {1000*qs} {t2+100n} {1000*qs} {t2+101n} 0
+                       {t3} 0 {t3+1n} {10000*qs} {t3+100n} {10000*qs} {t3+101n} 0
+                       {t4} 0 {t4+1n} {3000*qs} {t4+100n} {3000*qs} {t4+101n} 0)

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
* pedestal: clear 0-25 us with lockout raised at 15 us, sample 27-29 us,
* lockout released at 35 us; each event read at minimum timing
varm    arm     0   pwl(0 1 {t1-5u} 1 {t1-4.99u} 0 {t2-5u} 0 {t2-4.99u} 1 {t2-4u} 1 {t2-3.99u} 0
+                       {t3-5u} 0 {t3-4.99u} 1 {t3-4u} 1 {t3-3.99u} 0
+                       {t4-5u} 0 {t4-4.99u} 1 {t4-4u} 1 {t4-3.99u} 0)
vpclr   pclr    0   pwl(0 1 25u 1 25.005u 0)
vplck   plck    0   pwl(0 0 15u 0 15.005u 1 35u 1 35.005u 0)
vpwin   pwin    0   pwl(0 0 27u 0 27.005u 1 29u 1 29.005u 0)
xmcu    vdd hold arm pclr plck pwin clear lockout sample empty tm mcu_read
xadc    out sample empty adc mcu_adc
chold   hold    0   5p

xdut    vdd 0 in out pt_sel trim0 trim1 trim2 hold clear lockout reset icepeak

.tran {tscale*gap/1000} {tstop} 0 {tscale*gap/1000}
.control
run
wrdata hold_wave.txt v(hold) v(adc) v(sample) v(xdut.shp_out) v(out)
echo "hold_run = 1"
.endc
.end
