# snapina

snapina is a self-calibrating current-sense amplifier for the low-side shunt of a battery monitor, built in SKY130 on 1.8 V core devices. It amplifies the shunt voltage by 20 V/V about a 0.9 V reference for the fuel-gauge ADC and draws a few microamperes. At every rising edge of `en` it trims its own input offset with an 8-bit R-2R ladder and a successive-approximation search, then raises `done`.

```
            +------- input_switch -------+       gain_network (per arm: R1 = 4 x 400k in parallel,
 inp --10R--+--[S_P: on when cal=0]--+   |                      R2 = 5 x 400k in series)
            |                        +-- armp --R1b--+ nodep --R2b-- vref
 inn --10R--+--[S_C: on when cal=1]--+   |           |
            |                            |        +-(+)      +----- out --> ADC, 20 pF, latch
            +--[S_N: always on]--------- armn --R1a--+ noden -(-) ota --+
            +----------------------------+           +----------R2a-----+
                                                          trimn trimp
 vref --> trim_dac (ladder_array, ladder_switch) --> vtrim ----+     |
                                                   --> vmid ---------+
 out, vref --> strongarm --> cmp --> sar_logic --> trim[7:0], cal, latch_clk, done
 vdd, en --> bias_ref --> vbp, vbn (ota, trim pair), ready (sar_logic)
```

## Results

<!-- results -->
<!-- /results -->

## Running

The tools come with the machine: the sky130A PDK under `PDK_ROOT`, xschem, ngspice, Yosys and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off.

The main job, the whole circuit calibrating itself and amplifying at the typical corner:

```
make && signoff sim signoff/snapina.toml top --corner tt
```

The tests, which CI runs (`.ci/run` installs the packages first):

```
make check
```

`make check` builds every netlist, the synthesised logic and the generated cells, runs pytest on the measurement code and the allocation, and then `signoff run signoff/snapina.toml`. What is not met or not built yet is listed in `signoff/pending`.
