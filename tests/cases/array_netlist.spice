* short core array for the netlist reader
.subckt demo_array vt1 vt2 va vb vssa t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
xq2_0 vssa vssa e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vssa vssa e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vssa vssa e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vssa vssa e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vssa vssa e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vssa vssa e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vssa vssa e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vssa vssa e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1 vssa vssa va sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2_0 vb r2n1 vssa sky130_fd_pr__res_high_po w=1.41 l=6
xr2_1 r2n1 r2n2 vssa sky130_fd_pr__res_high_po w=1.41 l=6
xr2_2 r2n2 e2 vssa sky130_fd_pr__res_high_po w=1.41 l=6
xr1_0 va r1n1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=20.6
xr1_1 r1n1 r1n2 vssa sky130_fd_pr__res_generic_nd w=0.5 l=20.6
xr1_2 r1n2 r1n3 vssa sky130_fd_pr__res_high_po w=1.41 l=6
xr1_3 r1n3 t0 vssa sky130_fd_pr__res_high_po w=1.41 l=6
xrl0 t0 t1 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl1 t1 t2 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl2 t2 t3 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl3 t3 t4 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl4 t4 t5 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl5 t5 t6 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl6 t6 t7 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl7 t7 t8 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl8 t8 t9 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl9 t9 t10 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl10 t10 t11 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl11 t11 t12 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl12 t12 t13 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl13 t13 t14 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl14 t14 t15 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl15 t15 t16 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl16 t16 t17 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl17 t17 t18 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl18 t18 t19 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl19 t19 t20 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl20 t20 t21 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl21 t21 t22 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl22 t22 t23 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl23 t23 t24 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl24 t24 t25 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl25 t25 t26 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl26 t26 t27 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl27 t27 t28 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl28 t28 t29 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl29 t29 t30 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrl30 t30 vt1 vssa sky130_fd_pr__res_high_po w=1.41 l=4.59
xrls0 t0 vt1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=76.68
xr1p_0 vt2 r1pn1 vssa sky130_fd_pr__res_high_po w=1.41 l=31
xr1p_1 r1pn1 vb vssa sky130_fd_pr__res_high_po w=1.41 l=31
xrdn0 vssa vssa vssa sky130_fd_pr__res_generic_nd w=0.5 l=20.6
.ends demo_array
