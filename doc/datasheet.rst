snapina datasheet
=================

snapina amplifies the drop across a low-side shunt by 20 V/V about a 0.9 V reference for the fuel-gauge ADC of a battery monitor. A resistive difference amplifier around a two-stage OTA in weak inversion sets the gain, and its inputs can sit at ground. At every rising edge of ``en`` the part nulls its own input offset with an 8-bit R-2R trim ladder and a successive-approximation search, and ``done`` tells the ADC that ``out`` is valid. It is built in SKY130 on 1.8 V core devices and draws about 4.4 uA from ``vdd`` at the typical corner (``top`` bench at tt, in the sign-off run that the README names).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V to 1.98 V, -40 C to 85 C
   * - ``inp``, ``inn``
     - input
     - shunt voltage up to +-30 mV at a common mode of 0 V to 0.3 V; ``inn`` is the shunt's ground side
   * - ``vref``
     - input
     - 0.9 V output reference, which also feeds the trim ladder (1.3 uA at mid-code, 3.5 uA at most)
   * - ``en``
     - input
     - enable; a rising edge starts a calibration
   * - ``clk``
     - input
     - 8 kHz calibration clock
   * - ``out``
     - output
     - vref + 20 (v(inp) - v(inn)), for a load of 20 pF; not driven while ``en`` is low
   * - ``done``
     - output
     - high once calibration has finished and ``out`` has settled, until ``en`` falls

Operation
---------

While ``en`` is low the bias is off, ``out`` is not driven, and the logic is held in reset with the trim code at 1000_0000, ``cal`` high and ``done`` low. The reset is also asserted while ``ready`` from the bias cell is low. ``ready`` rises once the reference current has started and the supply has passed a detector that trips between the OTA's lowest working supply and 1.62 V, so a part whose ``en`` is tied to a slowly rising supply does not calibrate a starved amplifier.

The logic releases its reset through a two-stage synchroniser and then decides the eight trim bits MSB first, two clock cycles per bit. In calibration both input arms are tied to ``inn``, so ``out`` = vref + 21 (Vos - Vtrim). A trial bit is set on a rising clock edge, the StrongARM latch compares ``out`` with ``vref`` from the following falling edge, and the decision is registered on the next rising edge. A higher code lowers ``out``, so a bit is kept while ``out`` is above ``vref``. After the last bit ``cal`` falls, the input switches connect ``inp`` again, and ``done`` rises one cycle later, once ``out`` has settled. Calibration takes 18 to 19 cycles, at most 2.375 ms at 8 kHz.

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
     - vdd vss inp inn vref en clk out done
     - top level
   * - ``snapina_amp``
     - SPICE
     - vdd vss inp inn vref en cal trim7..trim0 out ready
     - amplifier, bias and trim chain without latch and logic, for the DC and AC benches
   * - ``bias_ref``
     - xschem
     - vdd vss en vbp vbn ready
     - beta multiplier in weak inversion with start-up leg, current and supply detectors
   * - ``ota``
     - xschem
     - vdd vss en inp inn trimp trimn vbp vbn out
     - folded-cascode first stage with the trim pair on a mirrored tail, Miller-compensated second stage
   * - ``input_switch``
     - xschem
     - vdd vss cal inp inn armp armn nodep noden trackp trackn
     - matched NMOS series switches with break-before-make, and replica switches of 1/20 width in series with each R2
   * - ``gain_network``
     - generated xschem
     - armp armn nodep noden trackp trackn vref out vss
     - R1 of four 400 kohm units in parallel and R2 of five in series, per arm
   * - ``trim_dac``
     - SPICE
     - vdd vss vref trim7..trim0 vtrim vmid
     - ``ladder_switch`` driving ``ladder_array``
   * - ``ladder_array``
     - generated xschem
     - vref vss leg7..leg0 vtrim vmid
     - R-2R ladder with R/3 termination and a 7:1 divider for ``vmid``
   * - ``ladder_switch``
     - xschem
     - vdd vss vref trim7..trim0 leg7..leg0
     - per bit a core inverter driving an lvt inverter supplied from ``vref``
   * - ``strongarm``
     - xschem
     - vdd vss clk inp inn cmp
     - StrongARM latch behind matched 300 kohm, 0.8 pF input filters, with buffered NOR output latch
   * - ``sar_logic``
     - SystemVerilog, synthesised
     - vdd vss clk en ready cmp trim7..trim0 cal latch_clk done
     - synchroniser and SAR search in sky130_fd_sc_hd cells

The replica switches carry the series switch resistance into R2 in the ratio of R1 to R2, so it cancels in the gain. ``gain_network`` therefore has the two extra nodes ``trackp`` and ``trackn`` between the replicas and R2.

Ratio-critical resistors
------------------------

``scripts/allocate.py`` sizes the gain network and the trim ladder under one res_high_po body budget of 10,000 um². It reads the kit's mismatch law from the model files, takes the sensitivity of the ladder's INL and DNL to each resistor from its branch currents by Cohn's theorem (S. Cliquennois, "An Extension of Cohn's Sensitivity Theorem to Mismatch Analysis of 1-Port Resistor Networks", equations 5 to 16), and gives each resistor an area in proportion (M. Košťál, "Area Allocation for Yield Optimization in Integrated Circuit", chapter 2). Every unit is a separate 400 kohm ``res_high_po_0p35`` instance of 140 um². The script writes both generated schematics and reports the spread of INL and DNL against an equal-area ladder of the same area.

Drawn core
----------

``layout/core.tcl`` draws ``gain_network`` and ``ladder_array`` in Magic from the generated schematics. Each unit is one ``res_high_po_0p35`` from the kit's generator, folded into a snake of 22 fingers of 18.27 um, which gives an 18.91 um by 19.40 um tile inside its own guard ring and extracts as one device of l = 400.51 um. The tiles stand on a grid with an odd number of rows and columns and a ring of dummy tiles, and the devices are placed in the interleaved two-arm spiral (M. Košťál, "Area Allocation for Yield Optimization in Integrated Circuit", section 4.4). A device with an odd number of tiles first takes a zero-sum triple of sites in rows r, -r and 0. The arms of ``gain_network`` are mirror images about the centre column, which holds only dummies. In ``ladder_array`` the six single tiles are placed by impact, ``series4`` at the centre, and each must lie within 240 um of it, where a gradient of 1 % per mm moves the DNL by at most 0.01 LSB.

Each net has a metal2 track in the channel below every tile row where it has terminals, and a metal3 spine that joins its tracks. Extraction is capacitance only, so the script prints the resistance of each net's tracks from their length, width and the kit's sheet resistance, and fails when an arm of ``gain_network`` reaches 100 ohm (0.1 % of R1) or the arms differ by more than 10 ohm. ``tests/test_layout.py`` recomputes every centroid from a flat extraction of the drawn cells.

.. list-table:: Drawn cells, printed by ``layout/core.tcl`` and ``signoff run`` at commit a470191
   :header-rows: 1

   * - Cell
     - Inner grid
     - Sites with dummy ring
     - Units
     - Area (um²)
     - Track resistance
   * - gain_network
     - 5 x 5
     - 49
     - 18
     - 29,985
     - 48.8 ohm arm n, 48.6 ohm arm p
   * - ladder_array
     - 5 x 11
     - 91
     - 53
     - 72,154
     - 81.1 ohm on ``vtrim`` at most

.. figure:: gain_network_layout.png

   ``gain_network``, drawn by ``scripts/layout_png.py`` from the GDS: poly, li, metal1, metal2 tracks and metal3 spines.

.. figure:: ladder_array_layout.png

   ``ladder_array``, drawn the same way.

Results
-------

The figures over corners and mismatch are in the table of the README, which is generated from the last whole sign-off run and names it. Every bench that instantiates ``gain_network`` or ``ladder_array`` simulates their extracted netlists, with the other blocks as schematics. The configurations of the drawn cells alone passed at commit a470191: the ratio R2/R1 of each arm lay between 19.927 and 20.036, and the DNL of the array reached at most 0.2415 LSB, both over 30 samples at tt on the extracted netlists.

The rows that call for the extracted network moved as follows when the drawn core replaced the schematic resistor cells. The mismatch samples are not the same draws in the two runs, because the extracted netlists order their instances differently and carry the dummy tiles.

.. list-table:: Schematic cells (CI run of commit 6ed7546) against the extracted core (CI run of commit db1007e)
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
   * - Gain over the corners (V/V)
     - 19.996 to 20.007
     - 19.996 to 20.007
   * - Gain over 30 samples (V/V)
     - 19.953 to 20.068
     - 19.948 to 20.055
   * - CMRR, worst corner (dB)
     - 106.6
     - 106.6
   * - CMRR, worst of 30 samples (dB)
     - 73.06
     - 76.46
   * - Ladder DNL, worst corner (LSB)
     - 0.0294
     - 0.0293
   * - Ladder DNL, worst of 30 samples (LSB)
     - 0.189
     - 0.272

Curves
------

Both plots are drawn by ``scripts/plots.py`` from the CI run of commit db1007e on 2026-12-24 at the typical corner, with the drawn core extracted and the other blocks as schematics.

.. figure:: calibration_tt.png

   ``top`` bench at tt: the supply ramps, ``en`` rises at 50 us, the search walks ``out`` back to ``vref`` in calibration mode, and ``done`` rises at 2.31 ms. The bench then applies +25 mV, -25 mV and zero input, giving ``out`` at 1.40 V, 0.40 V and 0.90 V.

.. figure:: ladder_dnl_tt.png

   ``ladder`` bench at tt: DNL of the trim ladder over the 256 codes, nominal resistors; the largest step error is at the major carry of code 128.
