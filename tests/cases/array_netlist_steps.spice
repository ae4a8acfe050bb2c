* short core array with the earlier ladder, an n+ unit under a poly unit each step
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
xrln0 t0 tm0 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl0 tm0 t1 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln1 t1 tm1 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl1 tm1 t2 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln2 t2 tm2 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl2 tm2 t3 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln3 t3 tm3 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl3 tm3 t4 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln4 t4 tm4 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl4 tm4 t5 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln5 t5 tm5 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl5 tm5 t6 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln6 t6 tm6 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl6 tm6 t7 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln7 t7 tm7 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl7 tm7 t8 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln8 t8 tm8 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl8 tm8 t9 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln9 t9 tm9 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl9 tm9 t10 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln10 t10 tm10 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl10 tm10 t11 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln11 t11 tm11 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl11 tm11 t12 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln12 t12 tm12 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl12 tm12 t13 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln13 t13 tm13 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl13 tm13 t14 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln14 t14 tm14 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl14 tm14 t15 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln15 t15 tm15 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl15 tm15 t16 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln16 t16 tm16 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl16 tm16 t17 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln17 t17 tm17 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl17 tm17 t18 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln18 t18 tm18 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl18 tm18 t19 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln19 t19 tm19 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl19 tm19 t20 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln20 t20 tm20 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl20 tm20 t21 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln21 t21 tm21 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl21 tm21 t22 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln22 t22 tm22 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl22 tm22 t23 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln23 t23 tm23 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl23 tm23 t24 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln24 t24 tm24 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl24 tm24 t25 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln25 t25 tm25 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl25 tm25 t26 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln26 t26 tm26 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl26 tm26 t27 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln27 t27 tm27 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl27 tm27 t28 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln28 t28 tm28 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl28 tm28 t29 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln29 t29 tm29 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl29 tm29 t30 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xrln30 t30 tm30 vssa sky130_fd_pr__res_generic_nd w=0.5 l=1.1
xrl30 tm30 vt1 vssa sky130_fd_pr__res_high_po w=5.73 l=1
xr1p_0 vt2 r1pn1 vssa sky130_fd_pr__res_high_po w=1.41 l=31
xr1p_1 r1pn1 vb vssa sky130_fd_pr__res_high_po w=1.41 l=31
xrdn0 vssa vssa vssa sky130_fd_pr__res_generic_nd w=0.5 l=20.6
.ends demo_array
