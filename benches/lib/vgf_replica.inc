* =============================================================================
* vgf_replica.inc  one Mf unit as a diode, for block benches of the csa
* =============================================================================
* A copy of csa_unit's devices, because the drawn csa's flat extraction has
* no csa_unit to instance.
.subckt vgf_replica d s
xseg1 d  d n1 s sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.29
xseg2 n1 d n2 s sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.29 pd=2.29 ps=2.29
xseg3 n2 d s  s sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends vgf_replica
