* Isotrim output noise filter

.subckt isotrim_filter vssa in out bypass
* series resistor
* 20 units of w 0.35 l 1000, about 20 Mohm at 27 C. The switch's junction leakage at 125 C
* flows through it; 26 units left 0.0092% of vref at ss, 125 C with the passives high.
xr1 in r1 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr3 r2 r3 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr4 r3 r4 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr5 r4 r5 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr6 r5 r6 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr7 r6 r7 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr8 r7 r8 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr9 r8 r9 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr10 r9 r10 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr11 r10 r11 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr12 r11 r12 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr13 r12 r13 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr14 r13 r14 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr15 r14 r15 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr16 r15 r16 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr17 r16 r17 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr18 r17 r18 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr19 r18 r19 vssa sky130_fd_pr__res_high_po w=0.35 l=1000
xr20 r19 out vssa sky130_fd_pr__res_high_po w=0.35 l=1000

* shunt capacitor
* seven 30 um squares, about 13 pF: kT/C near 18 uVrms at 27 C, corner near 600 Hz.
* While the bypass is closed the capacitor hangs on the ladder's tap and slows the core's
* settling by about 0.35 us a picofarad (ss, -40 C).
xc1 out vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 out vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 out vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 out vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 out vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 out vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 out vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bypass switch
* W 0.42 L 0.5, about 25 kohm with its gate at vdda, 0.3 us on the capacitor. Its junction
* on the capacitor's side leaks 3.4 pA at 125 C, 0.07 mV across the resistor; a W 1 switch
* leaked 12 pA. A longer switch lags the capacitor behind the tap and injects more charge
* when it opens (L 2 settled 1.3 us later).
xsw in bypass out vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* estimated wiring
cbypass bypass vssa 10f
.ends isotrim_filter
