* gain_step
* =============================================================================
* gain_step.sp  gain, output level and step response
* =============================================================================
.option gmin=1e-15

vdd     vdd     0       {vdd}
iib     ib      0       1u
vref    vref    0       0.8
vin     in      0       dc 0.8 ac 1 pwl(0 0.8 20u 0.8 20.01u 0.896)
xdut    vdd 0 in out vref ib gain

* shaper input load
xcd     out     x       sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
rx      x       xh      2.5meg
vxh     xh      0       0.45

.control
op
let out_dc_v = v(out)
let idd_ua   = -i(vdd)*1e6
echo "out_dc_v = $&out_dc_v"
echo "idd_ua = $&idd_ua"

noise v(out) vin dec 10 100 1meg
setplot noise1
let noise_in_10k_nv  = inoise_spectrum[20]*1e9
let noise_in_100k_nv = inoise_spectrum[30]*1e9
echo "noise_in_10k_nv = $&noise_in_10k_nv"
echo "noise_in_100k_nv = $&noise_in_100k_nv"


dc vin 0.70 1.00 0.005
meas dc out_lo find v(out) at=0.70
meas dc out_hi find v(out) at=1.00
meas dc out_a  find v(out) at=0.75
meas dc out_b  find v(out) at=0.85
let gain_v_per_v = (out_b - out_a)/0.1
let dev = abs(v(out) - (out_lo + (out_hi - out_lo)*(v(in) - 0.70)/0.30))
meas dc devmax max dev
let gain_span_v_per_v = (out_hi - out_lo)/0.30
let gain_err_pct = (gain_span_v_per_v/3 - 1)*100
let inl_pct = devmax/(out_hi - out_lo)*100
echo "gain_v_per_v = $&gain_v_per_v"
echo "gain_err_pct = $&gain_err_pct"
echo "inl_pct = $&inl_pct"
echo "out_top_v = $&out_hi"

tran 10n 60u
meas tran vpre  find v(out) at=19.9u
meas tran vpost find v(out) at=59u
let step_mv = (vpost - vpre)*1e3
let band = abs(v(out) - vpost) - 0.01*(vpost - vpre)
meas tran tset when band=0 cross=last
let settle_ns = (tset - 20u)*1e9
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
