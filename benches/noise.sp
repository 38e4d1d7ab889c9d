* snapina input-referred noise density at 1 kHz, amplify mode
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

alter vcal dc = 0
* first operating point, compared at the end with a transient from zero
op
let vbn_op = v(xdut.vbn)
set firstplot = $curplot
setplot const
alter vdiff ac = 1
noise v(out) vdiff lin 1 1000 1000 1
setplot noise1
let en_nv = 1e9*inoise_spectrum
print en_nv
let out_nv = 1e9*onoise_spectrum
print out_nv

* every device's part, which measure.noise groups by the nets of the netlist simulated
set filetype=ascii
write noise_parts.raw

* spectrum for the datasheet, after the figures so that they stand as they were
noise v(out) vdiff dec 10 1 1e6
setplot previous
wrdata noise.dat inoise_spectrum

* the first operating point against a transient from zero, which settles in the state that
* bias_ref holds; source stepping can leave it in a second state with vbn about 10 mV higher
tran 2u 1m uic
let dc_state_uv = 1e6*abs({$firstplot}.vbn_op - v(xdut.vbn)[length(v(xdut.vbn)) - 1])
print dc_state_uv
.endc
.end
