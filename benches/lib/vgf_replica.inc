* =============================================================================
* vgf_replica.inc  one Mf unit as a diode, for block benches of the csa
* =============================================================================
* A copy of csa_unit's devices, because the drawn csa's flat extraction has
* no csa_unit to instance.
.subckt vgf_replica d s
xa1 d   d na1 s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.145 pd=1.29 ps=1.29
xa2 na1 d na2 s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.145 pd=1.29 ps=1.29
xa3 na2 d s   s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.29  pd=1.29 ps=2.58
xb1 d   d nb1 s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.145 pd=1.29 ps=1.29
xb2 nb1 d nb2 s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.145 pd=1.29 ps=1.29
xb3 nb2 d s   s sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.145 as=0.29  pd=1.29 ps=2.58
.ends vgf_replica
