* Isotrim PTAT current mirror

.subckt isotrim_mirror vdda vssa vg vt1 vt2 ibias
* MP1, three units, and MP2, one unit, in the order A B A A around the centre
* W 64 L 20 at 2.5 uA a unit puts gm/ID near 9 (pfet table, L 20); 1280 um2 a unit
* eight 8 um fingers with the drains inside, diffusion strips 0.64 um long
xmp1a vt1 vg s1a vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=20 nf=8 ad=20.48 as=25.6 pd=69.12 ps=86.4
xmp2 vt2 vg s2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=20 nf=8 ad=20.48 as=25.6 pd=69.12 ps=86.4
xmp1b vt1 vg s1b vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=20 nf=8 ad=20.48 as=25.6 pd=69.12 ps=86.4
xmp1c vt1 vg s1c vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=20 nf=8 ad=20.48 as=25.6 pd=69.12 ps=86.4

* source degeneration
* 100 kohm drops 0.25 V at 2.5 uA, gm R near 2.3, so the ratio follows the resistors
* and the threshold mismatch weighs 3.3 times less. A resistor ratio error is PTAT, and
* the trim takes it out. Two w 0.69 l 105 units a leg, 50 kohm each.
xrd1a1 vdda d1a vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd1a2 d1a s1a vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd21 vdda d2 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd22 d2 s2 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd1b1 vdda d1b vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd1b2 d1b s1b vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd1c1 vdda d1c vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrd1c2 d1c s1c vssa sky130_fd_pr__res_high_po w=0.69 l=105

* bias leg
* ten fingers against eight and 0.8 of the degeneration carry 1.25 times a unit's current,
* which keeps the amplifier biases near 3.1 uA
xmp3 leg vg s3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 nf=10 ad=25.6 as=30.72 pd=86.4 ps=103.68
xrd31 vdda d3 vssa sky130_fd_pr__res_high_po w=0.69 l=84
xrd32 d3 s3 vssa sky130_fd_pr__res_high_po w=0.69 l=84

* bias leg limit
* About 270 kohm drops 0.8 V at 3.1 uA. With vg pulled low the leg falls into triode
* and stays near 8 uA, so the amplifier biases cannot run away with it.
xrleg1 leg leg1 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrleg2 leg1 leg2 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrleg3 leg2 ibias vssa sky130_fd_pr__res_high_po w=0.35 l=100

* estimated wiring
cvg vg vssa 90f
cvt1 vt1 vssa 50f
cvt2 vt2 vssa 30f
cibias ibias vssa 20f
.ends isotrim_mirror
