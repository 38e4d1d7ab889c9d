snapina datasheet
=================

snapina amplifies the drop across a low-side shunt by 20 V/V about a 0.9 V reference for the fuel-gauge ADC of a battery monitor. A resistive difference amplifier around a two-stage OTA in weak inversion sets the gain, and its inputs can sit at ground. At every rising edge of ``en`` the part nulls its own input offset with an 8-bit R-2R trim ladder and a successive-approximation search, and ``done`` tells the ADC that ``out`` is valid. A rising edge of ``recal``, or a counter of ``clk`` that ``period`` sets, repeats the calibration with the bias left on. It is built in SKY130 on 1.8 V core devices and draws a few microamperes from ``vdd``.

Block diagram
-------------

::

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
    en, clk, recal, period[1:0] ------> sar_logic
    vdd, en --> bias_ref --> vbp, vbn (ota, trim pair), ready (sar_logic)

The 10 ohm resistors in series with ``inp`` and ``inn`` are the source impedance that every testbench uses, not part of the IP.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - View
     - Ports
     - Function
   * - ``snapina``
     - SPICE
     - vdd vss inp inn vref en clk recal period1 period0 out done
     - top level
   * - ``snapina_amp``
     - SPICE
     - vdd vss inp inn vref en cal trim7..trim0 out ready
     - amplifier, bias and trim chain without latch and logic, for the DC and AC benches
   * - ``bias_ref``
     - xschem, drawn
     - vdd vss en vbp vbn ready
     - beta multiplier in weak inversion with start-up leg, current and supply detectors
   * - ``ota``
     - xschem, drawn
     - vdd vss en ch inp inn trimp trimn vbp vbn out
     - folded-cascode first stage with the trim pair on a mirrored tail, fold and mirror choppers on ``ch``, PMOS second stage compensated into the NMOS cascode's source
   * - ``input_switch``
     - xschem, drawn
     - vdd vss cal inp inn armp armn nodep noden trackp trackn
     - matched NMOS series switches with break-before-make, and replica switches of 1/20 width in series with each R2
   * - ``gain_network``
     - generated xschem, drawn
     - armp armn nodep noden trackp trackn vref out vss
     - R1 of four 400 kohm units in parallel and R2 of five in series, per arm
   * - ``trim_dac``
     - SPICE
     - vdd vss vref trim7..trim0 vtrim vmid
     - ``ladder_switch`` driving ``ladder_array``
   * - ``ladder_array``
     - generated xschem, drawn
     - vref vss leg7..leg0 vtrim vmid
     - R-2R ladder with R/3 termination and a 7:1 divider for ``vmid``
   * - ``ladder_switch``
     - xschem, drawn
     - vdd vss vref trim7..trim0 leg7..leg0
     - per bit a core inverter driving an lvt inverter supplied from ``vref``
   * - ``strongarm``
     - xschem, drawn
     - vdd vss clk inp inn cmp
     - StrongARM latch behind matched 300 kohm, 0.8 pF input filters, with buffered NOR output latch
   * - ``sar_logic``
     - SystemVerilog, synthesised
     - vdd vss clk en ready cmp recal period1 period0 trim7..trim0 cal latch_clk done
     - synchronisers, SAR search and recalibration counter in sky130_fd_sc_hd cells

The replica switches carry the series switch resistance into R2 in the ratio of R1 to R2, so it cancels in the gain. ``gain_network`` therefore has the two extra nodes ``trackp`` and ``trackn`` between the replicas and R2.

The OTA's first stage is a PMOS pair folded into NMOS sinks, NMOS cascodes and a PMOS cascode mirror, all in weak inversion. Two sets of switches can cross its halves: four NMOS switches exchange the fold nodes ``fa`` and ``fb`` between the NMOS cascodes, and four PMOS switches exchange the mirror's top units between its cascodes at ``ya`` and ``yb``. Their gates come from ``ch`` through make-before-break logic inside the cell, so no fold or mirror node floats at an edge. With ``ch`` high the OTA's sign turns over, and the offsets of the pair, the sinks, the mirror's top units and the trim pair turn over with it. In ``snapina`` ``ch`` is tied to ``vss``, so the amplifier runs with the switches straight.

What stays outside the switches is R, the OTA's offset that does not turn over. The second stage is 24 copies of the mirror's 6/4 top unit at the same current per copy, so that at balance ``ob`` sits at the level of the mirror's diode side ``oa`` at every corner and temperature, and the first stage carries no current difference to hold it away. The devices outside the switches (the cascodes of both kinds and the second stage) are sized so that their mismatch moves R by little: the PMOS cascodes keep the top units 0.3 V or more in saturation, and the NMOS cascodes are 64/4 on fold nodes near 0.25 V. The OTA's own fixture measures the offset with ``ch`` low and with ``ch`` high, returning its feedback to the other input while ``ch`` is high, and R is half the sum of the two. Cc and Rz return from ``out`` into ``sb``, the source of the NMOS cascode under ``ob``, rather than into ``ob`` itself, so that the second stage's gates can follow ``vdd`` and supply ripple does not reach ``out``. R and V(oa) - V(ob) are given under the OTA's own rows in the results table of the README.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - core supply and ground
   * - ``inp``, ``inn``
     - input
     - shunt voltage; ``inn`` is the shunt's ground side
   * - ``vref``
     - input
     - 0.9 V output reference, which also feeds the trim ladder
   * - ``en``
     - input
     - enable; a rising edge starts a calibration
   * - ``clk``
     - input
     - calibration clock
   * - ``recal``
     - input
     - a rising edge starts a new calibration with the bias left on; it must be high across at least one rising edge of ``clk`` (longer than one period of ``clk``) and low across one before the next request counts; tie low if unused
   * - ``period1``, ``period0``
     - input
     - recalibration period: 00 off, 01, 10 and 11 every 2^10, 2^13 and 2^16 cycles of ``clk``; tie low if unused
   * - ``out``
     - output
     - vref + 20 (v(inp) - v(inn)); not driven while ``en`` is low
   * - ``done``
     - output
     - high once calibration has finished and ``out`` has settled, until ``en`` falls or a recalibration starts

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Notes
   * - ``vdd``
     - 1.62 V to 1.98 V
     - slow_cold at the low end, fast_hot at the high end
   * - Temperature
     - -40 C to 85 C
     - slow_cold at the low end, fast_hot at the high end
   * - v(inp) - v(inn)
     - -30 mV to +30 mV
     - testbenches drive each input through 10 ohm
   * - Common mode, v(inn)
     - 0 V to 0.3 V
     - offsets are quoted at 0 V, where calibration is done
   * - ``vref``
     - 0.9 V
     - testbenches drive it through 100 ohm
   * - ``clk``
     - 8 kHz
     - testbenches drive ``en`` and ``clk`` through 1 kohm with 10 ns edges
   * - Load on ``out``
     - 20 pF
     - with the StrongARM latch of the part itself

The characteristics below are simulated at three corners, and the mismatch rows at tt with 30 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - ``vdd``
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Operation
---------

While ``en`` is low the bias is off, ``out`` is not driven, and the logic is held in reset with the trim code at 1000_0000, ``cal`` high and ``done`` low. The reset is also asserted while ``ready`` from the bias cell is low. ``ready`` rises once the reference current has started and the supply has passed a detector that trips between the OTA's lowest working supply and 1.62 V, so a part whose ``en`` is tied to a slowly rising supply does not calibrate a starved amplifier.

In calibration both input arms are tied to ``inn``, so ``out`` = vref + 21 (Vos - Vtrim). A higher code lowers ``out``, so a bit is kept while ``out`` is above ``vref``. After the last bit ``cal`` falls, the input switches connect ``inp`` again, and ``done`` rises one cycle later, once ``out`` has settled. The code then holds until ``en`` falls, and a new rising edge of ``en`` starts a new calibration.

The cycles below are counted in rising edges of ``clk`` from the first one at which ``en`` and ``ready`` are both high. Bit 7 is decided in the first cycle after the release of the reset, because its trial code is set all through the reset and ``out`` settles at it while the bias starts. Every other bit takes two cycles, and the StrongARM latch fires on the falling edge in the middle of the second.

.. list-table:: Calibration sequence
   :header-rows: 1

   * - Rising edge
     - Event
   * - 1
     - first stage of the reset synchroniser set
   * - 2
     - reset released with bit 7 on trial (trim = 1000_0000, ``cal`` high), ``latch_clk`` rises at the following falling edge
   * - 3
     - bit 7 registered from ``cmp``, bit 6 set on trial
   * - 5, 7, 9, 11, 13, 15
     - bits 6 to 1 registered in the same way, each setting the next bit on trial
   * - 17
     - bit 0 registered, ``cal`` falls and ``latch_clk`` stays low
   * - 18
     - ``done`` rises

``ready`` rises once the bias has started (the start-up row below), a small part of a clock cycle after ``en``, and edge 1 is the first rising edge of ``clk`` after it. ``done`` therefore rises 17 clock cycles after edge 1, which is 2.125 ms plus up to one clock cycle plus the delay of ``ready`` after ``en``, about 2.28 ms at most at 8 kHz. ``out`` has about 1.5 clock cycles (187.5 us) at least from the rise of ``ready`` to the first decision, and the ``top`` bench prints that time at every corner against 7 time constants of the closed loop at the bandwidth of slow_cold (125 us). In the ``top`` bench ``en`` rises 12.5 us before an edge of ``clk``, and ``ready`` comes before that edge at every corner, so the calibration time is 17 cycles and 12.5 us (2.1375 ms). A ``ready`` that misses the edge adds one cycle. The measured calibration time is a row of the characteristics below.

Recalibration
~~~~~~~~~~~~~

A calibration holds at the temperature where it ran, and the offset moves with temperature while the code is held (the drift rows below). A new calibration can be started without cycling ``en``, which would stop the bias. A rising edge of ``recal`` goes through two synchronising flip-flops and an edge register, and ``period`` starts the same request from a counter of ``clk`` cycles. The search is the full 8-bit one from code 1000_0000, so no drift can walk the code off its range.

.. list-table:: Recalibration requests
   :header-rows: 1

   * - ``period``
     - Requests
     - At 8 kHz
   * - 00
     - ``recal`` only
     -
   * - 01
     - every 2^10 cycles
     - 128 ms
   * - 10
     - every 2^13 cycles
     - 1.02 s
   * - 11
     - every 2^16 cycles
     - 8.19 s

The counter runs from the release of the reset, so the first request of a period comes on its 2^n-th rising edge of ``clk`` after the release and the next ones every 2^n edges after that. ``recal`` is sampled only on rising edges of ``clk``: it must be high across at least one of them, which a pulse longer than one period of ``clk`` (125 us at 8 kHz) always is, and low across one before the next request counts. A pulse that spans no rising edge of ``clk`` is lost. A rising edge of ``recal`` is taken on the third rising edge of ``clk`` after it, and ``recal`` may then stay high for any number of cycles. On that edge ``done`` falls, ``cal`` rises and the trim code returns to 1000_0000. ``out`` must settle at that code before the first decision, so bit 7 keeps both of its cycles here and the sequence of the table above runs from its edge 2 on the next rising edge. ``done`` therefore rises again 17 cycles (2.125 ms at 8 kHz) after it fell, and the latch first fires 1.5 cycles after the restart edge. The ADC must drop the samples taken in between.

A request that arrives while ``done`` is low, in a search or during the cycle in which ``done`` rises, is held and served once, on the first rising edge of ``clk`` at which ``done`` is high. A ``recal`` edge and a count in the same cycle make one request. While ``en`` or ``ready`` is low the synchroniser, the edge register, the held request and the counter are held in reset, and the synchroniser is preset, so a ``recal`` that is already high when the reset is released is not an edge. A part whose ``en`` and ``recal`` are both tied high through the supply ramp therefore makes exactly one calibration.

Electrical characteristics
--------------------------

Every figure comes from a simulation, and the column From says of which netlists: the extracted drawn cells (every analog leaf, capacitance only) with the kit's logic cells as the kit's SPICE netlists, the Verilog-A model fed by transistor benches of the same corner and sample, or the logic's own runs (Icarus on the RTL, the synthesised and the routed netlist, and the OpenROAD flow). Rows whose bench did not run in the named run read "not measured". The limits of the locked rows are the specification's, those of the rows in ``signoff/snapina.toml`` the project's own, and a stretch row gates nothing.

.. begin characteristics

Generated by ``scripts/datasheet_table.py`` from the CI run of commit cce4992 on 2026-12-25 (`.ci/run` in a fresh clone with an empty HOME, 33 min 18 s on 8 cores). Minimum and maximum are taken over every corner and mismatch sample that the row names, and typical is the value at tt, or the range of the values at tt where the bench prints several.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken at
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
     - Run
   * - Output error after calibration at ±25 mV, input-referred
     - tt, slow_cold, fast_hot
     - 6
     - 6.8
     - 23.1
     - uV
     - at most 650
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Supply current in amplify mode, zero input
     - tt
     - 4.0544
     - 4.0544
     - 4.0544
     - uA
     - at most 8
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Current drawn from vref at mid-code, not part of the supply row
     - tt, slow_cold, fast_hot
     - 1.184
     - 1.2669
     - 1.3908
     - uA
     - none (stretch)
     - extracted ladder_array and ladder_switch
     - snapina
   * - Current drawn from vref, largest over the codes, not part of the supply row
     - tt, slow_cold, fast_hot
     - 3.2982
     - 3.5291
     - 3.8774
     - uA
     - none (stretch)
     - extracted ladder_array and ladder_switch
     - snapina
   * - Input-referred offset after calibration
     - tt, slow_cold, fast_hot
     - 4.3
     - 5.6
     - 8.4
     - uV
     - at most 400
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Calibration time from enable
     - tt, slow_cold, fast_hot
     - 2.1375
     - 2.1375
     - 2.1375
     - ms
     - at most 2.5
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Gain over ±30 mV
     - tt, slow_cold, fast_hot; 240 samples at tt
     - 19.939
     - 19.998 to 20.003
     - 20.049
     - V/V
     - 19.8 to 20.2
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - DC CMRR over 0 to 0.3 V
     - tt, slow_cold, fast_hot; 30 samples at tt
     - 76.14
     - 124.62
     - 125.11
     - dB
     - at least 66
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Input-referred offset before calibration
     - tt, slow_cold, fast_hot; 30 samples at tt
     - -2265.9
     - 5.3746
     - 3256.6
     - uV
     - none (stretch)
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - OTA phase margin into 20 pF
     - tt, slow_cold, fast_hot
     - 91.643
     - 92.223 to 92.744
     - 93.189
     - deg
     - at least 55
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Bias start-up from enable
     - tt, slow_cold, fast_hot
     - 20.992
     - 25.319
     - 28.335
     - us
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Input noise density at 1 kHz, from .noise
     - tt, slow_cold, fast_hot
     - 298.7
     - 319.98
     - 319.98
     - nV/rtHz
     - at most 500
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Closed-loop bandwidth
     - tt, slow_cold, fast_hot
     - 8.561
     - 10.537
     - 14.342
     - kHz
     - at least 5 (stretch)
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Trim ladder DNL
     - tt, slow_cold, fast_hot; 30 samples at tt
     - 0.019
     - 0.0202
     - 0.2416
     - LSB
     - at most 0.5
     - extracted ladder_array and ladder_switch
     - snapina
   * - Input-referred offset after calibration, mismatch samples
     - 30 samples at tt; 30 samples at slow_cold; 30 samples at fast_hot
     - 1.21
     - -
     - 164.41
     - uV
     - at most 400
     - model, fed by transistor benches
     - snapina
   * - Calibrated gain of the model against the transistors
     - tt, slow_cold, fast_hot
     - 0.005
     - 0.0088
     - 0.0584
     - %
     - at most 0.3
     - model, fed by transistor benches
     - snapina
   * - Failures of the self-checking search bench around the model
     - tt
     - 0
     - 0
     - 0
     - -
     - at most 0
     - logic in Icarus, the search around the model
     - snapina
   * - Unknown outputs after reset in Icarus
     - tt
     - 0
     - 0
     - 0
     - -
     - at most 0
     - logic in Icarus, the search around the model
     - snapina
   * - Routing and DRC violations after the OpenROAD flow
     - tt
     - 0
     - 0
     - 0
     - -
     - at most 0
     - routed logic (OpenROAD)
     - snapina
   * - Setup slack at the slow and fast corners, 5 % derate
     - tt
     - 6.9852
     - 6.9852
     - 6.9852
     - ns
     - at least 0
     - routed logic (OpenROAD)
     - snapina
   * - Hold slack at the slow and fast corners, 5 % derate
     - tt
     - 0.1003
     - 0.1003
     - 0.1003
     - ns
     - at least 0
     - routed logic (OpenROAD)
     - snapina
   * - Trim code on the first rising edge of clk after a restart by recal
     - tt, slow_cold, fast_hot
     - 128
     - 128
     - 128
     - -
     - 128 to 128
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Latch clock pulses in the search that recal starts
     - tt, slow_cold, fast_hot
     - 8
     - 8
     - 8
     - -
     - 8 to 8
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Final code of the search that recal starts against that of the first search, magnitude
     - tt, slow_cold, fast_hot
     - 0
     - 0
     - 0
     - LSB
     - at most 1
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Time that done stays low after a restart by recal
     - tt, slow_cold, fast_hot
     - 2.125
     - 2.125
     - 2.125
     - ms
     - at most 2.5
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Time from the fall of done on a restart by recal to the first rising edge of latch_clk, at least 7 time constants of the closed loop at the bandwidth of slow_cold
     - tt, slow_cold, fast_hot
     - 187.49
     - 187.49
     - 187.49
     - us
     - at least 125
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Output error at +25 mV once done rises after a restart by recal, input-referred
     - tt, slow_cold, fast_hot
     - 1.2
     - 1.2
     - 23.1
     - uV
     - at most 650
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - Time from the rise of ready to the first rising edge of latch_clk, at least 7 time constants of the closed loop at the bandwidth of slow_cold
     - tt, slow_cold, fast_hot
     - 189.57
     - 197.37
     - 197.87
     - us
     - at least 125
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - snapina
   * - StrongARM offset, the magnitude of its trip point against vref, fed and clocked as in the loop
     - tt, slow_cold, fast_hot; 30 samples at tt
     - 0.0289
     - 0.1539
     - 1.2164
     - mV
     - at most 3
     - extracted strongarm, the kit's logic cells
     - snapina
   * - Known outputs of the logic that differ from the reset state or the searched code in Icarus
     - tt
     - 0
     - 0
     - 0
     - -
     - at most 0
     - logic in Icarus, the search around the model
     - snapina
   * - Gain error against 20 V/V in 5 mV steps over ±30 mV, chord from zero input, worst of both common modes
     - tt, slow_cold, fast_hot
     - 0.007572
     - 0.010102
     - 0.027897
     - %
     - at most 1 (stretch)
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - vbn of the first operating point of the offset bench against a 1 ms transient from zero
     - tt, slow_cold, fast_hot; 30 samples at tt; 30 samples at slow_cold; 30 samples at fast_hot
     - 0.0020202
     - 2.2439
     - 4.3235
     - uV
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - vbn of the first operating point of the gain bench against a 1 ms transient from zero
     - tt, slow_cold, fast_hot; 30 samples at tt
     - 0.01103
     - 0.95556
     - 4.172
     - uV
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - vbn of the first operating point of the cmrr bench against a 1 ms transient from zero
     - tt, slow_cold, fast_hot; 30 samples at tt
     - 0.01103
     - 0.95556
     - 4.172
     - uV
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - vbn of the first operating point of the transfer bench against a 1 ms transient from zero
     - tt, slow_cold, fast_hot
     - 0.32239
     - 0.95556
     - 0.95556
     - uV
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - vbn of the first operating point of the stability bench against a 1 ms transient from zero
     - tt, slow_cold, fast_hot
     - 0.08357
     - 0.14442
     - 0.48233
     - uV
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - vbn of the first operating point of the noise bench against a 1 ms transient from zero
     - tt, slow_cold, fast_hot
     - 0.32018
     - 0.9556
     - 0.9556
     - uV
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - vbn of the first operating point of the bandwidth bench against a 1 ms transient from zero
     - tt, slow_cold, fast_hot
     - 0.32018
     - 0.9556
     - 0.9556
     - uV
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Change of the input-referred offset at -40 C with the code of a search at the corner's temperature held, signed
     - tt, slow_cold, fast_hot; 30 samples at tt
     - -90.335
     - 0.67048
     - 161.26
     - uV
     - none (stretch)
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Change of the input-referred offset at 85 C with the code of a search at the corner's temperature held, signed
     - tt, slow_cold, fast_hot; 30 samples at tt
     - -163.39
     - -0.73894
     - 70.81
     - uV
     - none (stretch)
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Steeper chord of the offset drift from the calibration temperature to -40 C or 85 C, mismatch samples
     - 30 samples at tt
     - 0.17492
     - -
     - 2.8171
     - uV/K
     - none (stretch)
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - vbn of the operating points of the drift bench at the corner's temperature, -40 C and 85 C against a 1 ms transient from zero at each
     - tt, slow_cold, fast_hot
     - 0.0071494
     - 0.27231 to 0.95556
     - 0.95556
     - uV
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Time for out to come within 2 mV of its settled level at +10 mV after 500 us at +60 mV
     - tt, slow_cold, fast_hot
     - 92.93
     - 119.16
     - 134.61
     - us
     - at most 250
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Time for out to come within 2 mV of its settled level at +10 mV after 500 us at -60 mV
     - tt, slow_cold, fast_hot
     - 75.4
     - 102.43
     - 126.89
     - us
     - at most 250
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - vbn of the first operating point of the overload bench against a 1 ms transient from zero
     - tt, slow_cold, fast_hot
     - 0.18447
     - 0.41424
     - 0.41424
     - uV
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Supply rejection at DC, input-referred, from 10 mV steps of vdd and of the input at the calibrated code
     - tt, slow_cold, fast_hot
     - 122.43
     - 122.43
     - 127.61
     - dB
     - none (stretch)
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Supply rejection at 1 kHz, input-referred, by small-signal analysis at the calibrated code
     - tt, slow_cold, fast_hot
     - 77.674
     - 79.31
     - 81.426
     - dB
     - none (stretch)
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - vbn of the first operating point of the psrr bench against a 1 ms transient from zero
     - tt, slow_cold, fast_hot
     - 0.32239
     - 0.95556
     - 0.95556
     - uV
     - at most 100
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm
     - snapina
   * - Input-referred offset after calibration on a 10 ms supply ramp with en tied high
     - slow_cold
     - 8.4
     - -
     - 8.4
     - uV
     - at most 400
     - extracted bias_ref, gain_network, input_switch, ladder_array, ladder_switch, ota and strongarm, the kit's logic cells
     - supply_ramp
   * - Resistor ratio R2/R1 of each arm of the drawn gain network, mismatch samples
     - 60 samples at tt
     - 19.95
     - -
     - 20.057
     - V/V
     - 19.8 to 20.2
     - extracted
     - gain_network
   * - DNL of the drawn R-2R array with its legs driven from the bench, mismatch samples
     - 30 samples at tt
     - 0.0568
     - -
     - 0.3183
     - LSB
     - at most 0.5
     - extracted
     - ladder_array
   * - OTA phase margin into 20 pF at a feedback factor of 1/21 with kit resistors, out at 0.3, 0.9 and 1.5 V, ch low and ch high
     - tt, slow_cold, fast_hot
     - 91.763
     - 92.36 to 92.868
     - 93.348
     - deg
     - at least 55
     - extracted
     - ota
   * - Magnitude of R, half the sum of the input offsets with ch low and ch high, out at 0.3, 0.9 and 1.5 V
     - tt, slow_cold, fast_hot; 90 samples at tt
     - 0.039689
     - 0.039689 to 0.42137
     - 8.189
     - uV
     - at most 10
     - extracted
     - ota
   * - Magnitude of R with the circuit moved to -40 C and to 85 C
     - tt, slow_cold, fast_hot
     - 0.016027
     - 0.016027 to 0.45064
     - 0.99169
     - uV
     - at most 10
     - extracted
     - ota
   * - StrongARM offset, the magnitude of its trip point against vref, fed and clocked as in the loop, mismatch samples
     - 30 samples at tt
     - 0.0294
     - -
     - 1.217
     - mV
     - at most 3
     - extracted
     - strongarm
   * - On-resistance of S_P less that of S_N, magnitude, over 0 to 0.3 V of common mode with the arm currents of R1
     - tt, slow_cold, fast_hot
     - 0.0041342
     - 0.0041342
     - 0.0050007
     - ohm
     - at most 50
     - extracted
     - input_switch
   * - Largest on-resistance of a leg, pulled up to vref or down to vss, 1 uA test current
     - tt, slow_cold, fast_hot
     - 266.55
     - 303.3
     - 412.25
     - ohm
     - at most 800
     - extracted
     - ladder_switch
   * - Bias start-up from enable, the supply current within 10 % of its final value, with the OTA's gate loads on vbp and vbn
     - tt, slow_cold, fast_hot
     - 18.629
     - 21.593
     - 24.537
     - us
     - at most 100
     - extracted
     - bias_ref

.. end characteristics

Current drawn from ``vref``
---------------------------

``vref`` feeds the trim ladder and the 7:1 divider that gives ``vmid``, so it must supply a current that depends on the trim code, beside the ``vdd`` current of the supply row. The ``ladder`` bench reports it at mid-code and as the largest over the 256 codes, in the two rows of the table above that follow the supply row. A ``vref`` source of 100 ohm moves ``vref`` by well under a millivolt over the codes, which is a ratiometric shift of ``out``.

Offset drift and recalibration period
-------------------------------------

The calibration nulls the offset at the temperature where it runs, and the offset moves with temperature while the code is held. The ``drift`` bench finds the code at the corner's own temperature with a search in the deck, then holds it while ``option temp`` moves the whole circuit to -40 C and to 85 C, and prints the change of the input-referred offset at each end, signed (the offset there less the offset at the calibration temperature). The method was compared once with decks run wholly at 85 C and at -40 C with the same code (127) held, by ``signoff sim`` of the ``drift`` bench at tt with ``--at temp=85,-40``. Both read the same offsets as the held-code runs to within 1e-6 uV (45.145 uV at 85 C and 125.26 uV at -40 C).

In the CI run of commit cce4992 the 30 samples at tt move by -90.3 uV to +161.3 uV at -40 C and by -163.4 uV to +70.8 uV at 85 C, and the steeper chord from 27 C to either end is at most 2.82 uV/K (the drift rows of the characteristics). The offset that the bench's own search leaves at 27 C, plus that change, is at most 242.1 uV in magnitude at an end of the range (sample 2 at -40 C), against the 400 uV of the offset row. No row reports that sum, so it was read from the logs of ``signoff sim`` of the ``drift`` bench's 30 samples at tt at commit 6cabd75, whose changes and chords equal the CI run's to the digits printed. A part calibrated at 27 C thus stays inside the row over the whole range in those samples, while one calibrated at one end and used at the other can leave it. The worst calibrated offset of the model's 30 samples at tt is 150.4 uV (sample 19) in the CI run of commit cce4992, so a change of (400 - 150.4) / 2.817 = 88.6 K between calibrations keeps every one of them inside the row. The recalibration period must therefore satisfy period × slew < 88.6 K.

.. list-table:: Largest temperature slew that each period covers at 8 kHz
   :header-rows: 1

   * - ``period``
     - Period
     - Slew
   * - 01
     - 128 ms
     - 692 K/s
   * - 10
     - 1.02 s
     - 86.5 K/s
   * - 11
     - 8.19 s
     - 10.8 K/s

The drift figures are chords from the calibration temperature, so a local slope can be steeper than their mean, and they hold for the tt samples of that run. Each recalibration holds ``done`` low for 2.125 ms, so a shorter period costs samples of the ADC and not accuracy.

Overload recovery
-----------------

An input beyond about ±45 mV drives ``out`` to a rail. The ``overload`` bench holds +60 mV or -60 mV for 500 us at the calibrated code and returns the input to +10 mV with a 1 us edge. It prints the time until ``out`` stays within 2 mV of the level that the same deck settles to at +10 mV. Once ``out`` leaves the rail the recovery is the closed loop's linear settling, about 6.3 time constants to 2 mV, so it is longest where the bandwidth is lowest. In the CI run of commit cce4992 recovery takes 92.9 us to 134.6 us after +60 mV (from the top rail) and 75.4 us to 126.9 us after -60 mV (from the bottom one), the longest at slow_cold (the two recovery rows of the characteristics), and at each corner the recovery after +60 mV is the longer of the two. Both stay under the line of two clock periods (250 us), so an overload spoils at most the next two samples at 8 kHz.

Supply rejection
----------------

The ``psrr`` bench measures supply rejection in amplify mode at the calibrated code, referred to the input as the differential gain over the gain from ``vdd``. The DC figure comes from ±10 mV steps of ``vdd`` and of the input, and the 1 kHz figure from small-signal runs from ``vdd`` and from the input. In the CI run of commit cce4992 it reads 122.4 dB to 127.6 dB at DC and 77.7 dB to 81.4 dB at 1 kHz over the three corners (122.4 dB and 79.3 dB at tt; the two supply-rejection rows of the characteristics), so 10 mV of supply ripple at 1 kHz appears as about 1.1 uV at the input at tt. Both rows are taken without mismatch, so that the two halves of the OTA match exactly, and mismatch lowers the DC figure a great deal: ``signoff sim`` of the ``psrr`` bench's 30 samples at tt at commit 6cabd75, which CI does not run, read 71.1 dB to 105.1 dB at DC and 70.1 dB to 79.6 dB at 1 kHz, where 10 mV of ripple at 1 kHz appears as up to 3.1 uV. The rows are stretch rows of the project's own with no limit.

Curves
------

The plots are drawn by ``scripts/plots.py`` from the tt runs of the CI run of commit 27f74ed, whose figures equal those of the CI run of commit cce4992 that the characteristics name, with every analog leaf extracted. matplotlib is not part of CI, so the plots are redrawn by hand from a whole sign-off run with ``scripts/plots.py build/signoff/snapina/spec --out doc`` in a Python that has it.

.. figure:: calibration_tt.png

   ``top`` bench: the supply ramps, ``en`` rises at 50 us, the search walks ``out`` back to ``vref`` in calibration mode, and ``done`` rises. The bench then applies +25 mV, -25 mV and zero input, returns to +25 mV and raises ``recal`` at 3.65 ms. ``done`` falls on the restart edge at 3.94 ms, the second search starts again from code 1000_0000, and ``done`` rises at 6.06 ms.

.. figure:: gain_error_tt.png

   ``transfer`` bench: ``out`` - ``vref`` in 5 mV steps over +-30 mV at common modes of 0 V and 0.3 V, at the code that the bench's own search finds, and the gain error of the chord from zero input to each point against 20 V/V.

.. figure:: cmrr_tt.png

   ``cmrr`` bench: shift of ``out`` at zero differential input over the common mode, referred to the input, and the CMRR of each 0.1 V span, as the bench's figure takes it.

.. figure:: noise_tt.png

   ``noise`` bench: input-referred noise density from .noise in amplify mode.

.. figure:: loop_tt.png

   ``stability`` bench: loop gain and phase by Tian's probe in amplify mode at the calibrated code, at ``out`` near 0.3 V, 0.9 V and 1.5 V. The phase margin is 180 degrees plus the phase at the crossover near 10 kHz, where the three curves agree. Below the dominant pole, near 0.03 Hz, the phase tends to 0 at 0.3 V and to -180 degrees at the other two levels (at slow_cold at 0.9 V alone), so the sign of the DC loop gain that the probe reads changes with the level. Its magnitude is about 100 dB either way. A loop gain of that size with one pole in the right half-plane still places the closed-loop pole in the left half-plane, and ``top`` settles at every corner.

.. figure:: ladder_tt.png

   ``ladder`` bench: DNL and INL of the trim ladder over the 256 codes against the end-point line, nominal resistors. The largest step error is at the major carry of code 128.

Layout
------

Every analog leaf is drawn in Magic by a short Tcl script of its own, ``layout/CELL.tcl``, from the kit's device generators, with straps at fixed positions and no router. Each script runs in a Magic session of its own and writes the cell's ``.mag`` and the GDS under ``build/layout``, which is the file that sign-off judges and a user takes. Each prints what the cell matches and fails when a rule of the cell is broken. Extraction is capacitance only, so the scripts also print the resistance of the straps that set a ratio from their drawn length, width and the kit's sheet resistance. Each drawn cell has a configuration of its own of kind analog, with zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match against its schematic and one row on its extraction. Every bench of the amplifier simulates the extractions of all seven cells.

.. list-table:: Drawn cells (areas and rows from the CI run of commit 79e384c, those of ``ota`` from the CI run of commit f0a8b63)
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Matching drawn
     - Own row, worst (limit)
   * - ``gain_network``
     - 31,526
     - interleaved two-arm spiral, arms mirrored about a dummy column, dummy ring
     - R2/R1 of each arm over 30 samples: 19.950 to 20.057 (19.8 to 20.2)
   * - ``ladder_array``
     - 79,541
     - interleaved spiral, single tiles placed by impact, dummy ring
     - DNL with the legs driven from the bench over 30 samples: 0.318 LSB (0.5)
   * - ``ota``
     - 22,678
     - input pair, trim pair, sinks and cascode mirror each a two-row common-centroid quad on one axis, dummies at the row ends, each chopper set a mirror image about its pair's axis, Cc and Rz beside the output stage
     - phase margin into 20 pF in a feedback fixture of kit resistors at 1/21, ``ch`` low and high: 91.76 degrees (55); R: 0.99 uV at the corners and at -40 C and 85 C, 8.19 uV over 30 samples (10)
   * - ``strongarm``
     - 3,404
     - mirror image about the vertical axis, input pair as a common-centroid quad, both outputs strapped alike
     - trip point over 30 samples: 1.217 mV (3)
   * - ``input_switch``
     - 1,483
     - S_P, S_C, S_N and both replicas in one row, one orientation
     - on-resistance of S_P less that of S_N: 0.005 ohm (50)
   * - ``ladder_switch``
     - 966
     - eight equal slices in bit order on one ``vref`` rail
     - largest leg on-resistance: 412 ohm at slow_cold (800, which is 0.1 % of 2R)
   * - ``bias_ref``
     - 10,810
     - MN1 amid the eight MN2 units of a 3 x 3 array, PMOS mirror crossed in whole units
     - bias start from ``en`` with the OTA's gate loads: 24.54 us at slow_cold (100)

Resistor arrays
~~~~~~~~~~~~~~~

``layout/gain_network.tcl`` and ``layout/ladder_array.tcl`` draw the two arrays with the placement and routing of ``layout/core.tcl``. Each unit is one ``res_high_po_0p35`` from the kit's generator, folded into a snake of 22 fingers of 18.27 um, which gives an 18.91 um by 19.40 um tile inside its own guard ring and extracts as one device of l = 400.51 um. The tiles stand on a grid with an odd number of rows and columns and a ring of dummy tiles, which is as far from the inner grid at the top and bottom as the channel below the lowest row (11.60 um in ``gain_network``, 30.00 um in ``ladder_array``) and abuts it at the sides, as the inner tiles abut each other. The devices are placed in the interleaved two-arm spiral (M. Košťál, "Area Allocation for Yield Optimization in Integrated Circuit", section 4.4). A device with an odd number of tiles first takes a zero-sum triple of sites in rows r, -r and 0. The arms of ``gain_network`` are mirror images about the centre column, which holds only dummies. In ``ladder_array`` the six single tiles are placed by impact, ``series4`` at the centre, and each must lie within 240 um of it, where a gradient of 1 % per mm moves the DNL by at most 0.01 LSB.

Each net has a metal2 track in the channel below every tile row where it has terminals, and a metal3 spine that joins its tracks. The script fails when an arm of ``gain_network`` reaches 100 ohm of track (0.1 % of R1) or the arms differ by more than 10 ohm. They read 48.78 ohm and 48.60 ohm. The largest track in ``ladder_array`` is 81.1 ohm on ``vtrim``. ``tests/test_layout.py`` recomputes every centroid from a flat extraction of the drawn cells.

Transistor leaves
~~~~~~~~~~~~~~~~~

In ``ota`` every matched pair is split into two units a side in the schematic and drawn as a two-row quad, so that both halves share a centroid on one vertical axis. Each half of the input pair is two 32/3 fingers. The trim pair is two series units of L = 10 um a side, because two parallel fingers of half its 0.75 um width would fall under the kit's smallest width, and LVS merges only parallel devices. The sinks are two 8.5/16 units a side, and the cascode mirror two units a side on each level. A matched row sits in one guard ring with dummies at its ends. The fold chopper is a row under the sinks and the mirror chopper a row above the mirror, each switch the mirror image of its partner about the same axis, and the NMOS cascodes, four fingers of 16 um a side, are mirror images too. The logic that makes the chopper gates from ``ch`` sits in two rows at the top, and its tracks reach the mirror chopper from above and the fold chopper from below, so that none crosses a strap of a fold or mirror node or of ``vcp``. Every tail copy, second-stage copy and sink copy is a device of its own. The script prints the centroid of each half, the strap length of each half of the input pair (207.76 and 208.56 um), the trim pair (56.67 um), the mirror (213.43 and 213.23 um) and the fold nodes after the chopper (58.33 um), the position of each switch against its partner and the number of crossings of the chopper gates' straps, and fails when halves differ by more than 1 %, a switch is not a mirror image or a gate strap crosses a quiet net. The output stage, 24 single 6/4 PMOS devices and 18 NMOS sink units, stands below Cc, two 27 um MIM units, and Rz, whose lower end returns to ``sb`` on a lane of its own.

In ``strongarm`` each input device is two parallel 10/4 fingers on the diagonals of a quad, and the whole cell, its input filters included, is a mirror image about the vertical axis. The script prints the strap lengths of ``outa`` and ``outb`` (50.31 um each), ``set`` and ``reset``, ``cmp`` and ``cmpb``, and fails when a pair differs.

``input_switch`` places S_P, S_C, S_N and both replicas in one row in one orientation, with the break-before-make logic beside them. The switch resistance is in series with R1, so the script prints each switch path's strap resistance and fails when S_P's and S_N's differ by more than 10 ohm. Both read 5.13 ohm. ``ladder_switch`` places the eight bit slices in bit order under one ``vref`` rail and fails when a leg's strap and rail resistance exceed 0.02 % of 2R (160 ohm). The worst leg reads 2.52 ohm.

In ``bias_ref`` MN1 sits at the centre of a 3 x 3 array with the eight units of MN2 around it, so both share a centroid, and the PMOS mirror is crossed in whole units over two rows, because half-width units moved the reference current by 4 % through the narrow-width threshold shift. The ``ready`` detectors and their filter sit beside the core, and the script fails when two detector or bias nets run side by side for more than 20 um.

.. figure:: gain_network_layout.png

   ``gain_network``, drawn by ``scripts/layout_png.py`` from the GDS: poly, li, metal1, metal2 tracks and metal3 spines.

.. figure:: ladder_array_layout.png

   ``ladder_array``, drawn the same way.

.. figure:: ota_layout.png

   ``ota``: the chopper logic at the top, the first stage's quads with the mirror chopper above and the fold chopper below them on the left, and the hatched MIM units of Cc above the output stage on the right.

.. figure:: strongarm_layout.png

   ``strongarm``: the latch and its output latch at the top, the input quad in the middle and the MIM units of the input filters at the sides.

.. figure:: input_switch_layout.png

   ``input_switch``: S_P, S_C and S_N, the replicas, then the break-before-make logic.

.. figure:: ladder_switch_layout.png

   ``ladder_switch``: the eight output inverters under the ``vref`` rail and their core drivers below.

.. figure:: bias_ref_layout.png

   ``bias_ref``: the NMOS array at the bottom, the PMOS mirror and resistors above, the detectors and the filter's MIM on the right.

Schematic against drawn leaves
------------------------------

The rows moved as follows when the five transistor leaves were drawn. Before, the arrays were extracted and the leaves simulated as schematics with estimated wire loads. The OTA was resized for noise in the same change (its sinks from 8.5/8 to 17/16), which is what moved the noise row. The mismatch samples are not the same draws in the two runs, because the extracted netlists order their devices differently.

.. list-table:: Schematic leaves (CI run of commit d136ec7) against every leaf drawn and extracted (CI run of commit 79e384c)
   :header-rows: 1

   * - Row
     - Schematic leaves
     - Drawn leaves
   * - Output error after calibration, worst corner (uV)
     - 106.6
     - 87.2
   * - Offset after calibration, worst corner (uV)
     - 104.2
     - 84.4
   * - Supply current at tt (uA)
     - 4.3865
     - 4.4199
   * - Calibration time, worst corner (ms)
     - 2.2625
     - 2.3875
   * - Gain over 30 samples (V/V)
     - 19.948 to 20.055
     - 19.938 to 20.047
   * - CMRR, worst of 30 samples (dB)
     - 76.46
     - 76.08
   * - Phase margin, worst corner (degrees)
     - 91.13
     - 90.92
   * - Bias start, worst corner (us)
     - 19.4
     - 22.6
   * - Input noise at 1 kHz, worst corner (nV/rtHz)
     - 442.8
     - 304.7
   * - Closed-loop bandwidth, worst corner (kHz)
     - 8.96
     - 8.48
   * - StrongARM offset, worst corner (mV)
     - 0.0341
     - 0.2147
   * - StrongARM offset, worst of 30 samples (mV)
     - 0.971
     - 1.216
   * - Model's offset after calibration, worst of 30 samples at tt (uV)
     - 148.2
     - 161.2
