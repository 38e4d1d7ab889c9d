* snapina raw offset at mid-code, trim bit weights and closed-loop bandwidth for the model
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/snapina.spice
.include $ROOT/benches/amp_sources.spice
.include $ROOT/benches/amp_fixture.spice
.csparam vhi={vdd}

.control
set num_threads=1
set numdgt=10

* calibration mode, both arms on inn at 0 V
op
let mid_out = v(out)
let mid_vref = v(vref)
print mid_out mid_vref

* one code below mid-code, then each lower bit on top of it
foreach bit vb6 vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = $&vhi
end
alter vb7 dc = 0
op
let below_out = v(out)
print below_out
foreach bit vb6 vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = 0
end
alter vb7 dc = $&vhi
foreach bit vb6 vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = $&vhi
  op
  let bit_out = v(out)
  print bit_out
  alter $bit dc = 0
end

* amplify mode at mid-code, closed-loop bandwidth for the settling time constant
alter vcal dc = 0
alter vdiff ac = 1
ac dec 20 100 1e6
meas ac low_db find vdb(out) at=100
let corner_db = low_db - 3
meas ac corner when vdb(out)=$&corner_db fall=1
print corner
.endc
.end
