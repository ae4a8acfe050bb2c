* Isotrim error amplifier

.subckt isotrim_ea vdda vssa inp inn out vbn vbp
* local pmos bias
* 0.5 uA at 0.25 uA/um from vbn itself, so the first stage is biased as soon as the core runs
xmnpbias pbias vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
* diode for the 0.5 uA, 0.083 uA/um (pfet table, L 8); an L 8 pfet on pbias sources 0.083 uA per um
xmppbias pbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=8 nf=1 ad=3.84 as=3.84 pd=13.28 ps=13.28

* tail current
* 2 uA tail, same density as the pbias diode. The input pair's gates load the tail, which
* must climb about 1 V after a power-up: 1.33 uA into a 6912 um2 pair settled in 74 us at ss, -40 C.
xmptail tail pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 nf=6 ad=7.68 as=10.24 pd=27.84 ps=37.12

* input pair
* 4608 um2 each, 0.18 mV threshold sigma against 0.25 mV at 2304 um2; 1 uA in 576 um runs
* in weak inversion for the highest gm
xmpinp foldp inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=576 l=8 nf=24 ad=184.32 as=199.68 pd=591.36 ps=640.64
* matched to xmpinp, same finger count and orientation
xmpinn foldn inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=576 l=8 nf=24 ad=184.32 as=199.68 pd=591.36 ps=640.64

* fold sinks
* 1.33 uA each, twice the sink reference. W 16 L 20 keeps the saturation voltage near 0.17 V
* above the degeneration drop
xmnsinkp1 foldp sinkbias sinkp vssa sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 nf=4 ad=5.12 as=7.68 pd=18.56 ps=27.84
* matched to xmnsinkp1
xmnsinkn1 foldn sinkbias sinkn vssa sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 nf=4 ad=5.12 as=7.68 pd=18.56 ps=27.84

* fold sink degeneration
* About 300 kohm drops 0.4 V at 1.33 uA, gm R near 4, so a sink's threshold weighs 5 times
* less in the offset. w 1.41 for 0.05% sigma a side; six 50 kohm units a side.
xrsinkp1 sinkp rsinkp1 vssa sky130_fd_pr__res_high_po w=1.41 l=215
xrsinkp2 rsinkp1 rsinkp2 vssa sky130_fd_pr__res_high_po w=1.41 l=215
xrsinkp3 rsinkp2 rsinkp3 vssa sky130_fd_pr__res_high_po w=1.41 l=215
xrsinkp4 rsinkp3 rsinkp4 vssa sky130_fd_pr__res_high_po w=1.41 l=215
xrsinkp5 rsinkp4 rsinkp5 vssa sky130_fd_pr__res_high_po w=1.41 l=215
xrsinkp6 rsinkp5 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=215
* matched to the units above
xrsinkn1 sinkn rsinkn1 vssa sky130_fd_pr__res_high_po w=1.41 l=215
xrsinkn2 rsinkn1 rsinkn2 vssa sky130_fd_pr__res_high_po w=1.41 l=215
xrsinkn3 rsinkn2 rsinkn3 vssa sky130_fd_pr__res_high_po w=1.41 l=215
xrsinkn4 rsinkn3 rsinkn4 vssa sky130_fd_pr__res_high_po w=1.41 l=215
xrsinkn5 rsinkn4 rsinkn5 vssa sky130_fd_pr__res_high_po w=1.41 l=215
xrsinkn6 rsinkn5 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=215

* nmos cascodes
* 0.35 uA fold current, L 2 keeps the fold nodes fast
xmncasp stage1 casn foldp vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
* matched to xmncasp; drains into the bottom of the cascode bias resistor
xmncasn casp casn foldn vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28

* pmos cascodes
* 0.35 uA at 0.04 uA/um, wide for a low saturation voltage
xmpcasp stage1 casp topp vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
* matched to xmpcasp
xmpcasn mirror casp topn vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56

* pmos cascode bias
* The fold current across 800 kohm (four 200 kohm units) sets casp 0.27 V below the mirror gate, so the load keeps
* its headroom as a PTAT drop and the cascodes stay on at any bias level during a start-up
* (a resistor replica fed from vbn starved them for about 50 us at ss, -40 C).
xrcasp1 mirror rcasp1 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasp2 rcasp1 rcasp2 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasp3 rcasp2 rcasp3 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasp4 rcasp3 casp vssa sky130_fd_pr__res_high_po w=0.35 l=200

* load mirror
* 240 um2 each at gm/ID 15, a saturation voltage near 0.1 V, so the degeneration fits
* the headroom at ff, 125 C
xmptopp1 topp mirror topps vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=10 nf=6 ad=7.68 as=10.24 pd=27.84 ps=37.12
* diode side of the load mirror, matched to xmptopp1
xmptopn1 topn mirror topns vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=10 nf=6 ad=7.68 as=10.24 pd=27.84 ps=37.12

* load mirror degeneration
* About 500 kohm drops 0.17 V at 0.35 uA, gm R near 2.7, so a load's threshold weighs
* 3.7 times less in the offset. Ten 50 kohm units a side, the mirror block's unit.
xrtopp1 vdda rtopp1 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopp2 rtopp1 rtopp2 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopp3 rtopp2 rtopp3 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopp4 rtopp3 rtopp4 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopp5 rtopp4 rtopp5 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopp6 rtopp5 rtopp6 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopp7 rtopp6 rtopp7 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopp8 rtopp7 rtopp8 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopp9 rtopp8 rtopp9 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopp10 rtopp9 topps vssa sky130_fd_pr__res_high_po w=0.69 l=105
* matched to the units above
xrtopn1 vdda rtopn1 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopn2 rtopn1 rtopn2 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopn3 rtopn2 rtopn3 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopn4 rtopn3 rtopn4 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopn5 rtopn4 rtopn5 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopn6 rtopn5 rtopn6 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopn7 rtopn6 rtopn7 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopn8 rtopn7 rtopn8 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopn9 rtopn8 rtopn9 vssa sky130_fd_pr__res_high_po w=0.69 l=105
xrtopn10 rtopn9 topns vssa sky130_fd_pr__res_high_po w=0.69 l=105

* sink bias
* 0.67 uA into the sink reference, half a fold sink
xmpsinkfeed sinkbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
* half the width of a fold sink, so each sink carries 1.33 uA
xmnsinkref1 sinkbias sinkbias sinkref vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
* twice a sink's degeneration, so the ratio holds as the resistors take over; three 200 kohm
* units, common to both sinks, so their mismatch adds no offset
xrsinkref1 sinkref rsinkref1 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrsinkref2 rsinkref1 rsinkref2 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrsinkref3 rsinkref2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=200

* nmos cascode bias
* 0.33 uA into the nmos cascode reference
xmpcasnfeed casn pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
* cascode replica at the cascode density
xmncasnref casn casn casnref vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
* 2.2 Mohm (eleven 200 kohm units) puts the fold nodes near 0.75 V, a PTAT level that clears the sink drop and
* saturation voltage at -40 C and stays below the input pair's tail at 125 C
xrcasn1 casnref rcasn1 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasn2 rcasn1 rcasn2 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasn3 rcasn2 rcasn3 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasn4 rcasn3 rcasn4 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasn5 rcasn4 rcasn5 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasn6 rcasn5 rcasn6 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasn7 rcasn6 rcasn7 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasn8 rcasn7 rcasn8 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasn9 rcasn8 rcasn9 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasn10 rcasn9 rcasn10 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xrcasn11 rcasn10 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=200

* output stage
* second stage, 3 uA in W 32 L 4 at gm/ID 12.6: its VSG moves little as the sink current
* follows vg, and at W 32 it stands high enough for the pmos cascode at ff, 125 C
xmpout out stage1 outtop vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=8 ad=10.24 as=12.8 pd=37.12 ps=46.4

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
* about 235 kohm nulling resistor, zero in the left half plane
xrzero stage1 zero vssa sky130_fd_pr__res_high_po w=0.69 l=500
* 4.1 pF in three units splits the poles against 16 pF of mirror gates on vg
xcmiller1 zero out sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcmiller2 zero out sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcmiller3 zero out sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* ramp balance
* 0.65 pF from stage1 to vssa offsets the charge that a supply ramp drives into stage1.
* Without it vref stood up to 1.4 mV high after the supply passed 3.0 V in a 1 ms
* power-up (ff, -40 C), beyond the 0.1% band; with it 0.74 mV at most at the five corners.
xcramp stage1 vssa sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* estimated wiring
ctail tail vssa 20f
cfoldp foldp vssa 10f
cfoldn foldn vssa 10f
cstage1 stage1 vssa 10f
cmirror mirror vssa 10f
cout out vssa 20f
.ends isotrim_ea
