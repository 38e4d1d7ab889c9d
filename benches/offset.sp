* snapina raw input offset at mid-code and trim range
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/snapina.spice
.include $ROOT/benches/amp_sources.spice
.include $ROOT/benches/amp_fixture.spice
.csparam vhi={vdd}

.control
set num_threads=1
set numdgt=10

* an operating point that stepping cannot find falls back to a transient of 1 ms, long
* enough for bias_ref to start; the default 10 us left it in its second state
optran 1 1 1 1u 1m 0

* calibration mode, both arms on inn at 0 V
op
let offset_raw_uv = 1e6*(v(out) - v(vref))/21
print offset_raw_uv
set midplot = $curplot
set firstplot = $curplot
let vbn_op = v(xdut.vbn)

* trim range at the end codes, input-referred
alter vb7 dc = 0
op
let trim_up_uv = 1e6*(v(out) - {$midplot}.out)/21
print trim_up_uv
foreach bit vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = $&vhi
end
op
let trim_down_uv = 1e6*({$midplot}.out - v(out))/21
print trim_down_uv

* the first operating point against a transient from zero, which settles in the state that
* bias_ref holds; source stepping can leave it in a second state with vbn about 10 mV higher
tran 2u 1m uic
let dc_state_uv = 1e6*abs({$firstplot}.vbn_op - v(xdut.vbn)[length(v(xdut.vbn)) - 1])
print dc_state_uv
.endc
.end
