* input_switch alone in amplify mode, on-resistance of S_P against S_N
.option num_threads=1

vsupply vdd 0 {vdd}
vcal cal_source 0 0
rcal cal_source cal 1k

* shunt at the common mode through 10 ohm, both inputs alike
vcommon common 0 0
rinp common inp 10
rinn common inn 10

xdut vdd 0 cal inp inn armp armn nodep noden trackp trackn input_switch

* R1 of each arm as in gain_network, four 400 k units in parallel into the OTA input,
* which the loop holds at vref/21 + 20/21 of the common mode
vsense_p armp armp_sense 0
vsense_n armn armn_sense 0
xr1p_0 summing armp_sense 0 sky130_fd_pr__res_high_po_0p35 L=400.45
xr1p_1 summing armp_sense 0 sky130_fd_pr__res_high_po_0p35 L=400.45
xr1p_2 summing armp_sense 0 sky130_fd_pr__res_high_po_0p35 L=400.45
xr1p_3 summing armp_sense 0 sky130_fd_pr__res_high_po_0p35 L=400.45
xr1n_0 summing armn_sense 0 sky130_fd_pr__res_high_po_0p35 L=400.45
xr1n_1 summing armn_sense 0 sky130_fd_pr__res_high_po_0p35 L=400.45
xr1n_2 summing armn_sense 0 sky130_fd_pr__res_high_po_0p35 L=400.45
xr1n_3 summing armn_sense 0 sky130_fd_pr__res_high_po_0p35 L=400.45
bsumming summing 0 v = 0.9/21 + 20/21*v(common)

* replicas carry the R2 current at the summing nodes, so they sit where the loop holds them
vnodep nodep summing 0
vnoden noden summing 0
rtrackp trackp 0 2meg
rtrackn trackn 0 2meg

.control
set num_threads=1
set numdgt=10
save v(inp) v(inn) v(armp) v(armn) i(vsense_p) i(vsense_n)
let worst = 0
foreach common 0 0.1 0.2 0.3
  alter vcommon dc = $common
  op
  let r_p = (v(inp) - v(armp)) / i(vsense_p)
  let r_n = (v(inn) - v(armn)) / i(vsense_n)
  let difference = abs(r_p - r_n)
  echo "switch_p_ohm = $&r_p"
  echo "switch_n_ohm = $&r_n"
  if difference gt worst
    let worst = difference
  end
  destroy all
end
let switch_mismatch_ohm = worst
print switch_mismatch_ohm
.endc
.end
