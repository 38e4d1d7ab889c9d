* snapina loop gain and phase margin into 20 pF by Tian's probe
.include $ROOT/cells/trim_dac.spice
.include $ROOT/benches/amp_sources.spice

* amplifier built from its blocks, loop broken at the OTA output
xbias vdd 0 en vbp vbn ready bias_ref
xswitch vdd 0 cal inp inn armp armn nodep noden trackp trackn input_switch
xnetwork armp armn nodep noden trackp trackn vref out 0 gain_network
xota vdd 0 en 0 nodep noden vmid vtrim vbp vbn ota_out ota
xdac vdd 0 vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vtrim vmid trim_dac

* Tian probe
vprobe ota_out out dc 0 ac 0
iprobe 0 out dc 0 ac 0

* output load: ADC sampling capacitor and the idle latch
cload out 0 20p
vlatch latch_clk 0 0
xlatch vdd 0 latch_clk out vref cmp strongarm

.csparam vhi={vdd}

.control
set num_threads=1
set numdgt=10

* an operating point that stepping cannot find falls back to a transient of 1 ms, long
* enough for bias_ref to start; the default 10 us left it in its second state
optran 1 1 1 1u 1m 0

* first operating point, compared at the end with a transient from zero
op
let vbn_op = v(vbn)
set firstplot = $curplot
setplot const

* trim search in calibration mode, as the logic does it
* the code is summed from the kept bits, which saves a last operating point
alter vb7 dc = 0
let code = 0
let weight = 128
foreach bit vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = $&vhi
  op
  if v(out) lt v(vref)
    alter $bit dc = 0
  else
    let code = code + weight
  end
  let weight = weight / 2
end
print code

* amplify mode at out near 0.3, 0.9 and 1.5 V
alter vcal dc = 0
foreach level -0.03 0 0.03
  alter vdiff dc = $level
  op
  let out_v = v(out)
  print out_v
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 1e-3 100e6
  set injection = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1e-3 100e6
  let voltage_loop = -{$injection}.ota_out/{$injection}.out
  let current_loop = i(vprobe)/(i(vprobe) + 1)
  let loop = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  wrdata loop_{$level}.dat loop_db loop_deg
  meas ac loop_gain_db find loop_db at=1e-3
  meas ac crossover when loop_db=0
  meas ac phase_at_crossover find loop_deg at=crossover
  let pm_deg = 180 + phase_at_crossover
  let crossover_khz = crossover/1000
  let open_loop_db = loop_gain_db + 20*log10(21)
  print open_loop_db crossover_khz pm_deg
end

* the first operating point against a transient from zero, which settles in the state that
* bias_ref holds; source stepping can leave it in a second state with vbn about 10 mV higher
tran 2u 1m uic
let dc_state_uv = 1e6*abs({$firstplot}.vbn_op - v(vbn)[length(v(vbn)) - 1])
print dc_state_uv
.endc
.end
