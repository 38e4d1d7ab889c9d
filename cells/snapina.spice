* snapina current-sense amplifier, levels above the leaf cells

* amplifier with its trim chain, trim code and mode from outside
.subckt snapina_amp vdd vss inp inn vref en cal trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 out ready
xbias vdd vss en vbp vbn ready bias_ref
xswitch vdd vss cal inp inn armp armn nodep noden trackp trackn input_switch
xnetwork armp armn nodep noden trackp trackn vref out vss gain_network
xota vdd vss en vss nodep noden vmid vtrim vbp vbn out ota
xdac vdd vss vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vtrim vmid trim_dac
.ends snapina_amp

* whole IP with latch and calibration logic
.subckt snapina vdd vss inp inn vref en clk recal period1 period0 out done
xamp vdd vss inp inn vref en cal trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 out ready snapina_amp
xlatch vdd vss latch_clk out vref cmp strongarm
xlogic vdd vss clk en ready cmp recal period1 period0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal latch_clk done sar_logic
.ends snapina
