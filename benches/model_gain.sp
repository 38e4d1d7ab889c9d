* snapina gain at the code that the model found, with the mid-code offset repeated from benches/model_trim.sp
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/snapina.spice
.include $ROOT/benches/amp_sources.spice
.include $ROOT/benches/amp_fixture.spice
.csparam vhi={vdd}
.csparam code=$CODE

.control
set num_threads=1
set numdgt=10

* calibration mode at mid-code, as in benches/model_trim.sp
op
let repeat_out = v(out)
let repeat_vref = v(vref)
print repeat_out repeat_vref

* the model's code, MSB first
let weight = 128
let rest = code
foreach bit vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0
  if rest ge weight
    alter $bit dc = $&vhi
    let rest = rest - weight
  else
    alter $bit dc = 0
  end
  let weight = weight / 2
end

* amplify mode at +25 and -25 mV
alter vcal dc = 0
alter vdiff dc = 0.025
op
let high_out = v(out)
let high_vref = v(vref)
print high_out high_vref
alter vdiff dc = -0.025
op
let low_out = v(out)
let low_vref = v(vref)
print low_out low_vref
.endc
.end
