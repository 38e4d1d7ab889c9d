* snapina strongarm trip point, a bisection of DC levels of inp against vref with one clocked decision each
.param rsource=10k
.csparam vhalf={vdd/2}

* at the default reltol of 1e-3 the integration error flips this latch's decisions
* up to 2 mV away from its trip point at fast_hot
.options reltol=1e-4

* supply ramps in 20 us, so the latch and the flip-flops power up resolved
vsupply vdd 0 pwl(0 0 20u {vdd})

* inn is vref through 100 ohm
vreference vref_source 0 0.9
rreference vref_source vref 100

* inp is out: 20 pF driven through the output resistance of the OTA's second stage
* (1/gm2, 3 uA in weak inversion), which is what the latch sees above the loop's bandwidth
vout out_source 0 0.9
rout out_source out {rsource}
cload out 0 20p

* 8 kHz clock, 10 ns edges with a breakpoint every 1 ns, as in the top bench
vclock clk_source 0 pwl(0 0 62500n 0 62501n {0.1*vdd} 62502n {0.2*vdd} 62503n {0.3*vdd} 62504n {0.4*vdd}
+ 62505n {0.5*vdd} 62506n {0.6*vdd} 62507n {0.7*vdd} 62508n {0.8*vdd} 62509n {0.9*vdd} 62510n {vdd}
+ 124990n {vdd} 124991n {0.9*vdd} 124992n {0.8*vdd} 124993n {0.7*vdd} 124994n {0.6*vdd} 124995n {0.5*vdd}
+ 124996n {0.4*vdd} 124997n {0.3*vdd} 124998n {0.2*vdd} 124999n {0.1*vdd} 125000n 0) r=0
rclock clk_source clk 1k
vreset reset_source 0 pwl(0 0 30u 0 30.01u {vdd})
rreset reset_source reset_n 1k

* latch clock from the logic's falling-edge flip-flop, here toggling, so that it rises
* at 125 us after a precharge of about 100 us, and is read at the rising edge 62.5 us later
xclock clk 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_1
xtoggle clk_buffered toggle reset_n 0 0 vdd vdd latch_clk sky130_fd_sc_hd__dfrtn_1
xinvert latch_clk 0 0 vdd vdd toggle sky130_fd_sc_hd__clkinv_1

xdut vdd 0 latch_clk out vref cmp strongarm

* the logic's gates on cmp, and a register that reads cmp as the search does
xnand 0 cmp 0 0 vdd vdd nand_out sky130_fd_sc_hd__nand2_1
xnor 0 cmp 0 0 vdd vdd nor_out sky130_fd_sc_hd__nor2_1
xandor 0 cmp 0 0 0 0 0 vdd vdd andor_out sky130_fd_sc_hd__a311o_1
xmux cmp 0 0 0 0 vdd vdd mux_out sky130_fd_sc_hd__mux2_1
xdecision clk_buffered cmp reset_n 0 0 vdd vdd decision sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
set numdgt=10
save v(out) v(vref) v(decision)

* the ends at -8 and +8 mV, then eight halvings down to 62.5 uV
let low = -8m
let high = 8m
let below = -1
let above = 1
let run = 0
while run lt 10
  if run eq 0
    let try = low
  else
    if run eq 1
      let try = high
    else
      let try = 0.5*(low + high)
    end
  end
  let source = 0.9 + try
  alter vout dc = $&source
  tran 1u 200u 0 5u
  meas tran input find v(out) at=125u
  meas tran reference find v(vref) at=125u
  meas tran bit find v(decision) at=195u
  let difference = input - reference
  if bit gt vhalf
    let high = try
    if difference lt above
      let above = difference
    end
  else
    let low = try
    if difference gt below
      let below = difference
    end
  end
  let run = run + 1
end

* both ends must decide apart, or the trip point lies outside +-8 mV
let found = (below gt -1)*(above lt 1)
if found eq 1
  let latch_trip_mv = 500*(below + above)
  let latch_offset_mv = abs(latch_trip_mv)
  print latch_trip_mv latch_offset_mv
else
  echo "error: the latch decided alike at -8 mV and +8 mV"
end
.endc
.end
