* Isotrim supply rejection
.include $ROOT/netlist/isotrim.spice

* supply with the AC stimulus, load
vvdd vdda 0 dc {vdd} ac 1
xi vdda 0 vref pin4 pin3 pin2 pin1 pin0 isotrim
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

.control
set num_threads=1
* A failed operating point must stop the deck. ngspice would otherwise fall back on a
* transient whose end is not a DC solution; 1 fs of it fails loudly instead.
optran 1 1 1 1e-15 1e-15 0
save v(vref)
ac dec 10 1 1meg
meas ac gain_db find vdb(vref) at=1
meas ac gain_10k_db find vdb(vref) at=10k
let psrr = -gain_db
let psrr_10k = -gain_10k_db
set psrr_dc = "$&psrr"
set psrr_hf = "$&psrr_10k"

* write the rejection against frequency for the datasheet
let rejection_db = -vdb(vref)
wrdata psrr.dat rejection_db

* print only around a started core, whose zero-current state would pass as rejection
op
let vdc = v(vref)
echo "vref_dc_v = $&vdc"
if vdc > 1.08
  if vdc < 1.32
    echo "psrr_dc_db = $psrr_dc"
    echo "psrr_10k_db = $psrr_hf"
  end
end
.endc
.end
