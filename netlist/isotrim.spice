* Isotrim top level

.subckt isotrim vdda vssa vref trim4 trim3 trim2 trim1 trim0
* core loop
xarray vt1 vt2 va vb vssa t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 isotrim_array
xmirror vdda vssa vg vt1 vt2 vbn isotrim_mirror
xea vdda vssa vb va vg vbn vbp isotrim_ea

* bias and start-up
xbias vdda vssa vbn vbp isotrim_bias
xstartup vdda vssa vg vbn kick isotrim_startup

* trim tap and output
xtrimsel vdda vssa trim4 trim3 trim2 trim1 trim0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 vt1 vtap isotrim_trimsel
xsequencer vdda vssa vt1 kick vbn vbp run bypass isotrim_sequencer
xfilter vssa vtap vfilt bypass isotrim_filter
xbuf vdda vssa vfilt vref vref vbn vbp run isotrim_buf

* estimated wiring between blocks
cvg vg vssa 40f
cvtap vtap vssa 40f
cvref vref vssa 60f
cvbn vbn vssa 40f
cvbp vbp vssa 40f
.ends isotrim
