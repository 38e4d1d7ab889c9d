* supplies, shunt, enable and mode of the amplifier benches
* supplies and references
vsupply vdd 0 {vdd}
vreference vref_source 0 0.9
rreference vref_source vref 100

* shunt: inn at the common mode, inp above it by vdiff
vcommon common 0 0
vdiff inp_source common 0
rinp inp_source inp 10
rinn common inn 10

* enable and mode through 1k
venable en_source 0 {vdd}
renable en_source en 1k
vcal cal_source 0 {vdd}
rcal cal_source cal 1k
