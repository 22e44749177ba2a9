startup: bias from a dead supply
* =============================================================================
* startup.sp  bias start-up from a dead supply, 10 us and 1 ms ramps
* =============================================================================
* gear integration, largest step the .tran step; tscale = 0.5 halves it
.option gmin=1e-15 method=gear

* supply ramps
vfast   vdd1    0       pwl(0 0 10u {vdd})
vslow   vdd2    0       pwl(0 0 1m {vdd})
vrst    reset   0       0

* 10 us ramp
xfast   vdd1 0 reset vgf1 vrg1 vrs1 ib1 ig1 is1 ip1 bias
vm1     d1      ib1     0
xd1     d1 d1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1     ig1 ig1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1     is1 is1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1     ip1 ip1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 ms ramp
xslow   vdd2 0 reset vgf2 vrg2 vrs2 ib2 ig2 is2 ip2 bias
vm2     d2      ib2     0
xd2     d2 d2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2     ig2 ig2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2     is2 is2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2     ip2 ip2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(vm1) i(vm2) v(vgf1) v(vgf2) v(vrg1) v(vrs1) i(vfast) i(vslow)
.param tscale = 1
.tran {0.2u*tscale} 1.6m 0 {0.2u*tscale}
.control
run
meas tran ifinal1 find i(vm1) at=1.6m
meas tran ifinal2 find i(vm2) at=1.6m
let err1 = abs(i(vm1)/ifinal1 - 1)
let err2 = abs(i(vm2)/ifinal2 - 1)
meas tran tsettle1 when err1=0.05 cross=last
meas tran tsettle2 when err2=0.05 cross=last
meas tran vgf_end find v(vgf1) at=1.6m
meas tran vgf_100us find v(vgf1) at=100u
meas tran idd_end find i(vfast) at=1.6m
let settle_us     = tsettle1*1e6
let settle_1ms_us = tsettle2*1e6
let ib_final_ua   = ifinal1*1e6
let idd_final_ua  = -idd_end*1e6
echo "settle_us = $&settle_us"
echo "settle_1ms_us = $&settle_1ms_us"
echo "ib_final_ua = $&ib_final_ua"
echo "idd_final_ua = $&idd_final_ua"
echo "vgf_100us_v = $&vgf_100us"
echo "vgf_end_v = $&vgf_end"
.endc
.end
