* Isotrim filter sequencer

.subckt isotrim_sequencer vdda vssa vt1 kick vbn vbp run bypass
* supply divider
* vdda / 2.2 against vt1 (1.16 to 1.27 V) trips between 2.54 and 2.80 V, above the
* 2.3 to 2.5 V where the core regulates and below the 3.0 V supply; 22 units of
* w 0.35 l 500, about 10 Mohm, draw 0.33 uA
xrdt1 vdda rdt1 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt2 rdt1 rdt2 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt3 rdt2 rdt3 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt4 rdt3 rdt4 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt5 rdt4 rdt5 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt6 rdt5 rdt6 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt7 rdt6 rdt7 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt8 rdt7 rdt8 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt9 rdt8 rdt9 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt10 rdt9 rdt10 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt11 rdt10 rdt11 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdt12 rdt11 vdiv vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdb1 vdiv rdb1 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdb2 rdb1 rdb2 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdb3 rdb2 rdb3 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdb4 rdb3 rdb4 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdb5 rdb4 rdb5 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdb6 rdb5 rdb6 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdb7 rdb6 rdb7 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdb8 rdb7 rdb8 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdb9 rdb8 rdb9 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrdb10 rdb9 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=500

* supply comparator
* 0.25 uA tail from vbn, 0.25 uA/um at L 8; cmp rises while vt1 stands above vdiv
xmctail ctail vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.64 as=0.64 pd=3.28 ps=3.28
* weak inversion at 0.12 uA, a few mV of offset against 90 mV of margin at 3.0 V
xmcdiv cmp vdiv ctail vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.56 as=2.56 pd=9.28 ps=9.28
xmcref cmpd vt1 ctail vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.56 as=2.56 pd=9.28 ps=9.28
xmcload cmp cmpd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.28 as=1.28 pd=5.28 ps=5.28
xmcdiode cmpd cmpd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.28 as=1.28 pd=5.28 ps=5.28

* supply low, buffered
xmlowp1 cmpb cmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
xmlown1 cmpb cmp vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
xmlowp2 low cmpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
xmlown2 low cmpb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* hold delay
* About 40 nA from vbp into 0.21 pF reaches the inverter's trip 3 to 4 us after the kick
* ends, once the core's overshoot has passed. Only the kick resets it. Reset by the supply
* monitor as well, the operating point crossed the monitor's trip during source stepping
* with the buffer held, and failed at four of the five corners.
xmq1 ramp1 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 ad=0.32 as=0.32 pd=2.28 ps=2.28
xc1 ramp1 vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmr1 ramp1 kick vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
xmi1p wait1 ramp1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.32 as=0.32 pd=2.28 ps=2.28
xmi1n wait1 ramp1 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.32 as=0.32 pd=2.28 ps=2.28
xmd1p run wait1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
xmd1n run wait1 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* bypass delay
* About 20 nA into 1.6 pF opens the bypass 45 to 80 us after the kick ends and the supply
* monitor clears, after the core's 0.1% settling at every corner and sample
xmq2 ramp2 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.32 as=0.32 pd=2.28 ps=2.28
xc2 ramp2 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xmr2k ramp2 kick vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
xmr2l ramp2 low vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
xmi2p wait2 ramp2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.32 as=0.32 pd=2.28 ps=2.28
xmi2n wait2 ramp2 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.32 as=0.32 pd=2.28 ps=2.28
xmd2p done2 wait2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
xmd2n done2 wait2 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
xmbp bypass done2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
xmbn bypass done2 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* estimated wiring
cvdiv vdiv vssa 20f
cramp1 ramp1 vssa 10f
cramp2 ramp2 vssa 10f
.ends isotrim_sequencer
