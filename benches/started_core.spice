* Isotrim started-core nodesets

* first guess of the operating point at full supply
* Without it the DC solution at full supply failed gmin and source stepping for one
* mismatch sample in 20 at ff_hot and ss_hot, and fell back on the unstarted core. The
* two amplifiers' stage1 nodes and the sequencer's states matter most.
* The folded-cascode nodes inside both amplifiers and the ladder taps are set as well.
* Without them sample 282 of 483 at ss_hot failed every stepping method at reltol 1e-4
* and 1e-5, and the failed retry voided the run. va and vb are left free, because VBE
* runs from 0.56 V at 125 C to 0.84 V at -40 C, and a guess fixed at the hot value kept
* the tt points from converging directly.
.nodeset v(xi.vg)={vdd-1.6} v(xi.vbp)={vdd-1.15} v(xi.vbn)=0.97 v(xi.vt1)=1.22 v(xi.vt2)=1.16
+ v(xi.vtap)=1.17 v(xi.vfilt)=1.17 v(vref)=1.22 v(xi.kick)=0
+ v(xi.xea.stage1)={vdd-1.0} v(xi.xbuf.stage1)={vdd-0.95} v(xi.run)={vdd} v(xi.bypass)=0
+ v(xi.xsequencer.ramp1)={vdd} v(xi.xsequencer.ramp2)={vdd} v(xi.xsequencer.done2)={vdd}
+ v(xi.xsequencer.wait1)=0 v(xi.xsequencer.wait2)=0 v(xi.xsequencer.low)=0

* inner nodes of the amplifier and the buffer
.nodeset v(xi.xea.tail)=1.7 v(xi.xea.foldn)=0.8 v(xi.xea.foldp)=0.8 v(xi.xea.casn)=1.9
+ v(xi.xea.casp)={vdd-1.6} v(xi.xea.topn)={vdd-0.45} v(xi.xea.topp)={vdd-0.45} v(xi.xea.mirror)={vdd-1.3}
+ v(xi.xbuf.tail)=2.15 v(xi.xbuf.foldout)=0.75 v(xi.xbuf.foldmir)=0.75 v(xi.xbuf.casn)=1.8
+ v(xi.xbuf.casp)={vdd-1.65} v(xi.xbuf.loadout)={vdd-0.5} v(xi.xbuf.loadmir)={vdd-0.5} v(xi.xbuf.mirror)={vdd-1.2}

* ladder taps, 1.09 V at t0 rising 3.3 mV a tap
.nodeset v(xi.t0)=1.090 v(xi.t1)=1.093 v(xi.t2)=1.097 v(xi.t3)=1.100 v(xi.t4)=1.103 v(xi.t5)=1.107
+ v(xi.t6)=1.110 v(xi.t7)=1.113 v(xi.t8)=1.116 v(xi.t9)=1.120 v(xi.t10)=1.123 v(xi.t11)=1.126
+ v(xi.t12)=1.130 v(xi.t13)=1.133 v(xi.t14)=1.136 v(xi.t15)=1.140 v(xi.t16)=1.143 v(xi.t17)=1.146
+ v(xi.t18)=1.149 v(xi.t19)=1.153 v(xi.t20)=1.156 v(xi.t21)=1.159 v(xi.t22)=1.163 v(xi.t23)=1.166
+ v(xi.t24)=1.169 v(xi.t25)=1.173 v(xi.t26)=1.176 v(xi.t27)=1.179 v(xi.t28)=1.182 v(xi.t29)=1.186
+ v(xi.t30)=1.189
