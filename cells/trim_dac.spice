* trim ladder with its switches
.subckt trim_dac vdd vss vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vtrim vmid
xswitch vdd vss vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 ladder_switch
xladder vref vss leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 vtrim vmid ladder_array
.ends trim_dac
