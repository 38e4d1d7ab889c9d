* snapina raw offset at mid-code and trim bit weights for the model
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/snapina.spice
.include $ROOT/benches/amp_supplies.spice
.include $ROOT/benches/code_sweep.spice
.include $ROOT/benches/amp_fixture.spice

* at the default reltol the settled output wanders by up to 50 uV from step to step (2 uV
* input-referred), so two runs of one sample differ, and the lowest bit weight is 2 % off
.options reltol=1e-4

.control
set num_threads=1
set numdgt=10

* codes 128, 127, then 128 with each lower bit, 150 us each after a start of 300 us
alter @vcode[pwl] = [ 0 128 300u 128 300.01u 127 450u 127 450.01u 129 600u 129 600.01u 130 750u 130 750.01u 132
+ 900u 132 900.01u 136 1050u 136 1050.01u 144 1200u 144 1200.01u 160 1350u 160 1350.01u 192 1510u 192 ]

* a transient from zero in calibration mode, both arms on inn at 0 V; operating points
* are avoided, since gmin and source stepping can settle bias_ref in a second state with
* 10 % more current that a transient leaves
tran 1u 1510u 0 5u uic
meas tran mid_out find v(out) at=300u
meas tran mid_vref find v(vref) at=300u
meas tran below_out find v(out) at=450u
foreach end 1510u 1350u 1200u 1050u 900u 750u 600u
  meas tran bit_out find v(out) at=$end
end

* settling from the step at 1350 us, about 100 mV at out
meas tran early_out find v(out) at=1360u
meas tran late_out find v(out) at=1390u
.endc
.end
