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

* started core as the operating point's first guess
.include $ROOT/benches/started_core.spice

* run until 250 us after the ramp ends, past the opening of the filter's bypass
.tran 0.1u {ramp+250u} 0 0.25u

.control
set num_threads=1
* Cut the transient fallback of a failed operating point to 1 fs. It then ends near the
* unstarted core, which the post rejects, rather than at a transient's end that looks
* like a DC solution.
optran 1 1 1 1e-15 1e-15 0
set wr_singlescale
option numdgt=8
save v(vdda) v(vref) v(xi.bypass) v(xi.vtap) v(xi.vfilt) i(vvdd) @m.xi.xstartup.xminj.msky130_fd_pr__nfet_g5v0d10v5[id]
run
wrdata settle.dat v(vdda) v(vref) v(xi.bypass) i(vvdd) @m.xi.xstartup.xminj.msky130_fd_pr__nfet_g5v0d10v5[id]

* Tighten Newton's tolerance for the DC solution alone. With the default reltol of 1e-3
* it stopped up to 0.6 mV from the solution at 1.26 V once the nodesets put it close.
option reltol=1e-4

* Take the final value from the DC solution at full supply. It runs after the transient,
* because an operating point that needs gmin stepping leaves a conductance of 1e-12 S on
* every node for the analyses after it, which pulled the filter's node 0.3 mV low.
op

* Solve again at other tolerances where the point lands on the unstarted core. Which
* tolerance converges varies from sample to sample: 1e-4 failed for one sample in 20 at
* ff_cold, and 1e-5 with vntol 1e-8 at -40 C at six crossings.
if v(vref) < 0.6
  option reltol=1e-5 vntol=1e-8
  op
end
if v(vref) < 0.6
  option reltol=1e-3 vntol=1e-6
  op
end
wrdata settle_dc.dat v(vref) v(xi.vtap) v(xi.vfilt)
.endc
.end
