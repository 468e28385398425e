Settle mode elements at levels of the timer, for the model fit
.param cpar=1.0
.include $ROOT/benches/model_settle_circuit.spice

.control
optran 0 1 1 0 0 0

* Run the mode with vc held
* The circuit is the timer run's, so a mismatch sample draws the same devices. Each reading steps
* the held ends by 10 mV.
alter rvc = 1
alter @vpreset_drive[pwl] = [ 0 0 1 0 ]
alter @vdone_drive[pwl] = [ 0 $VDD 1 $VDD ]
$POINTS
.endc
.end
