ready_power: channel ready time from a dead supply
* =============================================================================
* ready_power.sp  baseline and re-arm after power-up, outside CI
* =============================================================================
* gear integration, largest step 50 us (tscale = 0.5 halves it): after the
* first 200 us nothing moves faster than the charge amplifier's 18 ms
.option gmin=1e-15 abstol=1e-16 method=gear
.include spice/icepeak.spice

.param il     = 10p
.param pt     = 1
.param tstop  = 2.0
.param tscale = 1

* supply from 0 in 10 us; reset until 50 us, one clear, and a last clear
* 0.1 s before the end to show that the channel then arms
vdd     vdd     0   pwl(0 0 10u {vdd})
cdet    in      0   200f
ileak   in      0   {il}

vpt     ptd     0   pwl(0 0 10u {vdd*pt})
vt0     t0d     0   pwl(0 0 10u {vdd})
vt1     t1d     0   pwl(0 0 10u {vdd})
vrst    rstd    0   pwl(0 0 10u {vdd} 50u {vdd} 50.005u 0)
vclr    clrd    0   pwl(0 0 10u {vdd} 60u {vdd} 60.005u 0 {tstop-0.1} 0 {tstop-0.1+5n} {vdd}
+                       {tstop-0.1+20u} {vdd} {tstop-0.1+20.005u} 0)
rpt     ptd     pt_sel  1k
rt0     t0d     trim0   1k
rt1     t1d     trim1   1k
rrst    rstd    reset   1k
rclr    clrd    clear   1k
vt2     trim2   0   0
vlck    lockout 0   0
cout    out     0   10p
chold   hold    0   5p

xdut    vdd 0 in out pt_sel trim0 trim1 trim2 hold clear lockout reset icepeak

.save v(xdut.shp_out) v(xdut.csa_out) v(xdut.xpdh.rdy) v(hold) v(clear)
.tran {50u*tscale} {tstop} 0 {50u*tscale}
.control
run
let shp = v(xdut.shp_out)
let csa = v(xdut.csa_out)
let rdy = v(xdut.xpdh.rdy)
wrdata ready_power_wave.txt shp csa rdy v(hold) v(clear)
echo "ready_power_run = 1"
.endc
.end
