* Isotrim PTAT current mirror

.subckt isotrim_mirror vdda vssa vg vt1 vt2 ibias
* branch 1, branch 2 and bias leg
* W 64 L 20 at 2.5 uA puts gm/ID near 9 (pfet table, L 20), which keeps the core loop's
* gain near its value with R2 of 20 units; 1280 um2 a device for a ratio sigma near 0.42%
* eight 8 um fingers with the drains inside, diffusion strips 0.64 um long
xmp1 vt1 vg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=20 nf=8 ad=20.48 as=25.6 pd=69.12 ps=86.4
xmp2 vt2 vg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=20 nf=8 ad=20.48 as=25.6 pd=69.12 ps=86.4
* ten fingers against eight carry 1.25 times the branch current, which keeps the
* amplifier biases near 3.1 uA
xmp3 leg vg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 nf=10 ad=25.6 as=30.72 pd=86.4 ps=103.68

* bias leg limit
* About 270 kohm drops 0.8 V at 3.1 uA. With vg pulled low the leg falls into triode
* and stays near 8 uA, so the amplifier biases cannot run away with it.
xrleg1 leg leg1 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrleg2 leg1 leg2 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrleg3 leg2 ibias vssa sky130_fd_pr__res_high_po w=0.35 l=100

* estimated wiring
cvg vg vssa 60f
cvt1 vt1 vssa 30f
cvt2 vt2 vssa 30f
cibias ibias vssa 20f
.ends isotrim_mirror
