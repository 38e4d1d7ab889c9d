* snapina DC CMRR over 0 to 0.3 V at the calibrated code
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/snapina.spice
.include $ROOT/benches/amp_fixture.spice
.csparam vhi={vdd}

.control
set num_threads=1
set numdgt=10

* trim search in calibration mode, as the logic does it
alter vb7 dc = 0
foreach bit vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = $&vhi
  op
  if v(out) lt v(vref)
    alter $bit dc = 0
  end
end
op
let code = 128*(v(trim7) gt 0.5*vhi) + 64*(v(trim6) gt 0.5*vhi) + 32*(v(trim5) gt 0.5*vhi) + 16*(v(trim4) gt 0.5*vhi) + 8*(v(trim3) gt 0.5*vhi) + 4*(v(trim2) gt 0.5*vhi) + 2*(v(trim1) gt 0.5*vhi) + (v(trim0) gt 0.5*vhi)
print code

* amplify mode, common mode swept at three differential levels
alter vcal dc = 0
alter vdiff dc = -0.01
dc vcommon 0 0.3 0.1
wrdata cm_minus.dat v(out) v(vref)
alter vdiff dc = 0
dc vcommon 0 0.3 0.1
wrdata cm_zero.dat v(out) v(vref)
alter vdiff dc = 0.01
dc vcommon 0 0.3 0.1
wrdata cm_plus.dat v(out) v(vref)
.endc
.end
