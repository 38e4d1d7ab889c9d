* snapina whole circuit: enable, self-calibration with +25 mV applied, then -25 mV and zero input, then recal at +25 mV
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/snapina.spice
.include $ROOT/build/netlist/sar_logic.spice

* the StrongARM resolves over about 150 ns, and at the default reltol of 1e-3 the
* integration error flips its decisions within about 3 mV of its trip point
.options reltol=1e-4

* supply ramps in 20 us, so every latch powers up resolved
vsupply vdd 0 pwl(0 0 20u {vdd})
vreference vref_source 0 0.9
rreference vref_source vref 100

* shunt: +25 mV through calibration, -25 mV from 2.7 ms, zero from 3.15 ms, +25 mV from 3.6 ms
vshunt inp_source 0 pwl(0 0.025 2.7m 0.025 2.71m -0.025 3.15m -0.025 3.16m 0 3.6m 0 3.61m 0.025)
rinp inp_source inp 10
rinn 0 inn 10

* enable through 1k, 10 ns edge
venable en_source 0 pwl(0 0 50000n 0 50001n {0.1*vdd} 50002n {0.2*vdd} 50003n {0.3*vdd} 50004n {0.4*vdd}
+ 50005n {0.5*vdd} 50006n {0.6*vdd} 50007n {0.7*vdd} 50008n {0.8*vdd} 50009n {0.9*vdd} 50010n {vdd})
renable en_source en 1k

* recal through 1k, 10 ns edge at 3.65 ms; the restart edge is the clk edge at 3.9375 ms
vrecal recal_source 0 pwl(0 0 3650000n 0 3650001n {0.1*vdd} 3650002n {0.2*vdd} 3650003n {0.3*vdd} 3650004n {0.4*vdd}
+ 3650005n {0.5*vdd} 3650006n {0.6*vdd} 3650007n {0.7*vdd} 3650008n {0.8*vdd} 3650009n {0.9*vdd} 3650010n {vdd})
rrecal recal_source recal 1k

* 8 kHz clock, 10 ns edges: each edge carries a breakpoint every 1 ns, because a
* coarser step across an edge flips the kit flip-flops into wrong states in ngspice
vclock clk_source 0 pwl(0 0 62500n 0 62501n {0.1*vdd} 62502n {0.2*vdd} 62503n {0.3*vdd} 62504n {0.4*vdd}
+ 62505n {0.5*vdd} 62506n {0.6*vdd} 62507n {0.7*vdd} 62508n {0.8*vdd} 62509n {0.9*vdd} 62510n {vdd}
+ 124990n {vdd} 124991n {0.9*vdd} 124992n {0.8*vdd} 124993n {0.7*vdd} 124994n {0.6*vdd} 124995n {0.5*vdd}
+ 124996n {0.4*vdd} 124997n {0.3*vdd} 124998n {0.2*vdd} 124999n {0.1*vdd} 125000n 0) r=0
rclock clk_source clk 1k

xdut vdd 0 inp inn vref en clk recal 0 0 out done snapina
cload out 0 20p

.control
set num_threads=1
set numdgt=10
save v(out) v(vref) v(done) v(en) v(clk) v(xdut.ready) v(xdut.latch_clk) i(vsupply) v(xdut.trim7) v(xdut.trim6) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
tran 0.5u 6.1m 0 2u
wrdata top_wave.dat v(out) v(vref) v(done) v(en)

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

* settling at code 1000_0000 from the rise of ready to the first decision
meas tran ready_rise when v(xdut.ready)=0.8 rise=1
meas tran latch_rise when v(xdut.latch_clk)=0.8 rise=1
let ready_latch_us = 1e6*(latch_rise - ready_rise)
print ready_latch_us

let vin_recal = 0.025
print vin_recal
let code = 128*(v(xdut.trim7) gt 0.9) + 64*(v(xdut.trim6) gt 0.9) + 32*(v(xdut.trim5) gt 0.9) + 16*(v(xdut.trim4) gt 0.9) + 8*(v(xdut.trim3) gt 0.9) + 4*(v(xdut.trim2) gt 0.9) + 2*(v(xdut.trim1) gt 0.9) + (v(xdut.trim0) gt 0.9)
wrdata recal_wave.dat v(clk) v(done) v(xdut.latch_clk) code v(out) v(vref)
.endc
.end
