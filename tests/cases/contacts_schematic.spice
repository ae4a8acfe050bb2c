* The cells of bench contacts
* isotrim_array
.subckt isotrim_array vt1 vt2 va vb vssa t0 t1
xq1 vssa vssa va sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1's diffusion section
xr1_0 va r1n1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=71.51
xr1_1 r1n1 r1n2 vssa sky130_fd_pr__res_generic_nd
* the length on a line of its own
+ w=0.5 l=71.51
xr1_2 r1n2 t0 vssa sky130_fd_pr__res_high_po w=1.41 l=6

* ladder with its n+ unit in parallel
xrl0 t0 t1 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl1 t1 vt1 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrls0 t0 vt1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68
xr1p_0 vt2 vb vssa sky130_fd_pr__res_high_po w=1.41 l=31
xrdn0 vssa vssa vssa sky130_fd_pr__res_generic_nd w=0.5 l=71.51
.ends isotrim_array

* isotrim_buf
.subckt isotrim_buf in out vssa
xrsense in out vssa sky130_fd_pr__res_generic_nd w=0.5 l=10
.ends isotrim_buf
