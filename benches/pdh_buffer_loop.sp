* pdh_buffer_loop
* =============================================================================
* pdh_buffer_loop.sp  output buffer loop gain, Middlebrook injection, loaded
* by the ADC and unloaded
* =============================================================================
.option gmin=1e-15
* Input levels are the corner's baseline, 0.9 V and 1.4 V; the tracking
* loop holds h at the input.
.param vlow = {vdd < 1.75 ? 0.41 : vdd > 1.85 ? 0.52 : 0.45}
.param vin  = {vlow}

vdd     vdd     0       {vdd}
vref    vref    0       0.45
vin     in      0       {vin}
vlow    low     0       {vlow}
vclr    clear   0       0
vlck    lockout 0       0
vrst    reset   0       0
* The loop is opened at the series poly in front of the feedback gate (out
* to bf). Odd copies carry the voltage injection, even copies the current
* injection.
xdut3   vdd 0 in out3 hold3 clear lockout reset vref ib3 pdh
xdut4   vdd 0 in out4 hold4 clear lockout reset vref ib4 pdh
xdut5   vdd 0 in out5 hold5 clear lockout reset vref ib5 pdh
xdut6   vdd 0 in out6 hold6 clear lockout reset vref ib6 pdh
iib3    ib3     0       1u
iib4    ib4     0       1u
iib5    ib5     0       1u
iib6    ib6     0       1u

* with the ADC load (switch closed)
vz3     xdut3.bf out3   dc 0 ac 1
vx4     j4      out4    dc 0
vy4     j4      xdut4.bf dc 0
iz4     0       j4      dc 0 ac 1
radc3   out3    adc3    1k
cadc3   adc3    0       10p
radc4   out4    adc4    1k
cadc4   adc4    0       10p

* unloaded
vz5     xdut5.bf out5   dc 0 ac 1
vx6     j6      out6    dc 0
vy6     j6      xdut6.bf dc 0
iz6     0       j6      dc 0 ac 1

* The latch outputs are held in the tracking state (ready, re-arm passed,
* not armed, not holding) by sources of this bench. The loop runs through
* none of them, but left free the operating point found them half-way or in
* hold with the charging current forced, in a different state at each
* corner (the latches are bistable at dc).
.subckt tracking_state vdd rdy rdyb ok okb arm armb hq hqb
vrdy    rdy     0       {vdd}
vrdyb   rdyb    0       0
vok     ok      0       {vdd}
vokb    okb     0       0
varm    arm     0       0
varmb   armb    0       {vdd}
vhq     hq      0       0
vhqb    hqb     0       {vdd}
.ends tracking_state
xst3    vdd xdut3.rdy xdut3.rdyb xdut3.ok xdut3.okb xdut3.arm xdut3.armb xdut3.hq xdut3.hqb tracking_state
xst4    vdd xdut4.rdy xdut4.rdyb xdut4.ok xdut4.okb xdut4.arm xdut4.armb xdut4.hq xdut4.hqb tracking_state
xst5    vdd xdut5.rdy xdut5.rdyb xdut5.ok xdut5.okb xdut5.arm xdut5.armb xdut5.hq xdut5.hqb tracking_state
xst6    vdd xdut6.rdy xdut6.rdyb xdut6.ok xdut6.okb xdut6.arm xdut6.armb xdut6.hq xdut6.hqb tracking_state

* A failed crossing search leaves the preset -1 kHz and 0 deg, which then
* counts as the worst margin. Each level starts its operating point afresh
* (alterparam, then reset).
.control
let pm_buf = 180
let levels = vector(3)
let levels[0] = @vlow[dc]
let levels[1] = 0.9
let levels[2] = 1.4
let n = 0
while n < 3
  let level = levels[n]
  alterparam vin = $&level
  reset
  ac dec 40 100 1g
  let tv3  = -v(out3)/v(xdut3.bf)
  let ti4  = -i(vx4)/i(vy4)
  let t3   = (tv3*ti4 - 1)/(tv3 + ti4 + 2)
  let tdb3 = db(t3)
  let tph3 = 180/pi*cph(t3)
  let fc_load = -1
  let ph_load = -180
  let fc_free = -1
  let ph_free = -180
  meas ac fc_load when tdb3=0 fall=1
  meas ac ph_load find tph3 when tdb3=0 fall=1
  let tv5  = -v(out5)/v(xdut5.bf)
  let ti6  = -i(vx6)/i(vy6)
  let t5   = (tv5*ti6 - 1)/(tv5 + ti6 + 2)
  let tdb5 = db(t5)
  let tph5 = 180/pi*cph(t5)
  meas ac fc_free when tdb5=0 fall=1
  meas ac ph_free find tph5 when tdb5=0 fall=1
  let loaded_deg = 180 + ph_load
  let free_deg = 180 + ph_free
  let loaded_khz = fc_load/1e3
  let free_khz = fc_free/1e3
  echo "buffer at $&level V: loaded $&loaded_khz kHz $&loaded_deg deg, free $&free_khz kHz $&free_deg deg"
  if loaded_deg < pm_buf
    let pm_buf = loaded_deg
  end
  if free_deg < pm_buf
    let pm_buf = free_deg
  end
  let n = n + 1
end

let pm_buffer_deg = pm_buf
echo "pm_buffer_deg = $&pm_buffer_deg"
.endc
.end
