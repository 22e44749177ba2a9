* flat csa in the form of a Magic extraction, for the noise grouping tests
.subckt csa vdd vss in gate out pz vgf ib
X0 pz vgf n_a1 out sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=20
X1 n_a1 vgf n_a2 out sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=20
X2 n_a2 vgf out out sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=20
X3 in vgf n_b1 out sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=20
X4 n_b1 vgf n_b2 out sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=20
X5 out vgf n_b2 out sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=20
X6 out out out out sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=20
X7 fold gate vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.6 as=2.9 ps=20.6 w=10 l=1
X8 vss gate fold vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.6 as=2.9 ps=20.6 w=10 l=1
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.6 as=2.9 ps=20.6 w=10 l=1
X10 vdd pr vss sky130_fd_pr__res_high_po_0p35 l=25
X11 in out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X12 fold vgf
+ out out sky130_fd_pr__pfet_01v8 w=1 l=1
Cw0 gate vss 5.5e-15
.ends
