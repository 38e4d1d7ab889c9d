* bias_ref alone from an enable step, loaded with the gate area of the OTA's mirrors
.option num_threads=1

* gear integration, as in the startup bench of the whole circuit, to keep trapezoidal ringing
* out of the supply current's 10 % band
.option method=gear

vsupply vdd 0 pwl(0 0 20u {vdd})
venable en_source 0 pwl(0 0 100u 0 100.01u {vdd})
renable en_source en 1k
xdut vdd 0 en vbp vbn ready bias_ref

* the OTA's gates on vbp: four 8/4 units and two 32/1 cascodes, sources near vdd
xload_p0 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8
xload_p1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8
xload_p2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8
xload_p3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8
xload_p4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32
xload_p5 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32
* and on vbn: the two 8.5/8 sinks
xload_n0 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=8.5
xload_n1 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=8.5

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
