* Isotrim loop stability
* The top level is repeated here with a probe in each loop, because a probe must sit
* between two blocks. tests/test_benches.py holds it equal to netlist/isotrim.spice.

.subckt isotrim_probed vdda vssa vref trim4 trim3 trim2 trim1 trim0 eaout vg sense
* core loop
xarray vt1 vt2 va vb vssa t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 isotrim_array
xmirror vdda vssa vg vt1 vt2 vbn isotrim_mirror
xea vdda vssa vb va eaout vbn vbp isotrim_ea

* bias and start-up
xbias vdda vssa vbn vbp isotrim_bias
xstartup vdda vssa vg vbn kick isotrim_startup

* trim tap and output
xtrimsel vdda vssa trim4 trim3 trim2 trim1 trim0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 vt1 vtap isotrim_trimsel
xsequencer vdda vssa vt1 kick vbn vbp run bypass isotrim_sequencer
xfilter vssa vtap vfilt bypass isotrim_filter
xbuf vdda vssa vfilt vref sense vbn vbp run isotrim_buf

* estimated wiring between blocks
cvg vg vssa 40f
cvtap vtap vssa 40f
cvref vref vssa 60f
cvbn vbn vssa 40f
cvbp vbp vssa 40f
.ends isotrim_probed

* supply and load
vvdd vdda 0 {vdd}
xi vdda 0 vref pin4 pin3 pin2 pin1 pin0 eaout vg sense isotrim_probed
cload vref 0 4p
rload vref 0 1meg

* code 16 through 1 kohm
vpin4 src4 0 {vdd}
vpin0 src0 0 0
rpin4 src4 pin4 1k
rpin3 src0 pin3 1k
rpin2 src0 pin2 1k
rpin1 src0 pin1 1k
rpin0 src0 pin0 1k

* loop breaks, driver side second: core loop between the amplifier and the mirror gates,
* buffer loop between its output and its divider
vtcore vg eaout dc 0 ac 0
itcore 0 eaout dc 0 ac 0
vtbuf sense vref dc 0 ac 0
itbuf 0 vref dc 0 ac 0

.control
set num_threads=1
* A failed operating point must stop the deck. ngspice would otherwise fall back on a
* transient whose end is not a DC solution; 1 fs of it fails loudly instead.
optran 1 1 1 1e-15 1e-15 0
save v(eaout) v(vg) v(vref) v(sense) i(vtcore) i(vtbuf)

* check the operating point, a zero-current core has no loop to judge
op
let vdc = v(vref)
echo "vref_dc_v = $&vdc"
if vdc < 1.08
  echo "stability: the core did not start"
  quit 1
end
if vdc > 1.32
  echo "stability: the core sits in a high state"
  quit 1
end

* core loop, Middlebrook's voltage and current injections
alter vtcore ac = 1
ac dec 20 1m 100meg
let tv = -v(eaout)/v(vg)
alter vtcore ac = 0
alter itcore ac = 1
ac dec 20 1m 100meg
let ti = (1 + i(vtcore))/(-i(vtcore))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let dc_deg = loop_deg[0]
let dc_db = loop_db[0]
let pm = 180 + phase_ugf
echo "stability: core loop, $&dc_db dB and $&dc_deg deg at 1 mHz, unity gain at $&ugf Hz"
echo "core_ugf_hz = $&ugf"
if abs(dc_deg) < 30
  echo "pm_deg = $&pm"
end
alter itcore ac = 0

* buffer loop
alter vtbuf ac = 1
ac dec 20 1m 100meg
let tv = -v(vref)/v(sense)
alter vtbuf ac = 0
alter itbuf ac = 1
ac dec 20 1m 100meg
let ti = (1 + i(vtbuf))/(-i(vtbuf))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let dc_deg = loop_deg[0]
let dc_db = loop_db[0]
let pm = 180 + phase_ugf
echo "stability: buffer loop, $&dc_db dB and $&dc_deg deg at 1 mHz, unity gain at $&ugf Hz"
echo "buf_ugf_hz = $&ugf"
if abs(dc_deg) < 30
  echo "pm_deg = $&pm"
end
.endc
.end
