* short array for string tracing
.subckt demo va vb vssa
xa va n1 vssa sky130_fd_pr__res_high_po w=1.41 l=2.98
xb n1 vb vssa sky130_fd_pr__res_high_po_1p41 l=2.98
xdummy vssa vssa vssa sky130_fd_pr__res_high_po w=1.41 l=2.98
xc vb
+ n2 vssa sky130_fd_pr__res_high_po w=1.41 l=2.98
xd n2 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=2.98
xe va m1 vssa sky130_fd_pr__res_high_po w=1.41 l=2.98
xf m1 vb vssa sky130_fd_pr__res_high_po w=1.41 l=2.98
.ends demo

* short buffer divider
.subckt demo_divider vdda vssa in out sense
xrtop1 sense top1 vssa sky130_fd_pr__res_high_po w=0.35 l=50
xrtop2 top1 fb vssa sky130_fd_pr__res_high_po w=0.35 l=50
xrbot1 fb bot1 vssa sky130_fd_pr__res_high_po w=0.35 l=50
xrbot2 bot1 bot2 vssa sky130_fd_pr__res_high_po w=0.35 l=50
xrbot3 bot2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=50
.ends demo_divider
