Settle mode timer past its end, for the model fit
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

* Run the timer past its end
tran 1u $STOP 0 10m
meas tran run_end when v(run_h)=$HALF fall=1 from=$DONE
let run_end_s = run_end - $DONE
echo "run_end_s = $&run_end_s"
$MEASURE
.endc
.end
