* =============================================================================
* icepeak.spice  charge readout channel, top level
* =============================================================================

* -----------------------------------------------------------------------------
* Channel
* -----------------------------------------------------------------------------
* Wire loads are estimates for the schematic: metal 2 over metal 1 shield at
* about 0.1 fF/um, for the lengths of a 400 um channel floor plan.
.subckt icepeak vdd vss in out pt_sel trim0 trim1 trim2 hold clear lockout reset

xbias   vdd vss reset vgf vref_g vref_s ib_csa ib_gain ib_shaper ib_pdh      bias
xcsa    vdd vss in in csa_out x vgf ib_csa reset                            csa
xgain   vdd vss csa_out gain_out vref_g ib_gain                             gain
xshaper vdd vss gain_out x shp_out pt_sel trim0 trim1 trim2 vref_s ib_shaper shaper
xpdh    vdd vss shp_out out hold clear lockout reset vref_s ib_pdh          pdh

* estimated wire loads
cw_in   in      vss 10f
cw_csa  csa_out vss 20f
cw_gain gain_out vss 20f
cw_x    x       vss 30f
cw_shp  shp_out vss 30f
cw_out  out     vss 50f

.ends icepeak
