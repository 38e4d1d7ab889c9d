* ota alone: loop gain and phase margin into 20 pF at a feedback factor of 1/21, by Tian's probe
* feedback of res_high_po units, 20 in series from out to inn and one from inn to ground
xota vdd 0 en inp inn trim trim vbp vbn ota_out ota

* bias from kit devices: the vbp unit of bias_ref as a diode, about 0.1 uA at tt through 8 units
* of 1000 um to ground, and a copy of it into the vbn unit
xunit_top m1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit_cascode vbp vbp m1 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xb1 vbp b1 0 sky130_fd_pr__res_high_po_0p35 l=1000
xb2 b1 b2 0 sky130_fd_pr__res_high_po_0p35 l=1000
xb3 b2 b3 0 sky130_fd_pr__res_high_po_0p35 l=1000
xb4 b3 b4 0 sky130_fd_pr__res_high_po_0p35 l=1000
xb5 b4 b5 0 sky130_fd_pr__res_high_po_0p35 l=1000
xb6 b5 b6 0 sky130_fd_pr__res_high_po_0p35 l=1000
xb7 b6 b7 0 sky130_fd_pr__res_high_po_0p35 l=1000
vsense b7 b8 0
xb8 b8 0 0 sky130_fd_pr__res_high_po_0p35 l=1000
xcopy_top c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_cascode vbn vbp c1 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsink vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback units, 100 um each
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

* supply, enable through 1k, input near ground as the gain network sets it, trim pair balanced
vsupply vdd 0 {vdd}
venable en_source 0 {vdd}
renable en_source en 1k
vin in_source 0 0.04286
rin in_source inp 10
vtrim trim 0 0.1125

.control
set num_threads=1
set numdgt=10

* out near 0.3, 0.9 and 1.5 V
foreach level 0.01429 0.04286 0.07143
  alter vin dc = $level
  op
  let out_v = v(out)
  let bias_ua = 1e6*i(vsense)
  print out_v bias_ua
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
.endc
.end
