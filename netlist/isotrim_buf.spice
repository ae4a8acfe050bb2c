* Isotrim output buffer

.subckt isotrim_buf vdda vssa in out sense vbn vbp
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
* G = 1 + 1/200 maps the core's zero-TC voltage, 1.19 to 1.21 V at vtap over the corners
* (trim bench), onto 1.200 V. G is a count of identical units, so head resistance and corners cancel;
* change it by a count, never by one unit's length. A 1% error of one unit moves G by
* under 0.01%, so the units are narrow: 201 of about 19 kohm draw 0.3 uA from vref.
xrtop sense fb vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot1 fb bot1 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot2 bot1 bot2 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot3 bot2 bot3 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot4 bot3 bot4 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot5 bot4 bot5 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot6 bot5 bot6 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot7 bot6 bot7 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot8 bot7 bot8 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot9 bot8 bot9 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot10 bot9 bot10 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot11 bot10 bot11 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot12 bot11 bot12 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot13 bot12 bot13 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot14 bot13 bot14 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot15 bot14 bot15 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot16 bot15 bot16 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot17 bot16 bot17 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot18 bot17 bot18 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot19 bot18 bot19 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot20 bot19 bot20 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot21 bot20 bot21 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot22 bot21 bot22 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot23 bot22 bot23 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot24 bot23 bot24 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot25 bot24 bot25 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot26 bot25 bot26 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot27 bot26 bot27 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot28 bot27 bot28 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot29 bot28 bot29 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot30 bot29 bot30 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot31 bot30 bot31 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot32 bot31 bot32 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot33 bot32 bot33 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot34 bot33 bot34 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot35 bot34 bot35 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot36 bot35 bot36 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot37 bot36 bot37 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot38 bot37 bot38 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot39 bot38 bot39 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot40 bot39 bot40 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot41 bot40 bot41 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot42 bot41 bot42 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot43 bot42 bot43 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot44 bot43 bot44 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot45 bot44 bot45 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot46 bot45 bot46 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot47 bot46 bot47 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot48 bot47 bot48 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot49 bot48 bot49 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot50 bot49 bot50 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot51 bot50 bot51 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot52 bot51 bot52 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot53 bot52 bot53 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot54 bot53 bot54 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot55 bot54 bot55 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot56 bot55 bot56 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot57 bot56 bot57 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot58 bot57 bot58 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot59 bot58 bot59 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot60 bot59 bot60 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot61 bot60 bot61 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot62 bot61 bot62 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot63 bot62 bot63 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot64 bot63 bot64 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot65 bot64 bot65 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot66 bot65 bot66 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot67 bot66 bot67 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot68 bot67 bot68 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot69 bot68 bot69 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot70 bot69 bot70 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot71 bot70 bot71 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot72 bot71 bot72 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot73 bot72 bot73 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot74 bot73 bot74 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot75 bot74 bot75 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot76 bot75 bot76 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot77 bot76 bot77 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot78 bot77 bot78 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot79 bot78 bot79 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot80 bot79 bot80 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot81 bot80 bot81 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot82 bot81 bot82 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot83 bot82 bot83 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot84 bot83 bot84 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot85 bot84 bot85 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot86 bot85 bot86 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot87 bot86 bot87 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot88 bot87 bot88 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot89 bot88 bot89 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot90 bot89 bot90 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot91 bot90 bot91 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot92 bot91 bot92 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot93 bot92 bot93 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot94 bot93 bot94 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot95 bot94 bot95 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot96 bot95 bot96 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot97 bot96 bot97 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot98 bot97 bot98 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot99 bot98 bot99 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot100 bot99 bot100 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot101 bot100 bot101 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot102 bot101 bot102 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot103 bot102 bot103 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot104 bot103 bot104 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot105 bot104 bot105 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot106 bot105 bot106 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot107 bot106 bot107 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot108 bot107 bot108 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot109 bot108 bot109 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot110 bot109 bot110 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot111 bot110 bot111 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot112 bot111 bot112 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot113 bot112 bot113 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot114 bot113 bot114 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot115 bot114 bot115 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot116 bot115 bot116 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot117 bot116 bot117 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot118 bot117 bot118 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot119 bot118 bot119 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot120 bot119 bot120 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot121 bot120 bot121 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot122 bot121 bot122 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot123 bot122 bot123 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot124 bot123 bot124 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot125 bot124 bot125 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot126 bot125 bot126 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot127 bot126 bot127 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot128 bot127 bot128 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot129 bot128 bot129 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot130 bot129 bot130 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot131 bot130 bot131 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot132 bot131 bot132 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot133 bot132 bot133 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot134 bot133 bot134 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot135 bot134 bot135 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot136 bot135 bot136 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot137 bot136 bot137 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot138 bot137 bot138 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot139 bot138 bot139 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot140 bot139 bot140 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot141 bot140 bot141 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot142 bot141 bot142 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot143 bot142 bot143 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot144 bot143 bot144 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot145 bot144 bot145 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot146 bot145 bot146 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot147 bot146 bot147 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot148 bot147 bot148 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot149 bot148 bot149 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot150 bot149 bot150 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot151 bot150 bot151 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot152 bot151 bot152 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot153 bot152 bot153 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot154 bot153 bot154 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot155 bot154 bot155 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot156 bot155 bot156 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot157 bot156 bot157 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot158 bot157 bot158 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot159 bot158 bot159 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot160 bot159 bot160 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot161 bot160 bot161 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot162 bot161 bot162 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot163 bot162 bot163 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot164 bot163 bot164 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot165 bot164 bot165 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot166 bot165 bot166 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot167 bot166 bot167 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot168 bot167 bot168 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot169 bot168 bot169 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot170 bot169 bot170 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot171 bot170 bot171 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot172 bot171 bot172 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot173 bot172 bot173 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot174 bot173 bot174 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot175 bot174 bot175 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot176 bot175 bot176 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot177 bot176 bot177 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot178 bot177 bot178 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot179 bot178 bot179 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot180 bot179 bot180 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot181 bot180 bot181 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot182 bot181 bot182 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot183 bot182 bot183 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot184 bot183 bot184 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot185 bot184 bot185 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot186 bot185 bot186 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot187 bot186 bot187 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot188 bot187 bot188 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot189 bot188 bot189 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot190 bot189 bot190 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot191 bot190 bot191 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot192 bot191 bot192 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot193 bot192 bot193 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot194 bot193 bot194 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot195 bot194 bot195 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot196 bot195 bot196 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot197 bot196 bot197 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot198 bot197 bot198 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot199 bot198 bot199 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrbot200 bot199 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=20

* estimated wiring
ctail tail vssa 30f
cfoldout foldout vssa 20f
cfoldmir foldmir vssa 20f
cstage1 stage1 vssa 30f
cmirror mirror vssa 20f
cfb fb vssa 40f
cout out vssa 50f
.ends isotrim_buf
