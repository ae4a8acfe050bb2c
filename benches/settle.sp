* Isotrim start-up and settling
.include $ROOT/netlist/isotrim.spice

* supply ramp from 0 V, load
vvdd vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xi vdda 0 vref pin4 pin3 pin2 pin1 pin0 isotrim
cload vref 0 4p
rload vref 0 1meg

* code 16 through 1 kohm, the high pin following the supply
rpin4 vdda pin4 1k
rpin3 0 pin3 1k
rpin2 0 pin2 1k
rpin1 0 pin1 1k
rpin0 0 pin0 1k

* run until 250 us after the ramp ends, past the opening of the filter's bypass
.tran 0.1u {ramp+250u} 0 0.25u

.control
set num_threads=1
* A failed operating point must stop the deck. ngspice would otherwise fall back on a
* transient whose end is not a DC solution; 1 fs of it fails loudly instead.
optran 1 1 1 1e-15 1e-15 0
set wr_singlescale
option numdgt=8
save v(vdda) v(vref) v(xi.bypass) i(vvdd) @m.xi.xstartup.xminj.msky130_fd_pr__nfet_g5v0d10v5[id]
run
wrdata settle.dat v(vdda) v(vref) v(xi.bypass) i(vvdd) @m.xi.xstartup.xminj.msky130_fd_pr__nfet_g5v0d10v5[id]

* Take the final value from the DC solution at full supply. It runs after the transient,
* because an operating point that needs gmin stepping leaves a conductance of 1e-12 S on
* every node for the analyses after it, which pulled the filter's node 0.3 mV low.
op
wrdata settle_dc.dat v(vref)
.endc
.end
