* bias_ref alone from an enable step, loaded with the gate area of the OTA's mirrors
.option num_threads=1

* gear integration, as in the startup bench of the whole circuit, to keep trapezoidal ringing
* out of the supply current's 10 % band
.option method=gear

vsupply vdd 0 pwl(0 0 20u {vdd})
venable en_source 0 pwl(0 0 100u 0 100.01u {vdd})
renable en_source en 1k
xdut vdd 0 en vbp vbn ready bias_ref

* the OTA's gates on vbp: the 8/4 units of its tails, cascode bias and output source,
* and the 32/1 cascodes of its tails; sources at vdd
xload_p0 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 m=38
xload_p1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 m=7
* and on vbn: the four 8.5/16 units of its sinks
xload_n0 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L=16 W=8.5 m=4

.control
set num_threads=1
set numdgt=10
save i(vsupply) v(en) v(ready) v(vbn)
tran 0.2u 400u 0 1u

* start is when the supply current last enters 10 % of its final value
meas tran en_rise when v(en)=0.8 rise=1
meas tran supply_final avg i(vsupply) from=350u to=400u
let outside = abs(i(vsupply) - supply_final) - 0.1*abs(supply_final)
meas tran bias_up when outside=0 cross=last
let start_us = 1e6*(bias_up - en_rise)
print start_us
meas tran ready_rise when v(ready)=0.9 rise=1
let ready_us = 1e6*(ready_rise - en_rise)
print ready_us
let supply_ua = -1e6*supply_final
print supply_ua
.endc
.end
