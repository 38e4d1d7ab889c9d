* ota alone: offset in both chopper phases, and loop gain and phase margin into 20 pF at a feedback factor of 1/21
.include $ROOT/build/netlist/bias_ref.spice

xota vdd 0 en ch pin nin trim trim vbp vbn ota_out ota
xbias vdd 0 en vbp vbn ready bias_ref

* the ota's inputs to the source and the feedback node in phase A, crossed in phase B, since
* the ota's sign turns over with ch and the loop must stay negative
rstraight_p pin inp 1m
rstraight_n nin inn 1m
rcrossed_p pin inn 1T
rcrossed_n nin inp 1T

* feedback of res_high_po units, 20 in series from out to inn and one from inn to ground
xg inn 0 0 sky130_fd_pr__res_high_po_0p35 l=100
xf1 out f1 0 sky130_fd_pr__res_high_po_0p35 l=100
xf2 f1 f2 0 sky130_fd_pr__res_high_po_0p35 l=100
xf3 f2 f3 0 sky130_fd_pr__res_high_po_0p35 l=100
xf4 f3 f4 0 sky130_fd_pr__res_high_po_0p35 l=100
xf5 f4 f5 0 sky130_fd_pr__res_high_po_0p35 l=100
xf6 f5 f6 0 sky130_fd_pr__res_high_po_0p35 l=100
xf7 f6 f7 0 sky130_fd_pr__res_high_po_0p35 l=100
xf8 f7 f8 0 sky130_fd_pr__res_high_po_0p35 l=100
xf9 f8 f9 0 sky130_fd_pr__res_high_po_0p35 l=100
xf10 f9 f10 0 sky130_fd_pr__res_high_po_0p35 l=100
xf11 f10 f11 0 sky130_fd_pr__res_high_po_0p35 l=100
xf12 f11 f12 0 sky130_fd_pr__res_high_po_0p35 l=100
xf13 f12 f13 0 sky130_fd_pr__res_high_po_0p35 l=100
xf14 f13 f14 0 sky130_fd_pr__res_high_po_0p35 l=100
xf15 f14 f15 0 sky130_fd_pr__res_high_po_0p35 l=100
xf16 f15 f16 0 sky130_fd_pr__res_high_po_0p35 l=100
xf17 f16 f17 0 sky130_fd_pr__res_high_po_0p35 l=100
xf18 f17 f18 0 sky130_fd_pr__res_high_po_0p35 l=100
xf19 f18 f19 0 sky130_fd_pr__res_high_po_0p35 l=100
xf20 f19 inn 0 sky130_fd_pr__res_high_po_0p35 l=100

* Tian probe between the ota and its load
vprobe ota_out out dc 0 ac 0
iprobe 0 out dc 0 ac 0
cload out 0 20p

* supply, enable and ch through 1k, input near ground as the gain network sets it, trim pair balanced
vsupply vdd 0 {vdd}
venable en_source 0 {vdd}
renable en_source en 1k
vch ch_source 0 0
rch ch_source ch 1k
vin in_source 0 0.04286
rin in_source inp 10
vtrim trim 0 0.1125

.csparam vhi={vdd}

.control
set num_threads=1
set numdgt=10

* the offsets are a few uV on nodes near 1 V, so the node tolerance is tightened
option reltol=1e-6 vntol=1e-10

* an operating point that stepping cannot find falls back to a transient of 1 ms, long
* enough for bias_ref to start
optran 0 1 1 1u 1m 0

op
set firstplot = $curplot
setplot const
let corner_temp = {$firstplot}.@rstraight_p[temp]
let offset_a = vector(3)
let offset_b = vector(3)
let levels = vector(3)
let levels[0] = 0.01429
let levels[1] = 0.04286
let levels[2] = 0.07143

* at the corner's temperature with the loop gain, then at -40 C and 85 C operating points only;
* out near 0.3, 0.9 and 1.5 V, phase A then phase B
let pass = 0
foreach celsius $&corner_temp -40 85
  option temp=$celsius
  let phase = 0
  while phase < 2
    if phase = 0
      alter vch dc = 0
      alter rstraight_p = 1m
      alter rstraight_n = 1m
      alter rcrossed_p = 1T
      alter rcrossed_n = 1T
    else
      alter vch dc = $&vhi
      alter rstraight_p = 1T
      alter rstraight_n = 1T
      alter rcrossed_p = 1m
      alter rcrossed_n = 1m
    end
    let index = 0
    while index < 3
      alter vin dc = const.levels[index]
      op
      let offset_uv = 1e6*(v(inp) - v(inn))
      let oa_ob_mv = 1e3*(v(xota.oa) - v(xota.ob))
      if const.pass = 0
        let out_v = v(out)
        let idd_ua = -1e6*i(vsupply)
        print out_v idd_ua offset_uv oa_ob_mv
      else
        print offset_uv oa_ob_mv
      end
      if const.phase = 0
        let const.offset_a[const.index] = offset_uv
      else
        let const.offset_b[const.index] = offset_uv
      end

      if const.pass = 0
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
        meas ac loop_gain_db find loop_db at=1e-3
        meas ac crossover when loop_db=0
        meas ac phase_at_crossover find loop_deg at=crossover
        let pm_deg = 180 + phase_at_crossover
        let crossover_khz = crossover/1000
        print crossover_khz pm_deg
      end
      setplot const
      let index = index + 1
    end
    let phase = phase + 1
  end

  * R is what does not turn over with ch: half the sum of the two offsets, each taken as
  * source less feedback node
  let index = 0
  while index < 3
    let r_uv = (offset_a[index] + offset_b[index])/2
    if pass = 0
      let c_uv = (offset_a[index] - offset_b[index])/2
      let r_magnitude_uv = abs(r_uv)
      print r_uv c_uv r_magnitude_uv
    else
      let temp_c = $celsius
      let r_temp_magnitude_uv = abs(r_uv)
      print temp_c r_uv r_temp_magnitude_uv
    end
    let index = index + 1
  end
  let pass = pass + 1
end
option temp=$&corner_temp
.endc
.end
