* pdh_thresh
* =============================================================================
* pdh_thresh.sp  trigger and re-arm levels above vref, slow ramp
* =============================================================================
* gear integration, largest step the .tran step; tscale = 0.5 halves it
.option gmin=1e-15 method=gear
.param vbase = {vdd < 1.75 ? 0.41 : vdd > 1.85 ? 0.52 : 0.45}
.param span  = 0.03
.param tramp = 300u

vdd     vdd     0       {vdd}
vref    vref    0       {vbase}
iib     ib      0       1u

* 0.1 mV/us up to 30 mV above vref and back; the trigger level is read on
* the way up, the re-arm level on the way down after a clear at the top
vsrc    src     0       pwl(0 {vbase} 20u {vbase} {20u+tramp} {vbase+span} {20u+2*tramp} {vbase})
rsrc    src     in      1k

xdut    vdd 0 in out hold clear lockout reset vref ib pdh
chold   hold    0       5p

vclr    clrd    0       pwl(0 0 {25u+tramp} 0 {25u+tramp+5n} {vdd} {45u+tramp} {vdd} {45u+tramp+5n} 0)
rclr    clrd    clear   1k
vlck    lockout 0       0
vrst    rstd    0       pwl(0 0 2u {vdd} 2.005u 0)
rrst    rstd    reset   1k

.save v(vdd) v(in) v(vref) v(xdut.trigb) v(xdut.rehi)
.param tscale = 1
.tran {50n*tscale} {40u+2*tramp} 0 {50n*tscale}
.control
run
let vth = v(vdd)[0]/2
meas tran trig_up   find v(in) when v(xdut.trigb)=vth fall=1
meas tran rearm_dn  find v(in) when v(xdut.rehi)=vth fall=1 from=345u
let vr = v(vref)[0]
let trig_mv  = (trig_up - vr)*1e3
let rearm_mv = (rearm_dn - vr)*1e3
let trig_e   = trig_mv/26.7e-3
let rearm_e  = rearm_mv/26.7e-3
echo "trig_mv = $&trig_mv"
echo "rearm_mv = $&rearm_mv"
echo "trig_e = $&trig_e"
echo "rearm_e = $&rearm_e"
.endc
.end
