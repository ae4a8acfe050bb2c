* Isotrim started-core nodesets

* first guess of the operating point at full supply
* Without it the DC solution at full supply failed gmin and source stepping for one
* mismatch sample in 20 at ff_hot and ss_hot, and fell back on the unstarted core. The
* two amplifiers' stage1 nodes and the sequencer's states matter most.
.nodeset v(xi.vg)={vdd-1.6} v(xi.vbp)={vdd-1.15} v(xi.vbn)=0.97 v(xi.vt1)=1.22 v(xi.vt2)=1.16
+ v(xi.va)=0.56 v(xi.vb)=0.56 v(xi.vtap)=1.17 v(xi.vfilt)=1.17 v(vref)=1.22 v(xi.kick)=0
+ v(xi.xea.stage1)={vdd-1.0} v(xi.xbuf.stage1)={vdd-0.95} v(xi.run)={vdd} v(xi.bypass)=0
+ v(xi.xsequencer.ramp1)={vdd} v(xi.xsequencer.ramp2)={vdd} v(xi.xsequencer.done2)={vdd}
+ v(xi.xsequencer.wait1)=0 v(xi.xsequencer.wait2)=0 v(xi.xsequencer.low)=0
