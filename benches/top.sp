* snapina whole circuit: enable, self-calibration with +25 mV applied, then -25 mV and zero input
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/snapina.spice
.include $ROOT/build/netlist/sar_logic.spice

vsupply vdd 0 {vdd}
vreference vref_source 0 0.9
rreference vref_source vref 100

* shunt: +25 mV through calibration, -25 mV from 2.7 ms, zero from 3.15 ms
vshunt inp_source 0 pwl(0 0.025 2.7m 0.025 2.71m -0.025 3.15m -0.025 3.16m 0)
rinp inp_source inp 10
rinn 0 inn 10

* enable and 8 kHz calibration clock through 1k, 10 ns edges
venable en_source 0 pwl(0 0 50u 0 50.01u {vdd})
renable en_source en 1k
vclock clk_source 0 pulse(0 {vdd} 62.5u 10n 10n 62.49u 125u)
rclock clk_source clk 1k

xdut vdd 0 inp inn vref en clk out done snapina
cload out 0 20p

.control
set num_threads=1
set numdgt=10
save v(out) v(vref) v(done) v(en) i(vsupply) v(xdut.trim7) v(xdut.trim6) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
tran 0.5u 3.6m 0 2u

let vin_cal = 0.025
print vin_cal
meas tran en_rise when v(en)=0.8 rise=1
meas tran done_rise when v(done)=0.8 rise=1
meas tran out_done find v(out) at=done_rise
meas tran vref_done find v(vref) at=done_rise
meas tran out_neg find v(out) at=3.1m
meas tran vref_neg find v(vref) at=3.1m
meas tran out_zero find v(out) at=3.55m
meas tran vref_zero find v(vref) at=3.55m
meas tran supply_avg avg i(vsupply) from=3.35m to=3.6m
let cal_time_ms = 1000*(done_rise - en_rise)
let idd_ua = -1e6*supply_avg
print cal_time_ms idd_ua out_done vref_done out_neg vref_neg out_zero vref_zero
let code = 128*(v(xdut.trim7) > 0.9) + 64*(v(xdut.trim6) > 0.9) + 32*(v(xdut.trim5) > 0.9) + 16*(v(xdut.trim4) > 0.9) + 8*(v(xdut.trim3) > 0.9) + 4*(v(xdut.trim2) > 0.9) + 2*(v(xdut.trim1) > 0.9) + (v(xdut.trim0) > 0.9)
let final_code = code[length(code)-1]
print final_code
.endc
.end
