* The cells of bench contacts
* isotrim_array, extracted by Magic
.subckt isotrim_array vt1 vt2 va vb vssa t0 t1
X0 net_49_975_14 t0 vssa sky130_fd_pr__res_high_po_1p41 l=6
X1 vssa vssa vssa sky130_fd_pr__res_generic_nd w=0.5 l=71.51
X2 va net_27_03_6 vssa sky130_fd_pr__res_generic_nd w=0.5 l=71.51
X3 net_27_03_6 net_49_975_14 vssa sky130_fd_pr__res_generic_nd w=0.5 l=71.51
X4 t0 t1 vssa sky130_fd_pr__res_high_po_1p41 l=4.75
X5 t1 vt1 vssa sky130_fd_pr__res_high_po_1p41 l=4.75
X6 vt1 t0 vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68
X7 vssa vssa va sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 vt2 vb vssa sky130_fd_pr__res_high_po_1p41 l=31
Cw0 va vssa 2.59596e-15
Cw1 t0 vssa 1.60536e-15
.ends isotrim_array
