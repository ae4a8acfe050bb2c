* short mirror for the netlist reader
.subckt demo_mirror vdda vssa vg vt1 vt2 ibias
xmp1a vt1 vg s1a vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=20 nf=8
xmp2 vt2 vg s2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=20 nf=8
xmp1b vt1 vg s1b vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=20 nf=8
xrd1a1 vdda d1a vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd1a2 d1a s1a vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd21 vdda d2 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd22 d2 s2 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd1b1 vdda d1b vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd1b2 d1b s1b vssa sky130_fd_pr__res_high_po w=0.69 l=105
xmp3 leg vg s3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 nf=10
xrd31 vdda s3 vssa sky130_fd_pr__res_high_po w=0.69 l=84
.ends demo_mirror
