* Isotrim error amplifier

.subckt isotrim_ea vdda vssa inp inn out vbn vbp
* local pmos bias
* 0.5 uA at 0.25 uA/um from vbn itself, so the first stage is biased as soon as the core runs
xmnpbias pbias vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
* diode for the 0.5 uA, 0.083 uA/um (pfet table, L 8); an L 8 pfet on pbias sources 0.083 uA per um
xmppbias pbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=8 nf=1 ad=3.84 as=3.84 pd=13.28 ps=13.28

* tail current
* 1.33 uA tail, same density as the pbias diode
xmptail tail pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=4 ad=5.12 as=7.68 pd=18.56 ps=27.84

* input pair
* 2304 um2 each, above the 800 um2 offset floor; 0.67 uA in 288 um runs in weak inversion for the highest gm
xmpinp foldp inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=288 l=8 nf=12 ad=92.16 as=107.52 pd=295.68 ps=344.96
* matched to xmpinp, same finger count and orientation
xmpinn foldn inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=288 l=8 nf=12 ad=92.16 as=107.52 pd=295.68 ps=344.96

* fold sinks
* three L 20 in series: 1.33 uA each at low gm/ID, so the sinks add little to the input-referred offset
xmnsinkp1 foldp sinkbias sinkp1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
* second of the stack
xmnsinkp2 sinkp1 sinkbias sinkp2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
* third of the stack
xmnsinkp3 sinkp2 sinkbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
* matched stack on the other fold node
xmnsinkn1 foldn sinkbias sinkn1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
* second of the stack
xmnsinkn2 sinkn1 sinkbias sinkn2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
* third of the stack
xmnsinkn3 sinkn2 sinkbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56

* nmos cascodes
* 0.67 uA fold current, L 2 keeps the fold nodes fast
xmncasp stage1 casn foldp vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
* matched to xmncasp
xmncasn mirror casn foldn vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28

* pmos cascodes
* 0.67 uA at 0.08 uA/um, wide for a low saturation voltage
xmpcasp stage1 casp topp vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
* matched to xmpcasp
xmpcasn mirror casp topn vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56

* load mirror
* two L 10 in series at the density of the replica below. The mirror gate wakes at vdda after a
* supply ramp, and stage1 is pulled low until the fold sink brings the gate down. Two L 20 (960 um2
* of gate) left a 47 us settling tail at ss, -40 C; 240 um2 gives 39 us for 0.51 mV offset sigma, not 0.44.
xmptopp1 topp1 mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=10 nf=3 ad=2.56 as=2.56 pd=10.56 ps=10.56
* upper half of the load device
xmptopp2 topp mirror topp1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=10 nf=3 ad=2.56 as=2.56 pd=10.56 ps=10.56
* diode side of the load mirror, matched to xmptopp1
xmptopn1 topn1 mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=10 nf=3 ad=2.56 as=2.56 pd=10.56 ps=10.56
* upper half of the diode side
xmptopn2 topn mirror topn1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=10 nf=3 ad=2.56 as=2.56 pd=10.56 ps=10.56

* sink bias
* 0.67 uA into the sink reference, half a fold sink
xmpsinkfeed sinkbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
* half the width of a fold sink stack, so each sink carries 1.33 uA
xmnsinkref1 sinkbias sinkbias sinkref1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
* second of the reference stack
xmnsinkref2 sinkref1 sinkbias sinkref2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
* third of the reference stack
xmnsinkref3 sinkref2 sinkbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28

* nmos cascode bias
* 0.33 uA into the nmos cascode reference
xmpcasnfeed casn pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
* narrow long stack sets casn high enough for the sinks to stay saturated
xmncasnref1 casn casn casnref1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 nf=1 ad=0.384 as=0.384 pd=2.48 ps=2.48
* second of the stack
xmncasnref2 casnref1 casn casnref2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 nf=1 ad=0.384 as=0.384 pd=2.48 ps=2.48
* third of the stack
xmncasnref3 casnref2 casn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 nf=1 ad=0.384 as=0.384 pd=2.48 ps=2.48

* pmos cascode bias
* 0.25 uA from vbn, fast for the same reason
xmncaspsink casp vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
* narrow long replica of the load sets the pmos cascode headroom
xmpcasptop1 casptop1 casp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
* upper half of the replica
xmpcasptop2 casptop casp casptop1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
* cascode replica at about the cascode density
xmpcaspcas casp casp casptop vdda sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=2 nf=1 ad=1.536 as=1.536 pd=6.08 ps=6.08

* output stage
* second stage, 3 uA in W 64 L 4 runs near weak inversion: its VSG moves little as the
* sink current follows vg, so stage1 follows a supply ramp closely (see the ramp balance)
xmpout out stage1 outtop vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 nf=16 ad=20.48 as=23.04 pd=74.24 ps=83.52

* output sink: a resistor, about 3 uA at vg near 2.1 V. It works from the first
* microsecond of a start-up and only ever adds positive conductance at vg, so no
* sink current can follow vg through the bias path. Three 228 kohm units.
xrsink1 out rsink1 vssa sky130_fd_pr__res_high_po w=0.35 l=250
xrsink2 rsink1 rsink2 vssa sky130_fd_pr__res_high_po w=0.35 l=250
xrsink3 rsink2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=250

* output pull-up limit
* Limits the pull-up near 8 uA at tt (4.5 to 6.7 uA at -40 C, 3.6 V), so a start from the
* high state cannot latch. It follows pbias, so early in a power-up it limits near 2 uA.
xmplim outtop pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=8 nf=8 ad=30.72 as=38.4 pd=101.12 ps=126.4

* miller compensation
* about 92 kohm nulling resistor, zero in the left half plane
xrzero stage1 zero vssa sky130_fd_pr__res_high_po w=0.69 l=200
* 7.2 pF in four units splits the poles against 16 pF of mirror gates on vg
xcmiller1 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiller2 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiller3 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiller4 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ramp balance
* In a supply ramp vg follows vdda at 1.00 and stage1 at 0.94 (ac run at tt), so the
* Miller capacitor drives 0.06 x 7.2 pF x dV/dt into stage1. 0.65 pF from stage1 to
* vssa draws it back out and a little more, which offsets the buffer's own lag. vref stood
* 1.4 mV high through a 1 ms power-up without it, and 1.2 mV high at ff, -40 C with 0.5 pF,
* at the edge of the band. More capacitance slows stage1's recovery at ss, -40 C.
xcramp stage1 vssa sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* estimated wiring
ctail tail vssa 20f
cfoldp foldp vssa 10f
cfoldn foldn vssa 10f
cstage1 stage1 vssa 10f
cmirror mirror vssa 10f
cout out vssa 20f
.ends isotrim_ea
