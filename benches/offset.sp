* Isotrim error amplifier offset

* supply and bias
vsupply vdda 0 {vdd}
ibias vdda vbn 3u
xbias vdda 0 vbn vbp isotrim_bias

* amplifier at the core common mode
* 0.733 V is v(xi.va) of the trim bench's reading at tt (code 16, 27 C, 3.3 V, W3p40L3p40 core)
xea vdda 0 inp inn out vbn vbp isotrim_ea
vinp inp 0 0.733
cload out 0 16p

* hold the output at its nominal level
* The servo drives inn from the output's deviation from vdda - 1.2 V, so v(inn) - v(inp) is the offset.
vnominal nominal vdda -1.2
eservo inn inp out nominal 1
.nodeset v(out)={vdd-1.2}

* Newton stops once an update is below reltol times the node voltage: 1e-5 keeps
* the offset, a few millivolts, clear of the default 1e-3 of the node voltage
.option reltol=1e-5 vntol=1e-8

.control
set num_threads=1
* A failed operating point must stop the deck. ngspice would otherwise fall back on a
* transient whose end is not a DC solution; 1 fs of it fails loudly instead.
optran 1 1 1 1e-15 1e-15 0
save v(inp) v(inn)
echo offset: solving the operating point
op
let vos_mv = (v(inn) - v(inp)) * 1000
print vos_mv
.endc
.end
