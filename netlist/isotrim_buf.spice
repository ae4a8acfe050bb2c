* Isotrim output buffer

.subckt isotrim_buf vdda vssa in out sense vbn vbp run
* tail current
* 2 uA at 0.083 uA/um, L 8 as the vbp diode
xmptail tail vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 nf=2 ad=7.68 as=15.36 pd=25.28 ps=50.56

* input pair
* 0.9 uA each at gm/ID 18, 384 um2 each for 0.6 mV
xmpin foldout in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 nf=8 ad=30.72 as=38.4 pd=101.12 ps=126.4
xmpfb foldmir fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 nf=8 ad=30.72 as=38.4 pd=101.12 ps=126.4

* fold sinks
* 1.6 uA each at gm/ID 6, two W 12 L 20 in series (480 um2) so that their share of the
* offset stays below the load's; one W 6 L 20 left a mismatch sample at 89.6 ppm/C
xmnfoldout foldout sinkbias foldoutlow vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=20 nf=2 ad=3.84 as=7.68 pd=13.28 ps=26.56
xmnfoldout2 foldoutlow sinkbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=20 nf=2 ad=3.84 as=7.68 pd=13.28 ps=26.56
xmnfoldmir foldmir sinkbias foldmirlow vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=20 nf=2 ad=3.84 as=7.68 pd=13.28 ps=26.56
xmnfoldmir2 foldmirlow sinkbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=20 nf=2 ad=3.84 as=7.68 pd=13.28 ps=26.56

* nmos cascodes
* 0.7 uA each at 0.07 uA/um, L 2 for fast fold nodes
xmncasout stage1 casn foldout vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=3.2 as=6.4 pd=11.28 ps=22.56
xmncasmir mirror casn foldmir vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=3.2 as=6.4 pd=11.28 ps=22.56

* pmos cascodes
* 0.7 uA each at 0.035 uA/um, wide for a low saturation voltage at ff and 125 C
xmpcasout stage1 casp loadout vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=6.4 as=12.8 pd=21.28 ps=42.56
xmpcasmir mirror casp loadmir vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=6.4 as=12.8 pd=21.28 ps=42.56

* load mirror
* 0.7 uA each at gm/ID 9. 256 um2 each: at 64 um2 the load's offset, which the trim turns
* into a slope error, put a mismatch sample's trimmed curve at 95 ppm/C.
xmploadout loadout mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 nf=2 ad=5.12 as=10.24 pd=21.28 ps=42.56
xmploadmir loadmir mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 nf=2 ad=5.12 as=10.24 pd=21.28 ps=42.56

* fold sink bias
* 0.5 uA at 0.083 uA/um from vbp, so the fold current tracks the tail
xmpsinkfeed sinkbias vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=8 nf=1 ad=3.84 as=3.84 pd=13.28 ps=13.28
* one third of a fold sink
xmnsinkref sinkbias sinkbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28

* nmos cascode bias
* 0.25 uA at 0.083 uA/um from vbp
xmpcasnfeed casn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=8 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
* cascode replica at about the cascode density
xmncasnref1 casn casn casnref vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28
* 0.02 uA/um puts the fold nodes near 0.75 V
xmncasnref2 casnref casnref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 nf=2 ad=3.84 as=7.68 pd=13.28 ps=26.56

* pmos cascode bias
* 0.5 uA at 0.25 uA/um from vbn
xmncaspsink casp vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
* cascode replica at about the cascode density
xmpcaspref casp casp caspref vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 nf=1 ad=3.84 as=3.84 pd=13.28 ps=13.28
* The load headroom is the PTAT bias current across 0.9 Mohm of poly, so it
* follows the load saturation voltage from 0.3 V (ss, -40 C) to 0.6 V (ff, 125 C).
xrcasp1 vdda rcasp1 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrcasp2 rcasp1 rcasp2 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrcasp3 rcasp2 rcasp3 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrcasp4 rcasp3 rcasp4 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrcasp5 rcasp4 rcasp5 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrcasp6 rcasp5 rcasp6 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrcasp7 rcasp6 rcasp7 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrcasp8 rcasp7 rcasp8 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrcasp9 rcasp8 caspref vssa sky130_fd_pr__res_high_po w=0.35 l=100

* output stage
* 4.5 uA at gm/ID 15 puts the output pole near 4 MHz on 4 pF, L 3 raises VSG so the
* pmos cascode stays saturated at ff and 125 C
xmpout out stage1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=128 l=3 nf=8 ad=40.96 as=51.2 pd=133.12 ps=166.4
* 2 uA at 0.25 uA/um from the filtered vbn
xmnout out vbnslow vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56

* output hold
* Holds the output device off until run rises. During a power-up the first stage is not
* biased yet, and the output followed the supply to 2.2 V (2.66 V at ff, 125 C). W 0.5 L 4
* leaks little into stage1 once off.
xmhold stage1 run vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.32 as=0.32 pd=2.28 ps=2.28

* sink bias filter
* 1 Mohm and 3.6 pF, corner near 44 kHz
xrfilt1 vbn filt1 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrfilt2 filt1 filt2 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrfilt3 filt2 filt3 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrfilt4 filt3 filt4 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrfilt5 filt4 filt5 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrfilt6 filt5 filt6 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrfilt7 filt6 filt7 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrfilt8 filt7 filt8 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrfilt9 filt8 filt9 vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrfilt10 filt9 vbnslow vssa sky130_fd_pr__res_high_po w=0.35 l=100
xcfilt1 vbnslow vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt2 vbnslow vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* miller compensation
* 70 kohm puts the zero in the left half plane near the unity-gain frequency, 70 deg at ff and 125 C
xrzero stage1 zero vssa sky130_fd_pr__res_high_po w=0.69 l=150
* 3.6 pF in two units: about 0.9 MHz of gain-bandwidth at tt. The output stands still while
* stage1 follows a supply ramp, so the capacitor draws C dV/dt from the first stage and vref
* lags by dV/dt over the gain-bandwidth in rad/s: 0.6 mV at 3.3 mV/us (5.4 pF gave 1.1 mV);
* one unit gave 31 deg at ff and 125 C
xcmiller1 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmiller2 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* feedback divider
* G = 1 + 3/61 maps the core's zero-TC voltage, 1.140 to 1.147 V at vtap over the corners
* (trim bench), onto 1.200 V at the middle of that span. G is a count of identical units, so
* head resistance and corners cancel; change it by a count, never by one unit's length. 64 units
* of about 21 kohm draw 0.9 uA from vref. Units of 45 kohm put 130 kohm on fb, whose pole with the
* input pair's gates cost 5 deg of the buffer's phase margin at ff, 125 C.
xrtop1 sense top1 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrtop2 top1 top2 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrtop3 top2 fb vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot1 fb bot1 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot2 bot1 bot2 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot3 bot2 bot3 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot4 bot3 bot4 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot5 bot4 bot5 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot6 bot5 bot6 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot7 bot6 bot7 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot8 bot7 bot8 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot9 bot8 bot9 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot10 bot9 bot10 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot11 bot10 bot11 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot12 bot11 bot12 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot13 bot12 bot13 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot14 bot13 bot14 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot15 bot14 bot15 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot16 bot15 bot16 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot17 bot16 bot17 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot18 bot17 bot18 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot19 bot18 bot19 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot20 bot19 bot20 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot21 bot20 bot21 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot22 bot21 bot22 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot23 bot22 bot23 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot24 bot23 bot24 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot25 bot24 bot25 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot26 bot25 bot26 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot27 bot26 bot27 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot28 bot27 bot28 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot29 bot28 bot29 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot30 bot29 bot30 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot31 bot30 bot31 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot32 bot31 bot32 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot33 bot32 bot33 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot34 bot33 bot34 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot35 bot34 bot35 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot36 bot35 bot36 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot37 bot36 bot37 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot38 bot37 bot38 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot39 bot38 bot39 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot40 bot39 bot40 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot41 bot40 bot41 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot42 bot41 bot42 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot43 bot42 bot43 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot44 bot43 bot44 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot45 bot44 bot45 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot46 bot45 bot46 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot47 bot46 bot47 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot48 bot47 bot48 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot49 bot48 bot49 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot50 bot49 bot50 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot51 bot50 bot51 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot52 bot51 bot52 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot53 bot52 bot53 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot54 bot53 bot54 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot55 bot54 bot55 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot56 bot55 bot56 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot57 bot56 bot57 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot58 bot57 bot58 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot59 bot58 bot59 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot60 bot59 bot60 vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrbot61 bot60 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22

* estimated wiring
ctail tail vssa 30f
cfoldout foldout vssa 20f
cfoldmir foldmir vssa 20f
cstage1 stage1 vssa 30f
cmirror mirror vssa 20f
cfb fb vssa 40f
cout out vssa 50f
.ends isotrim_buf
