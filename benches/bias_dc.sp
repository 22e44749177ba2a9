* bias_dc
* =============================================================================
* bias_dc.sp  bias currents, references and vgf
* =============================================================================
.option gmin=1e-15

vdd     vdd     0       {vdd}
vrst    reset   0       0
iload   vref_s  0       0
xdut    vdd 0 reset vgf vref_g vref_s ib_csa ib_gain ib_shaper ib_pdh bias

* line terminations
xdcsa   lcsa lcsa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcsa   lcsa    ib_csa  0
vmgain  vdd     lgain   1.3
vrgain  lgain   ib_gain 0
vmsh    vdd     lsh     0.9
vrsh    lsh     ib_shaper 0
vmpdh   vdd     ib_pdh  0

* unit Mf at 0.80 V source, as in the csa
vsf     sf      0       0.8
vdf     df      0       0.5
xf1     f1      vgf sf  sf sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2     f2      vgf f1  sf sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf3     df      vgf f2  sf sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit Mf with its source on vref_g, as the csa output sits there
vdg     dg      0       0.5
xg1     g1      vgf vref_g vref_g sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2     g2      vgf g1  vref_g sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3     dg      vgf g2  vref_g sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let ib_csa_ua    = i(vmcsa)*1e6
let ib_gain_ua   = i(vrgain)*1e6
let ib_shaper_ua = i(vrsh)*1e6
let ib_pdh_ua    = i(vmpdh)*1e6
let total_ua     = -i(vdd)*1e6
let vref_g_v     = v(vref_g)
let vref_s_v     = v(vref_s)
let vgf_v        = v(vgf)
let mf_pa        = i(vdf)*1e12
let mf_vref_pa   = i(vdg)*1e12
let vline_csa_v  = v(ib_csa)
let startup_na   = @m.xdut.xst1.msky130_fd_pr__pfet_01v8[id]*1e9
echo "ib_csa_ua = $&ib_csa_ua"
echo "ib_gain_ua = $&ib_gain_ua"
echo "ib_shaper_ua = $&ib_shaper_ua"
echo "ib_pdh_ua = $&ib_pdh_ua"
echo "total_ua = $&total_ua"
echo "vref_g_v = $&vref_g_v"
echo "vref_s_v = $&vref_s_v"
echo "vgf_v = $&vgf_v"
echo "mf_pa = $&mf_pa"
echo "mf_vref_pa = $&mf_vref_pa"
echo "vline_csa_v = $&vline_csa_v"
echo "startup_na = $&startup_na"
alter iload dc = 10n
op
let vref_s_10na_v = v(vref_s)
echo "vref_s_10na_v = $&vref_s_10na_v"
.endc
.end
