* pdh_track_loop
* =============================================================================
* pdh_track_loop.sp  tracking loop gain, Middlebrook injection
* =============================================================================
.option gmin=1e-15
* Input levels are the corner's baseline, 0.9 V and 1.4 V. The current cur
* is drawn from the hold node, standing for the hold capacitor's charging
* current on a rising pulse: 0.4 and 3.2 uA at the baseline and at 0.9 V,
* at rest at 1.4 V. A pulse near 1.4 V is at its top and draws little, and
* the L 2 one-way device cannot pass 0.4 uA there with s at most 0.3 V below
* vdd.
.param vlow = {vdd < 1.75 ? 0.41 : vdd > 1.85 ? 0.52 : 0.45}
.param vin  = {vlow}
.param cur  = 0

vdd     vdd     0       {vdd}
vref    vref    0       0.45
vin     in      0       {vin}
vlow    low     0       {vlow}
vclr    clear   0       0
vlck    lockout 0       0
vrst    reset   0       0

* The loop is opened at the series poly in front of the feedback gate (h to
* hf). Copy 1 carries the voltage injection, copy 2 the current injection.
xdut1   vdd 0 in out1 hold1 clear lockout reset vref ib1 pdh
xdut2   vdd 0 in out2 hold2 clear lockout reset vref ib2 pdh
iib1    ib1     0       1u
iib2    ib2     0       1u
ifrc1   xdut1.h 0       dc {cur}
ifrc2   xdut2.h 0       dc {cur}
vz1     xdut1.hf xdut1.h dc 0 ac 1
vx2     j2      xdut2.h  dc 0
vy2     j2      xdut2.hf dc 0
iz2     0       j2      dc 0 ac 1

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
xst1    vdd xdut1.rdy xdut1.rdyb xdut1.ok xdut1.okb xdut1.arm xdut1.armb xdut1.hq xdut1.hqb tracking_state
xst2    vdd xdut2.rdy xdut2.rdyb xdut2.ok xdut2.okb xdut2.arm xdut2.armb xdut2.hq xdut2.hqb tracking_state

* A failed crossing search leaves the preset -1 kHz and 0 deg, which then
* counts as the worst margin. Each case starts its operating point afresh
* (alterparam, then reset).
.control
let pm_track = 180
let levels = vector(3)
let levels[0] = @vlow[dc]
let levels[1] = 0.9
let levels[2] = 1.4
let n = 0
while n < 3
  let level = levels[n]
  set currents = ( 0 0.4u 3.2u )
  if n = 2
    set currents = ( 0 )
  end
  foreach cur $currents
    alterparam vin = $&level
    alterparam cur = $cur
    reset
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
  let n = n + 1
end

let pm_track_deg = pm_track
echo "pm_track_deg = $&pm_track_deg"
.endc
.end
