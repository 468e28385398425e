Settle mode timer to its end, for the model fit
.param cpar=1.0
.include $ROOT/benches/model_settle_circuit.spice

.control
optran 0 1 1 0 0 0

* Hold the sensing nodes at vb_in
op
let vb = v(vb_in)
echo "vb = $&vb"
alter vmm dc = vb
alter vmm_d dc = vb

* Run the timer to the start of its end
* The run stops when det has fallen to 0.6 avdd, about 15 ms before run_h falls, because in some
* mismatch samples the solver does not get through the edge of run_h.
stop when v(xpga.xsettle.det) < $DET
tran 1u $STOP 0 10m
meas tran run_end when v(xpga.xsettle.det)=$DET fall=1 from=$DONE
meas tran vc_end find v(xpga.xsettle.vc) when v(xpga.xsettle.det)=$DET fall=1 from=$DONE
let run_end_s = run_end - $DONE
echo "run_end_s = $&run_end_s"
echo "vc_end = $&vc_end"
$MEASURE
.endc
.end
