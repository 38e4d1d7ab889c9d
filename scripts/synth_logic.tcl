# yosys -c scripts/synth_logic.tcl, from the project root
yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir [expr {[info exists ::env(LOGIC_OUT)] ? $::env(LOGIC_OUT) : "build/netlist"}]
file mkdir $out_dir

# cells kept out of the netlist: low-power, probe, clock-gate and scan variants
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *dlclkp* -dont_use *sdlclkp*
  -dont_use *sdf* -dont_use *sedf* -dont_use *dfbbn* -dont_use *dfbbp* -dont_use *_0
  -dont_use *tap* -dont_use *fill* -dont_use *decap* -dont_use *diode* -dont_use *macro*}

read_liberty -lib $liberty
read_verilog -sv rtl/sar_logic.sv
hierarchy -check -top sar_logic
synth -top sar_logic -flatten

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# one buffer takes the slow clk edge, so every flip-flop sees a sharp clock and clk has a single load
setattr -set clkbuf_sink 1 =*/w:CLK =*/w:CLK_N %u
clkbufmap -buf sky130_fd_sc_hd__clkbuf_1 X:A

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

tee -o $out_dir/sar_logic.stat stat -liberty $liberty
write_verilog -noattr $out_dir/sar_logic.v
write_json $out_dir/sar_logic.json
