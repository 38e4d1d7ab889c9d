* snapina gain at the code that the model found, with the mid-code offset repeated from benches/model_trim.sp
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/snapina.spice
.include $ROOT/benches/amp_supplies.spice
.include $ROOT/benches/code_sweep.spice
.include $ROOT/benches/amp_fixture.spice
.csparam vhi={vdd}

* at the default reltol the settled output wanders by up to 50 uV from step to step (2 uV
* input-referred), so two runs of one sample differ, and the lowest bit weight is 2 % off
.options reltol=1e-4

.control
set num_threads=1
set numdgt=10

* mid-code in calibration mode for 300 us as in benches/model_trim.sp, then amplify mode
* at the model's code with -25 mV for 200 us and +25 mV for 200 us
alter @vcode[pwl] = [ 0 128 300u 128 300.01u $CODE 710u $CODE ]
alter @vcal[pwl] = [ 0 $&vhi 300u $&vhi 300.01u 0 710u 0 ]
alter @vdiff[pwl] = [ 0 0 300u 0 300.01u -0.025 500u -0.025 500.01u 0.025 710u 0.025 ]

* a transient from zero, as in benches/model_trim.sp
tran 1u 710u 0 5u uic
meas tran repeat_out find v(out) at=300u
meas tran low_out find v(out) at=500u
meas tran low_vref find v(vref) at=500u
meas tran high_out find v(out) at=700u
meas tran high_vref find v(vref) at=700u
.endc
.end
