power: supply current of the armed, idle channel
* =============================================================================
* power.sp  mean supply current while armed and waiting
* =============================================================================
* gear integration, largest step the .tran step; tscale = 0.5 halves it
.option gmin=1e-15 abstol=1e-16 method=gear
.include spice/icepeak.spice

vdd     vdd     0   {vdd}
cdet    in      0   200f
ileak   in      0   1p

* 5 us, trim code 3; clear for the first 10 us, then armed
vpt     pt_sel  0   0
vt0     t0d     0   {vdd}
vt1     t1d     0   {vdd}
vt2     trim2   0   0
rt0     t0d     trim0  1k
rt1     t1d     trim1  1k
vclr    clrd    0   pwl(0 {vdd} 10u {vdd} 10.005u 0)
rclr    clrd    clear  1k
vlck    lockout 0   0
vrst    reset   0   0
cout    out     0   10p
chold   hold    0   5p

xdut    vdd 0 in out pt_sel trim0 trim1 trim2 hold clear lockout reset icepeak

.param tscale = 1
.tran {100n*tscale} 100u 0 {100n*tscale}
.control
run
meas tran idd_avg avg i(vdd) from=50u to=100u
meas tran vsup avg v(vdd) from=50u to=100u
let power_uw = -idd_avg*vsup*1e6
echo "power_uw = $&power_uw"
.endc
.end
