* snapina gain over +-30 mV at the calibrated code
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/snapina.spice
.include $ROOT/benches/amp_sources.spice
.include $ROOT/benches/amp_fixture.spice
.csparam vhi={vdd}

* every operating point and sweep point of the amplifier falls back to gmin stepping in
* these runs, so the direct Newton attempts that fail anyway are cut short to save time
.options noopiter itl2=10

.control
set num_threads=1
set numdgt=10

* an operating point that stepping cannot find falls back to a transient of 1 ms, long
* enough for bias_ref to start; the default 10 us left it in its second state
optran 0 1 1 1u 1m 0

* first operating point, compared at the end with a transient from zero
op
let vbn_op = v(xdut.vbn)
set firstplot = $curplot
setplot const

* trim search in calibration mode, as the logic does it
* the code is summed from the kept bits, which saves a last operating point
alter vb7 dc = 0
let code = 0
let weight = 128
foreach bit vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = $&vhi
  op
  if v(out) lt v(vref)
    alter $bit dc = 0
  else
    let code = code + weight
  end
  let weight = weight / 2
end
print code

* amplify mode, 15 mV segments at common modes 0 and 0.3 V in one nested sweep
* (points 0 to 4 at 0 V, 5 to 9 at 0.3 V), so that only its first point starts cold
alter vcal dc = 0
dc vdiff -0.03 0.03 0.015 vcommon 0 0.3 0.3
let swing = v(out) - v(vref)
let first = 0
repeat 2
  let segment = first
  repeat 4
    let gain_vv = (swing[segment+1] - swing[segment]) / 0.015
    print gain_vv
    let segment = segment + 1
  end
  let first = first + 5
end

* the first operating point against a transient from zero, which settles in the state that
* bias_ref holds; source stepping can leave it in a second state with vbn about 10 mV higher
tran 2u 1m uic
let dc_state_uv = 1e6*abs({$firstplot}.vbn_op - v(xdut.vbn)[length(v(xdut.vbn)) - 1])
print dc_state_uv
.endc
.end
