* Isotrim start-up

.subckt isotrim_startup vdda vssa vg vbn kick
* weak pull-up of the kick node
* four W 0.5 L 20 in series, about 0.2 uA with the gate at ground, so the kill device wins early
xmpu1 vdda vssa pu1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.32 as=0.32 pd=2.28 ps=2.28
xmpu2 pu1 vssa pu2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.32 as=0.32 pd=2.28 ps=2.28
xmpu3 pu2 vssa pu3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.32 as=0.32 pd=2.28 ps=2.28
xmpu4 pu3 vssa kick vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.32 as=0.32 pd=2.28 ps=2.28

* kill device on the bias leg
* W/L of 5 sinks 3.3 times the bias current, so the kick releases near 2% of it. Released
* at 10%, an undershoot of the loop re-fired the kick and held ss parts in a relaxation
* oscillation near 600 kHz after power-up.
xmkill kick vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=4 ad=12.8 as=19.2 pd=42.56 ps=63.84

* injector on the mirror gate
* W 1 L 2 pulls several uA from vg while kicked, and leaks pA once released
xminj vg kick vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.64 as=0.64 pd=3.28 ps=3.28

* estimated wiring
ckick kick vssa 10f
.ends isotrim_startup
