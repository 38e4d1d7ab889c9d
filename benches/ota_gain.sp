* snapina OTA open-loop gain at a millihertz, in the loop's conditions at mid-code
.include $ROOT/cells/trim_dac.spice
.include $ROOT/benches/amp_sources.spice

* amplifier built from its blocks; a large inductor closes the loop for the operating
* point, and a large capacitor holds the inverting input for AC
xbias vdd 0 en vbp vbn ready bias_ref
xswitch vdd 0 cal inp inn armp armn nodep noden trackp trackn input_switch
xnetwork armp armn nodep noden trackp trackn vref out 0 gain_network
xota vdd 0 en 0 nodep sense vmid vtrim vbp vbn out ota
xdac vdd 0 vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vtrim vmid trim_dac
lbreak noden sense 1e12
cbreak sense 0 1

* output load: ADC sampling capacitor and the idle latch
cload out 0 20p
vlatch latch_clk 0 0
xlatch vdd 0 latch_clk out vref cmp strongarm

.control
set num_threads=1
set numdgt=10

* amplify mode at zero input
alter vcal dc = 0
alter vdiff ac = 1
ac lin 1 1e-3 1e-3
let ota_gain = mag(v(out)/(v(nodep) - v(sense)))
print ota_gain
.endc
.end
