baseline: shaper baseline against vref_s at rest
* =============================================================================
* baseline.sp  shaper baseline error at 0.1 pA and 10 pA leakage
* =============================================================================
.option gmin=1e-15 abstol=1e-16
.include spice/icepeak.spice

.param pt_sel = 0

vdd     vdd     0   {vdd}
cdet    in      0   200f
ileak   in      0   0.1p

vpt     ptd     0   {vdd*pt_sel}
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

.control
op
let error_mv = (v(xdut.shp_out) - v(xdut.vref_s))*1e3
set low = "$&error_mv"
alter ileak dc = 10p
op
let low_mv = $low
let high_mv = (v(xdut.shp_out) - v(xdut.vref_s))*1e3
let worst = (abs(low_mv) gt abs(high_mv))*abs(low_mv) + (abs(low_mv) le abs(high_mv))*abs(high_mv)
echo "baseline_0p1pa_mv = $&low_mv"
echo "baseline_10pa_mv = $&high_mv"
echo "baseline_mv = $&worst"
.endc
.end
