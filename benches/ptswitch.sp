ptswitch: baseline after a live pt_sel change
* =============================================================================
* ptswitch.sp  5 us to 40 us at 0.2 ms, baseline holder recovery
* =============================================================================
* gear integration, largest step the .tran step; tscale = 0.5 halves it
.option gmin=1e-15 abstol=1e-16 method=gear
.include spice/icepeak.spice

vdd     vdd     0   {vdd}
cdet    in      0   200f
ileak   in      0   10p

vpt     ptd     0   pwl(0 0 0.2m 0 0.200005m {vdd})
vt0     t0d     0   {vdd}
vt1     t1d     0   {vdd}
rpt     ptd     pt_sel 1k
rt0     t0d     trim0  1k
rt1     t1d     trim1  1k
vt2     trim2   0   0
vclr    clear   0   {vdd}
vlck    lockout 0   0
vrst    reset   0   0
cout    out     0   10p
chold   hold    0   5p

xdut    vdd 0 in out pt_sel trim0 trim1 trim2 hold clear lockout reset icepeak

.param tscale = 1
.tran {5u*tscale} 6m 0 {5u*tscale}
.control
run
let error = v(xdut.shp_out) - v(xdut.vref_s)
wrdata ptswitch_wave.txt error
echo "ptswitch_run = 1"
.endc
.end
