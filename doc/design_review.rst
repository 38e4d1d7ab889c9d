Design review
=============

The plan was reviewed before any circuit was drawn, again for the cases below marked R, a third time, with the landed netlists, layouts and a shipped GDS, for the cases marked G and Q, and once more for the chopper mode, for the cases marked C. Each finding that held is listed with the run or test that covers it. Runs named "crossing" are block runs at the corners that the specification's ranges allow beyond the three sign-off corners. They are not part of CI. ``make crossings`` runs them and writes their table into ``doc/crossings.rst``, and a case that failed there is kept as a row of ``signoff/crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1, L2
     - At mid-code a sample with 8 mV of raw offset adds 168 mV to ``out``, so the +30 mV point of the gain sweep clips at 1.62 V and the segment gain reads about 16.8 V/V.
     - serious
     - ``gain``, ``cmrr`` and ``stability`` first run the same MSB-first search that the logic runs, in calibration mode, and measure at the code that it finds.
     - ``gain_mismatch`` (30 samples). The ``offset`` and ``gain`` benches share the fixture and seeds, so sample 1, which has the largest raw offset (+4.24 mV), is the same circuit in both: its search ends at code 160 and its segment gains are 20.026 to 20.031 V/V; sample 26 (-4.03 mV) ends at code 98 with 19.997 to 20.001 V/V (CI run of commit 7126636)
   * - O2
     - A trim pair with its own tail holds 8 mV of trim with a gm that follows the main tail, so the calibrated offset moves 240 uV from 0.03 to 0.33 V of OTA input at slow_cold (62 dB).
     - serious
     - The trim tail mirrors the main tail, the input pair keeps at least 150 mV on its tail at 0.33 V at slow_cold, and ``cmrr`` runs at the calibrated code.
     - ``cmrr``, ``cmrr_mismatch``; crossing runs of ``cmrr`` at slow_cold with the trim held at codes 0 and 255
   * - O3
     - With ``vtrim`` on the non-inverting trim gate a higher code raises ``out``, every trial bit is kept and the code ends at 255.
     - minor
     - ``vtrim`` drives ``trimn``, whose drain joins the inverting input's, so a higher code lowers ``out``.
     - ``top`` (a wrong sign ends at a rail code and misses ``offset_calibrated``)
   * - L1
     - At 85 C, 1.62 V and ``out`` = 1.5 V the output PMOS has 120 mV of Vsd and the loop gain falls by about 13 dB, giving 0.6 % gain error in the top segment.
     - serious
     - Open-loop gain of at least 86 dB is required there, which is met by first-stage gain rather than by the output device.
     - ``stability`` prints the loop gain at ``out`` = 1.5 V; crossing runs of ``gain`` and ``stability`` at ff, 1.62 V, 85 C, where ``stability`` also holds the loop gain to 86 dB
   * - L3
     - ``done`` on the edge where cal falls hands the ADC an ``out`` that is still slewing 0.5 V with a 17 us time constant.
     - serious
     - ``done`` rises one clock cycle (7 time constants) after cal falls. Bit 7 is decided in the first cycle after the release, because its trial code is set all through reset, so the worst calibration time is 18 cycles, 2.25 ms, from the first edge of ``clk``.
     - ``top`` reads ``out`` at the rising edge of ``done`` with +25 mV applied
   * - L4
     - With ``en`` tied high through the supply ramp the logic powers up in an unknown state.
     - serious
     - ``bias_ref`` gives ``ready``, and the logic is reset asynchronously while ``en`` or ``ready`` is low, with a synchronised release.
     - ``startup`` (ramp with ``en`` high, reset state checked with the clock held low), and ``logic_reset`` (Icarus, ``en`` low or ``ready`` low, clock running or held)
   * - L5
     - A smooth model comparator hands the logic a level between the rails, which reads as X.
     - minor
     - The model's comparator regenerates to a rail within 1 us while ``latch_clk`` is high.
     - ``logic_bench``: ``benches/search.py`` reads the logic's outputs as ngspice's event nodes and fails a case on any x (a model whose ``cmp`` sat at half the supply failed 15 of 16 cases)
   * - B1
     - Gain error summed to 1.16 % with the older fixed-width resistor model.
     - rejected
     - The simulated model has a body law of 2.06 %·um and no voltage coefficient. The voltage coefficient is carried as its own 0.1 % line, for a total of 0.71 %.
     - ``gain_mismatch``
   * - B2
     - CMRR of 65 dB at 3 sigma of arm mismatch.
     - rejected
     - On the simulated model the 3 sigma arm mismatch is 0.50 %, which is 72.5 dB.
     - ``cmrr_mismatch``
   * - B3
     - The resistor area and the current drawn from ``vref`` were stated wrongly.
     - minor
     - The allocation keeps the ladder and gain network under one 10,000 um² budget, and the ``vref`` current is 1.3 uA at mid-code and 3.5 uA at most.
     - ``ladder_dnl_mismatch``; the allocation report of sigma(INL) and sigma(DNL)
   * - B4
     - The first bench plan took 34 minutes of CI on 8 cores.
     - serious
     - DC benches were first held to 10 s a run, which the slow_cold searches of ``gain`` and ``cmrr`` missed under load (12.4 s and 14.4 s in the CI run of commit d136ec7). That line was replaced by G2: the whole ``.ci/run`` within 30 minutes on 8 cores, and every bench bounded by counts of points, steps and samples.
     - the CI log; the README's table of bench times per corner, as information
   * - B5
     - The supply budget left out the ``vref`` current.
     - minor
     - The supply row counts ``vdd`` alone, and the ``vref`` current is reported beside it.
     - ``top`` (``idd_ua``), ``ladder`` (``iref_ua``)
   * - S1
     - The ladder switches run from ``vref`` and the regular PMOS threshold exceeds 0.9 V at slow_cold.
     - serious
     - The ladder switches are lvt devices with equal NMOS and PMOS on-resistance.
     - ``ladder`` at slow_cold; crossing runs of ``ladder`` at sf and fs, 1.62 V, -40 C and 85 C
   * - R1
     - With ``en`` tied high and a 10 ms ramp at slow_cold, ``ready`` rises near 1.05 V while the OTA needs 1.29 V, so the first bits are decided on a starved OTA and a code near full scale is kept.
     - serious
     - ``ready`` also waits for a supply detector whose trip lies between the OTA's lowest working supply and 1.62 V at every corner.
     - ``offset_slow_ramp``, a row of the project's own configuration: the ``ramp`` bench ramps ``vdd`` from 0 to 1.62 V in 10 ms at slow_cold with ``en`` tied high, then checks the offset after ``done``; ``startup`` prints the trip supply
   * - R2
     - The gain, CMRR and ladder rows call for the extracted resistor network, but the benches run on schematics, where 600 ohm of routing in one arm would go unseen (65.6 dB).
     - serious
     - The benches instantiate ``gain_network`` and ``ladder_array`` as cells, and both cells are now drawn, so every bench that uses them simulates their extracted netlists.
     - ``gain``, ``gain_mismatch``, ``cmrr``, ``cmrr_mismatch``, ``ladder_dnl``, ``ladder_dnl_mismatch`` on the extracted core
   * - W1
     - In ``top`` the search kept code 128 at tt with ``out`` 0.66 mV below ``vref`` and rejected code 127 at fast_hot with ``out`` 0.89 mV above it, as if the latch's trip point moved between corners, and the residual reached 170 uV at fast_hot.
     - serious
     - The ``latch`` bench puts the trip point at +0.03 mV at all three corners at reltol 1e-4 and 1e-5. The movement came from ngspice's default reltol of 1e-3 on a latch that resolves over about 150 ns, so ``top`` and ``ramp`` now run at reltol 1e-4. The residual is not centred on the trip point, because a static ladder offset acts in both modes alike and centring needs a ninth ladder section switched by ``cal`` (three units, one switch, 0.75 uA more from ``vref``), which is not built.
     - ``latch_offset``, ``latch_offset_mismatch`` (rows of the project's own), ``offset_calibrated``; crossing runs of ``latch``
   * - W2
     - ``make`` runs ``scripts/allocate.py``, which imports numpy, and only ``.ci/run`` installed it, so the README's first command failed on a fresh machine.
     - minor
     - ``make setup`` installs ``requirements.txt``. The README's main-job command and ``.ci/run`` both call it.
     - ``.ci/run`` in a fresh clone with an empty HOME
   * - W3
     - The current drawn from ``vref`` was in no results table.
     - minor
     - The ``ladder`` bench's ``iref_ua`` (mid-code) and ``iref_max_ua`` are stretch rows printed beside the supply row, which counts ``vdd`` alone.
     - ``vref_current``, ``vref_current_max`` in the README's table
   * - P1
     - Six devices of ``ladder_array`` are a single tile and only one tile can sit at the centre, and on an even grid a device of an odd number of tiles cannot be centred.
     - serious
     - Both cells use odd grids with a ring of dummies. A device of an odd number of tiles takes a zero-sum triple in rows r, -r and 0, and the rest in point-symmetric pairs. Single tiles are placed by impact, ``series4`` at the centre, within a stated bound of 240 um.
     - ``layout/core.tcl`` prints every centroid and exits non-zero on a broken bound; ``tests/test_layout.py`` recomputes the centroids from a flat extraction
   * - P2
     - One straight track per channel leaves units of a centred device open, since such a device spans rows that are not adjacent.
     - serious
     - Each net has a metal3 spine and a metal2 track in every channel where it has terminals. The arms of ``gain_network`` mirror about a centre column of dummies.
     - LVS in ``signoff/gain_network.toml`` and ``signoff/ladder_array.toml``; the ``undersized_via`` fault, caught by LVS
   * - P3
     - A model that counts the trim from code 0 ends a sample with -2 mV of raw offset at code 0.
     - serious
     - The model counts the trim from code 128.
     - the cases ``minus_2mv`` (code 112, latch trip -0.2 mV) and ``minus_2mv_latch_above`` (code 111, trip +0.2 mV) of ``logic_bench``
   * - P4
     - The model's mismatch samples run at tt only, while fast_hot has the worst nominal residual.
     - serious
     - A row of the project's own holds the model's offset over 30 samples at slow_cold and fast_hot.
     - ``offset_calibrated_model_corners``: 185.14 uV at most over the 30 samples at slow_cold and fast_hot, against 148.23 uV at most over the 30 at tt (CI run of commit d136ec7)
   * - P5
     - A model gain copied from the closed-loop gain bench would agree with the transistors whatever the model did.
     - minor
     - The model's gain comes from the network's ratio and the OTA's loop gain, each from its own block bench.
     - ``model_agreement``: 0.0484 % at most over the three corners (CI run of commit d136ec7); the ``switch_length`` fault, a length slip in S_N that the network's ratio does not see, read 1.03 % at tt in a ``signoff sim`` run of a patched copy of commit 2b94833 and is caught by the faults check of every CI run. Since the input switches are drawn, the slip is in S_N's layout as in its schematic, so LVS still matches and the benches simulate it, and it read 0.83 % to 1.17 % over the three corners in the faults check of the CI run of commit af41394
   * - P6
     - Extraction is capacitance only, so track resistance in the gain network is in no simulation.
     - minor
     - A 0.1 % line in the gain budget. ``layout/core.tcl`` prints each net's track resistance and fails above 100 ohm an arm or 10 ohm between the arms.
     - the script's print: 48.78 ohm and 48.60 ohm for the two arms (``make layout``)
   * - P7
     - The flow signs off a netlist with tree and hold buffers that ``top`` never simulates.
     - minor
     - The reset test also runs on the flow's final netlist, and conb_1 keeps a free site on either side at every legalisation.
     - ``logic_reset`` (RTL, synthesised and final netlists), ``flow_routed`` (Magic DRC of the final GDS)
   * - P8
     - Once the core is drawn the noise bench runs on its extracted cells, while the row asks for the schematic.
     - minor
     - Extraction adds only capacitance. The README's table names the netlists that each row's bench used.
     - the "From" column of the README's table
   * - G1
     - The shipped ``ladder_array.gds`` carried 2,595 um² of the res_high_po implant over 12,990 um² of high-resistance poly, and Magic extracted 182 fragments from it instead of 91 units, while sign-off passed on a GDS that it wrote from the ``.mag``.
     - serious
     - Each drawn cell is written by a Magic session of its own (``layout/CELL.tcl``), and every ``layout`` key names the GDS under ``build/layout``, which is the file that a user takes.
     - DRC and LVS of each configuration of kind analog on that GDS; ``ladder_array.gds`` now carries 32,481 um² of implant
   * - G2
     - A row held benches to seconds, which move by half with the load on the shared cores.
     - minor
     - The row is gone. The whole ``.ci/run`` must finish within 30 minutes on 8 cores, and each bench is bounded by counts of points, steps and samples.
     - the CI log; the README's bench times, as information
   * - G3
     - The second DC state of ``bias_ref`` was checked by hand on the first operating point of each deck only.
     - minor
     - Each operating-point deck ends with a 1 ms transient from zero and prints the distance of its first operating point's ``vbn`` from it. The check found one sample at slow_cold in the second state, where every stepping method had failed and ngspice's transient fallback of 10 us had ended before ``bias_ref`` started, so the decks now set that fallback to 1 ms.
     - ``dc_state_offset``, ``dc_state_gain``, ``dc_state_cmrr``, ``dc_state_transfer``, ``dc_state_stability``, ``dc_state_noise``, ``dc_state_bandwidth`` at every corner, the first three over 30 samples at tt, and ``dc_state_offset_corners`` over 30 samples at slow_cold and fast_hot, each at most 100 uV (rows of the project's own)
   * - G4
     - The top dummy row of both arrays abutted the last active row, while the bottom one sat a channel away.
     - minor
     - The top dummy row keeps the gap of the bottom one's channel, and the guard rings are joined across it.
     - ``layout/core.tcl`` prints the gap at top and bottom (11.60 um in ``gain_network``, 30.00 um in ``ladder_array``)
   * - G5
     - With the code held after a search at 25 C the offset of 30 samples moves by up to 3.4 uV/K and reaches 343 uV at -40 C.
     - serious for the product
     - The ``drift`` bench prints the movement, and a rising edge of ``recal`` or the ``period`` counter starts a new search with the bias left on.
     - ``drift_cold``, ``drift_hot``, their mismatch rows and ``drift_rate_mismatch`` (stretch rows of the project's own), the recalibration rows of ``top`` and the logic cases ``recal_*``, ``period_*`` and ``drift_between``
   * - Q1
     - With ``en`` tied high through the supply ramp, a held recalibration request that powers up at 1 starts a second search.
     - serious
     - The recalibration state is reset while ``en`` or ``ready`` is low, and its synchroniser is preset.
     - the reset test's case with ``en`` high from the start and ``recal`` high before ``ready``, on the RTL, the synthesised and the routed netlist (one rise of ``done``, no unknown output), and its ``en`` and ``ready`` cases with ``recal`` and ``period`` unknown in reset; the logic case ``recal_en_tied``
   * - Q2
     - A line of one clock period for overload recovery fails at slow_cold.
     - serious
     - Two clock periods (250 us).
     - ``overload_recovery_top`` and ``overload_recovery_bottom`` at every corner (rows of the project's own)
   * - Q3
     - The trim pair (W = 0.75 um, L = 20 um) cannot be drawn as two parallel fingers under the kit's smallest width, and series halves drawn in the layout alone do not match the schematic.
     - serious
     - Each side of the trim pair is two series units of L = 10 um in the schematic, placed ABBA in the layout.
     - LVS of ``ota``; the trim range of ``offset`` (+16.88 mV and -16.53 mV at tt) and the bit weights of the ``model`` bench
   * - Q4
     - The recalibration figures of ``top`` pass with a restart that keeps the old code.
     - serious
     - ``top`` reads the code after the restart, the latch pulses of the second search and the shift of the final code.
     - ``recal_restart_code`` (128), ``recal_decisions`` (8), ``recal_code_shift``, ``recal_done_low`` and ``recal_error`` at every corner; the first search ends on code 128 at slow_cold, where only ``recal_decisions`` tells a restart that keeps its code from a real one
   * - Q5
     - A capacitance-only extraction cannot see the straps of the switches, where 0.66 um of li1 in one path adds 50 ohm.
     - minor
     - ``layout/input_switch.tcl`` prints each switch path's strap resistance and fails when S_P's and S_N's differ by more than 10 ohm, and ``layout/ladder_switch.tcl`` fails when a leg's strap exceeds 0.02 % of 2R (160 ohm).
     - the scripts' prints (``make layout``): S_P and S_N 5.13 ohm each, the worst leg 2.52 ohm
   * - C1
     - The return switches of the chopper mode pass 0.9 V on ``vref`` at slow_cold, where plain gates would add about 100 kohm to R2.
     - serious
     - lvt gates sized at 0.9 V, 1.62 V and -40 C, at most 1 kohm at ``vref`` and over the output swing.
     - not built yet
   * - C2
     - The OTA's systematic offset lies outside every switch, so chopping leaves it: ``ob`` sat at the NMOS second stage's Vgs and ``oa`` one PMOS Vsg under ``vdd``, and the OTA's fixture read +54, -50 and +112 uV of offset at tt, slow_cold and fast_hot.
     - serious
     - The second stage is 24 copies of the mirror's 6/4 top unit at its current per copy, with a sink of 18 ``vbn`` units, so ``ob`` sits at ``oa``'s level at balance. The mirror is a true cascode on its own bias ``vcp`` and the NMOS cascodes are 64/4 on fold nodes near 0.25 V, because the cascodes lie outside both choppers.
     - ``fixture_r``, ``fixture_r_temperature`` and ``fixture_r_mismatch`` of the OTA's own configuration (R at most 10 uV), which print V(oa) - V(ob) beside each offset
   * - C3
     - The 20 uV line of the chopped offset had no budget, and 50 ohm of each input-switch difference gives 21 uV alone.
     - serious
     - A budget line, the sum of the switch differences held to 20 ohm, and the capacitance of ``ch`` into ``nodep`` and ``noden`` within 1 fF of each other.
     - not built yet
   * - C4
     - The ripple line of 10 mV counted half an LSB of calibrated residual, while the offset budget gives 15.9 mV.
     - serious
     - 20 mV peak to peak at the calibration temperature, printed at -40 C and 85 C with the code held, and the chopped gain over ±30 mV.
     - not built yet
   * - C5
     - The chopped noise estimate must fold the flicker at the odd harmonics of 4 kHz, and the OTA's fixture with ``ch`` high and its feedback on the same input measures a loop with positive feedback.
     - minor
     - The estimate folds the spectrum with ``ch`` low and says that it is an estimate. The fixture returns its feedback to the other input while ``ch`` is high.
     - ``fixture_phase_margin`` with ``ch`` low and high, and the fixture's R rows; the noise estimate is not built yet
