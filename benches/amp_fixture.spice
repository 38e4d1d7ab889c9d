* the whole amplifier and its load, driven by benches/amp_sources.spice
xdut vdd 0 inp inn vref en cal trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 out ready snapina_amp

* output load: ADC sampling capacitor and the idle latch
cload out 0 20p
vlatch latch_clk 0 0
xlatch vdd 0 latch_clk out vref cmp strongarm
