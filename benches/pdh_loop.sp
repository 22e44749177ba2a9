* pdh_loop
* =============================================================================
* pdh_loop.sp  tracking and buffer loop gain, Middlebrook injection
* =============================================================================
.option gmin=1e-15
* input levels: the corner's baseline (pmos pair), 0.9 V (both pairs) and
* 1.4 V (nmos pair)
.param vin  = 0.45
.param vlow = {vdd < 1.75 ? 0.41 : vdd > 1.85 ? 0.52 : 0.45}

vdd     vdd     0       {vdd}
vref    vref    0       0.45
vin     in      0       {vin}
vlow    low     0       {vlow}
vclr    clear   0       0
vlck    lockout 0       0
vrst    reset   0       0

* Each loop is opened at the series poly in front of its feedback gate
* (h to hf, out to bf). Odd copies carry the voltage injection, even copies
* the current injection.
xdut1   vdd 0 in out1 hold1 clear lockout reset vref ib1 pdh
xdut2   vdd 0 in out2 hold2 clear lockout reset vref ib2 pdh
xdut3   vdd 0 in out3 hold3 clear lockout reset vref ib3 pdh
xdut4   vdd 0 in out4 hold4 clear lockout reset vref ib4 pdh
xdut5   vdd 0 in out5 hold5 clear lockout reset vref ib5 pdh
xdut6   vdd 0 in out6 hold6 clear lockout reset vref ib6 pdh
iib1    ib1     0       1u
iib2    ib2     0       1u
iib3    ib3     0       1u
iib4    ib4     0       1u
iib5    ib5     0       1u
iib6    ib6     0       1u

* tracking loop, current forced through the one-way device
ifrc1   xdut1.h 0       dc 0
ifrc2   xdut2.h 0       dc 0
vz1     xdut1.hf xdut1.h dc 0 ac 1
vx2     j2      xdut2.h  dc 0
vy2     j2      xdut2.hf dc 0
iz2     0       j2      dc 0 ac 1

* buffer with the ADC load (switch closed)
vz3     xdut3.bf out3   dc 0 ac 1
vx4     j4      out4    dc 0
vy4     j4      xdut4.bf dc 0
iz4     0       j4      dc 0 ac 1
radc3   out3    adc3    1k
cadc3   adc3    0       10p
radc4   out4    adc4    1k
cadc4   adc4    0       10p

* buffer unloaded
vz5     xdut5.bf out5   dc 0 ac 1
vx6     j6      out6    dc 0
vy6     j6      xdut6.bf dc 0
iz6     0       j6      dc 0 ac 1

* A failed crossing search leaves the preset -1 kHz and 0 deg, which then
* counts as the worst margin.

* latches start armed-for-trigger (ready, not armed, not holding)
.nodeset v(xdut1.rdy)=1.8 v(xdut1.rdyb)=0 v(xdut1.arm)=0 v(xdut1.armb)=1.8 v(xdut1.hq)=0 v(xdut1.hqb)=1.8 v(xdut1.dly)=1.8
.nodeset v(xdut2.rdy)=1.8 v(xdut2.rdyb)=0 v(xdut2.arm)=0 v(xdut2.armb)=1.8 v(xdut2.hq)=0 v(xdut2.hqb)=1.8 v(xdut2.dly)=1.8
.nodeset v(xdut3.rdy)=1.8 v(xdut3.rdyb)=0 v(xdut3.arm)=0 v(xdut3.armb)=1.8 v(xdut3.hq)=0 v(xdut3.hqb)=1.8 v(xdut3.dly)=1.8
.nodeset v(xdut4.rdy)=1.8 v(xdut4.rdyb)=0 v(xdut4.arm)=0 v(xdut4.armb)=1.8 v(xdut4.hq)=0 v(xdut4.hqb)=1.8 v(xdut4.dly)=1.8
.nodeset v(xdut5.rdy)=1.8 v(xdut5.rdyb)=0 v(xdut5.arm)=0 v(xdut5.armb)=1.8 v(xdut5.hq)=0 v(xdut5.hqb)=1.8 v(xdut5.dly)=1.8
.nodeset v(xdut6.rdy)=1.8 v(xdut6.rdyb)=0 v(xdut6.arm)=0 v(xdut6.armb)=1.8 v(xdut6.hq)=0 v(xdut6.hqb)=1.8 v(xdut6.dly)=1.8

.control
let pm_track = 180
let pm_buf   = 180
let levels = vector(3)
let levels[0] = @vlow[dc]
let levels[1] = 0.9
let levels[2] = 1.4
let n = 0
while n < 3
  let level = levels[n]
  alter vin dc = $&level
  foreach cur 0 0.4u 3.2u
    alter ifrc1 dc = $cur
    alter ifrc2 dc = $cur
    ac dec 40 100 1g
    let fc_track = -1
    let ph_track = -180
    let tv  = -v(xdut1.h)/v(xdut1.hf)
    let ti  = -i(vx2)/i(vy2)
    let t   = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fc_track when tdb=0 fall=1
    meas ac ph_track find tph when tdb=0 fall=1
    let pm_now = 180 + ph_track
    let fc_now = fc_track/1e3
    echo "track at $&level V, $cur A: crossing $&fc_now kHz, margin $&pm_now deg"
    if pm_now < pm_track
      let pm_track = pm_now
    end
  end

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
  let pm_load = 180 + ph_load
  let pm_free = 180 + ph_free
  let fc_load_khz = fc_load/1e3
  let fc_free_khz = fc_free/1e3
  echo "buffer at $&level V: loaded $&fc_load_khz kHz $&pm_load deg, free $&fc_free_khz kHz $&pm_free deg"
  if pm_load < pm_buf
    let pm_buf = pm_load
  end
  if pm_free < pm_buf
    let pm_buf = pm_free
  end
  let n = n + 1
end

let pm_track_deg  = pm_track
let pm_buffer_deg = pm_buf
echo "pm_track_deg = $&pm_track_deg"
echo "pm_buffer_deg = $&pm_buffer_deg"
.endc
.end
