* snapina closed-loop bandwidth, amplify mode
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/snapina.spice
.include $ROOT/benches/amp_sources.spice
.include $ROOT/benches/amp_fixture.spice
.csparam vhi={vdd}

.control
set num_threads=1
set numdgt=10

alter vcal dc = 0
alter vdiff ac = 1
ac dec 40 10 1e6
meas ac low_db find vdb(out) at=10
let corner_db = low_db - 3
meas ac bw when vdb(out)=$&corner_db fall=1
let bw_khz = bw/1000
print bw_khz
.endc
.end
