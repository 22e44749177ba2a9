ready_ptsel: wait after a live pt_sel change
* =============================================================================
* ready_ptsel.sp  baseline and re-arm after a pt_sel change, outside CI
* =============================================================================
* gear integration, largest step 50 us (tscale = 0.5 halves it)
.option gmin=1e-15 abstol=1e-16 method=gear
.include spice/icepeak.spice

.param il     = 10p
.param pt     = 0
.param tswap  = 1m
.param tstop  = 1.0
.param tscale = 1

* pt_sel starts at pt and swaps at tswap; one clear after the swap, and a
* last clear 0.1 s before the end to show that the channel then arms
vdd     vdd     0   {vdd}
cdet    in      0   200f
ileak   in      0   {il}

vpt     ptd     0   pwl(0 {vdd*pt} {tswap} {vdd*pt} {tswap+5u} {vdd*(1-pt)})
vclr    clrd    0   pwl(0 {vdd} 20u {vdd} 20.005u 0 {tswap+10u} 0 {tswap+10.005u} {vdd}
+                       {tswap+30u} {vdd} {tswap+30.005u} 0 {tstop-0.1} 0 {tstop-0.1+5n} {vdd}
+                       {tstop-0.1+20u} {vdd} {tstop-0.1+20.005u} 0)
vt0     trim0   0   {vdd}
vt1     trim1   0   {vdd}
rpt     ptd     pt_sel  1k
rclr    clrd    clear   1k
vt2     trim2   0   0
vlck    lockout 0   0
vrst    reset   0   0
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
wrdata ready_ptsel_wave.txt shp csa rdy v(hold) v(clear)
echo "ready_ptsel_run = 1"
.endc
.end
