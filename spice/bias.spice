* =============================================================================
* bias.spice  beta-multiplier bias, references and vgf replica
* =============================================================================

.subckt bias vdd vss reset vgf vref_g vref_s ib_csa ib_gain ib_shaper ib_pdh

* -----------------------------------------------------------------------------
* Beta multiplier core
* -----------------------------------------------------------------------------
* The K = 8 pair runs near weak inversion, so I0 R = UT ln 8 plus a moderate-
* inversion excess (72 mV at tt); I0 = 0.25 uA with R = 7 units of 41 kOhm.
xm1      vbn      vbn      vss      vss sky130_fd_pr__nfet_01v8     w=16   l=2   ad=4.64  as=4.64  pd=32.6  ps=32.6 
xm2      vbp      vbn      rs       vss sky130_fd_pr__nfet_01v8     w=16   l=2   ad=4.64  as=4.64  pd=32.6  ps=32.6  m=8
xm3      vbn      vbp      vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=4   ad=2.32  as=2.32  pd=16.6  ps=16.6 
xm4      vbp      vbp      vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=4   ad=2.32  as=2.32  pd=16.6  ps=16.6 
* xm1: 15.6 nA/um, gm/ID 24 from the nfet_01v8 table, L 2 um
* xm2: K = 8 units of xm1
* xm3, xm4: lvt for headroom at 1.71 V, gm/gds near 200 at L 4 um
xrc1    rs       rc1      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrc2    rc1      rc2      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrc3    rc2      rc3      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrc4    rc3      rc4      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrc5    rc4      rc5      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrc6    rc5      rc6      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrc7    rc6      vss      vss sky130_fd_pr__res_high_po w=0.5 l=60

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* The pull-up stack has its gate on vref_g: fully on while the core is dead,
* near threshold once vref_g sits at 0.8 V (4 nA at tt, 6 nA at fast_hot).
xst1     st1      vref_g   vdd      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42 
xst2     st2      vref_g   st1      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42 
xst3     st       vref_g   st2      vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42 
* xst4 out-sinks the stack by 100x once vbn is up
xst4     st       vbn      vss      vss sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58 
* xst5 kicks the core from vbp into vbn
xst5     vbp      st       vbn      vss sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58 

* -----------------------------------------------------------------------------
* Output sinks
* -----------------------------------------------------------------------------
* cascode gate: 0.25 uA into a long diode, vcn 0.74 V at tt
xm6      vcn      vbp      vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=4   ad=2.32  as=2.32  pd=16.6  ps=16.6 
xmcb     vcn      vcn      vss      vss sky130_fd_pr__nfet_01v8     w=0.5  l=8   ad=0.145 as=0.145 pd=1.58  ps=1.58 
* xo*: 4 units of xm1 for 1.0 uA; xk*: cascode, source near 0.16 V at tt
xocsa     ccsa     vbn      vss      vss sky130_fd_pr__nfet_01v8     w=16   l=2   ad=4.64  as=4.64  pd=32.6  ps=32.6  m=4
xkcsa     ib_csa   vcn      ccsa     vss sky130_fd_pr__nfet_01v8     w=8    l=0.5 ad=2.32  as=2.32  pd=16.6  ps=16.6 
xogain    cgain    vbn      vss      vss sky130_fd_pr__nfet_01v8     w=16   l=2   ad=4.64  as=4.64  pd=32.6  ps=32.6  m=4
xkgain    ib_gain  vcn      cgain    vss sky130_fd_pr__nfet_01v8     w=8    l=0.5 ad=2.32  as=2.32  pd=16.6  ps=16.6 
xoshaper  cshaper  vbn      vss      vss sky130_fd_pr__nfet_01v8     w=16   l=2   ad=4.64  as=4.64  pd=32.6  ps=32.6  m=4
xkshaper  ib_shaper vcn      cshaper  vss sky130_fd_pr__nfet_01v8     w=8    l=0.5 ad=2.32  as=2.32  pd=16.6  ps=16.6 
xopdh     cpdh     vbn      vss      vss sky130_fd_pr__nfet_01v8     w=16   l=2   ad=4.64  as=4.64  pd=32.6  ps=32.6  m=4
xkpdh     ib_pdh   vcn      cpdh     vss sky130_fd_pr__nfet_01v8     w=8    l=0.5 ad=2.32  as=2.32  pd=16.6  ps=16.6 

* -----------------------------------------------------------------------------
* Reference string
* -----------------------------------------------------------------------------
* 32 equal units, vref_s at 18/32 of vref_g. V = I R stays PTAT: 0.72 V at
* slow_cold, 0.92 V at fast_hot.
xm5      vref_g   vbp      vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=18.6 l=4   ad=5.39  as=5.39  pd=37.8  ps=37.8 
* xm5: 2.32 x I0 trims vref_g to 0.80 V at tt
xrs1    vref_g   s1       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs2    s1       s2       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs3    s2       s3       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs4    s3       s4       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs5    s4       s5       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs6    s5       s6       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs7    s6       s7       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs8    s7       s8       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs9    s8       s9       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs10   s9       s10      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs11   s10      s11      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs12   s11      s12      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs13   s12      s13      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs14   s13      vref_s   vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs15   vref_s   s15      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs16   s15      s16      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs17   s16      s17      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs18   s17      s18      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs19   s18      s19      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs20   s19      s20      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs21   s20      s21      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs22   s21      s22      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs23   s22      s23      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs24   s23      s24      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs25   s24      s25      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs26   s25      s26      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs27   s26      s27      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs28   s27      s28      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs29   s28      s29      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs30   s29      s30      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs31   s30      s31      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrs32   s31      vss      vss sky130_fd_pr__res_high_po w=0.5 l=60
* bypasses, 4 pF and 8 pF: vref_s is the shaper baseline and the trigger
* reference, so charge kicked in by the comparators lands on the larger one
xcg      vref_g   vss      sky130_fd_pr__cap_mim_m3_1 w=40 l=50
xcs      vref_s   vss      sky130_fd_pr__cap_mim_m3_1 w=50 l=80

* -----------------------------------------------------------------------------
* Picoampere divider
* -----------------------------------------------------------------------------
* xdiv copies the xm4 diode with its source lowered by 11 units carrying
* 2 I0. Both the drop and I0 R scale with UT, so the weak-inversion ratio
* exp(-dV/UT) holds over temperature and process: 8 pA out of 0.25 uA.
xm7      t        vbn      vss      vss sky130_fd_pr__nfet_01v8     w=16   l=2   ad=4.64  as=4.64  pd=32.6  ps=32.6  m=2
xrt1    vdd      t1       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrt2    t1       t2       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrt3    t2       t3       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrt4    t3       t4       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrt5    t4       t5       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrt6    t5       t6       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrt7    t6       t7       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrt8    t7       t8       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrt9    t8       t9       vss sky130_fd_pr__res_high_po w=0.5 l=60
xrt10   t9       t10      vss sky130_fd_pr__res_high_po w=0.5 l=60
xrt11   t10      t        vss sky130_fd_pr__res_high_po w=0.5 l=60
xdiv     nd       vbp      t        vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8   ad=0.122 as=0.122 pd=1.42  ps=1.42 
xn1      nd       nd       vss      vss sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58 
xn2      d        nd       vss      vss sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58 

* -----------------------------------------------------------------------------
* vgf replica loop
* -----------------------------------------------------------------------------
* Eight Mf units (each three L 20 um devices in series, the model's longest
* bin, n-well at the source) sit on vref_g and are forced to 8 pA by xn2; the
* follower sets their gate vgr so that one unit carries 1 pA. The replica never
* sees the vgf load, so its drain stays near the csa input level (0.5 to 0.9 V).
xr1      r1       vgr      vref_g   vref_g sky130_fd_pr__pfet_01v8  w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  m=8
xr2      r2       vgr      r1       vref_g sky130_fd_pr__pfet_01v8  w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  m=8
xr3      d        vgr      r2       vref_g sky130_fd_pr__pfet_01v8  w=2    l=20  ad=0.58  as=0.58  pd=4.58  ps=4.58  m=8
* xcd is the loop's dominant pole. The replica's picoampere gm must cross
* over well below its inner nodes r1 and r2, which the same 8 pA charge,
* so 0.3 pF puts the crossover near 100 Hz.
xcd      d        vss      sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xfol     vdd      d        vgr      vss sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58 
xfb      vgr      vbn      vss      vss sky130_fd_pr__nfet_01v8     w=4    l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58 
* xfb: 62 nA follower bias, 1.8 uS at vgr
* bypass, 2 pF
xcf      vgr      vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* -----------------------------------------------------------------------------
* vgf buffer
* -----------------------------------------------------------------------------
* Mf and Mpz couple 22 pF from csa_out onto vgf, so vgf is a copy of vgr from
* a slow follower: a 90 mV step on csa_out then moves vgf and not the replica,
* whose 2.9 pF of channel would carry the kick into vref_g and vref_s.
* 5T follower, 0.12 uA tail: 1.7 uS, so vgf settles back in about 15 us.
xvt      vt       vbp      vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58
xva      va       vgr      vt       vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58
xvb      vgf      vgf      vt       vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58
xvla     va       va       vss      vss sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
xvlb     vgf      va       vss      vss sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58
xcgf     vgf      vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* reset: vgf and vgr to vss, and d low so the follower lets go
xrv      vgf      reset    vss      vss sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58 
xrg      vgr      reset    vss      vss sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58 
xrd1     d        reset    rd       vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42 
xrd2     rd       reset    vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42 

.ends bias
