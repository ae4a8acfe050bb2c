* Isotrim brown-out and restart
.include $ROOT/netlist/isotrim.spice

* supply timing
* The dip starts 150 us in, after the bypass has opened at the slowest corner (90 us after
* the supply passes 3.0 V). The supply drops to 0 V because a partial dip leaves the bias
* alive. After 40 us at 0.5 V (27 C and 125 C) or 0.2 V (125 C) the core came back on its
* own stored charge, with the kick node below 0.6 V and the start-up idle.
.param edge=10u drop=150u fall=2u dip=0 hold=40u
.param back={drop+fall+hold}

* supply with its dip, load
vvdd vdda 0 dc {vdd} pwl(0 0 {edge} {vdd} {drop} {vdd} {drop+fall} {dip} {back} {dip} {back+edge} {vdd})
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

* run until 250 us after the return, past the second opening of the bypass
.tran 0.1u {back+edge+250u} 0 0.25u

.control
set num_threads=1
* Cut the transient fallback of a failed operating point to 1 fs. It then ends near the
* unstarted core, which the post rejects, rather than at a transient's end that looks
* like a DC solution.
optran 1 1 1 1e-15 1e-15 0
set wr_singlescale
option numdgt=8
save v(vdda) v(vref) v(xi.bypass) v(xi.kick)
run
wrdata brownout.dat v(vdda) v(vref) v(xi.bypass) v(xi.kick)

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
wrdata brownout_dc.dat v(vref)
.endc
.end
