Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and the fix that went in.

Ladder switch leakage from ``vref``
   The first ``ladder_switch`` ran both of its stages from ``vref``, so an off output PMOS sat at Vgs = 0. The lvt PMOS at L = 0.35 um leaks 1.9 nA/um at tt and 227 nA/um at fast_hot, and the ladder drew 1.42 uA from ``vref`` at mid-code at tt instead of 1.27 uA. Each bit now has a core inverter from ``vdd`` driving the ``vref`` inverter, which holds an off PMOS at Vgs = +0.9 V.

Allocation report of the ``vref`` current
   The first current estimate in ``scripts/allocate.py`` took 1 V and summed every leg, grounded ones too. It now takes 0.9 V and only the legs at ``vref``, and agrees with the ``ladder`` bench within 0.1 %.

OTA mirror ratios
   Bias mirrors built from a W = 1 um unit against W = 5 um and 25 um copies were off by up to 2.5 times, because of the narrow-width threshold shift. Every bias mirror now repeats one unit of the same W and L.

Model bins without a valid parameter set
   ``pfet_01v8`` at W = 4 um with L = 8 um stops BSIM's checks at 27 C (negative Vsat), and ``nfet_01v8`` and ``pfet_01v8`` at W = 0.42 um with L = 20 um stop them at ss and -40 C (negative Pclm). Those sizes are not used.

Input pair gm moving with common mode
   An lvt input pair with its well at ``vdd`` changed its gm through the slope factor, so the held trim changed by 0.94 % at tt and 1.2 % at slow_cold over 0 to 0.3 V of common mode. With the lvt well tied to the source the pair had only 30 mV of Vsd at fast_hot. The pair is now a regular ``pfet_01v8`` with its well tied to its source, and the held trim moves 0.08 %.

Loop gain at fast_hot, 1.62 V, ``out`` = 1.5 V
   The first stage with an L = 1 um pair gave 82 dB there. The pair is now L = 3 um, the cascodes L = 2 um, and the second stage uses a PMOS unit in deep weak inversion, which gives about 100 dB.

Start-up leg left on
   A start-up leg whose pull-up was gated by the inverted enable drew 626 nA and kept injecting into ``vbp``, which lifted the reference current to 173 nA. The pull-up is now released by ``ready``.

``ready`` high with the core at zero current
   A floating detector node released the start-up leg before the reference had started, and it never started. A leakage keeper was not enough, because junction coupling during a ramp outweighs picoampere leakage. ``ready`` now needs two current detectors of opposite sense, each preset to the failing state while ``en`` is low.

Ringing in start-up runs
   An apparent 10 us oscillation in the supply current was trapezoidal ringing in ngspice. The start-up benches of the blocks were run with Gear integration.

Search index wrap in the logic
   A 3-bit compare ``index == i + 1`` wrapped at i = 7, so the last decision set ``trim[7]`` again. The compare is now done on integers.

Kit flip-flops flipped by coarse time steps
   ngspice put the kit flip-flops into wrong states when one time step of 2 ns to 6 ns crossed a clock edge, and the search ended at code 201 or 136 instead of 165. Tolerance and integration settings alone did not cure it. The clock sources of the whole-circuit benches carry a breakpoint every 1 ns along each 10 ns edge. Before this, the ``top`` bench raised ``done`` after 1.26 ms with the wrong code.

Metastable latches at a fixed supply
   With ``vdd`` present from time zero, the operating point left the logic and the latch at mid-level and the ``startup`` bench read 33 uA before ``en`` rose. The whole-circuit benches now ramp the supply from zero.

StrongARM offset from its output latch
   The SR latch driven straight from the StrongARM outputs loaded them unequally while it held a state, which gave -2.5 mV of systematic offset. Both outputs are now buffered by inverters.

StrongARM kickback
   The first StrongARM reached 5.6 mV of offset over 30 samples and over 9.9 mV without mismatch at fast_hot. The input pair drew charge from ``inp``, which holds it on 20 pF, while ``vref`` recovers through 100 ohm. Each input now goes through its own 300 kohm resistor into its own 0.8 pF MIM capacitor, so the kick lands on equal capacitances. With 30 kohm the kick still leaked out unequally before the decision. The worst offset is now 1.19 mV over 30 samples.

Slow search benches at slow_cold
   ``gain`` and ``cmrr`` at slow_cold took 11.0 s and 10.8 s with eight runs sharing the cores, over the 10 s line for a DC bench. Every operating point of the closed-loop amplifier needs gmin stepping there. The search now sums the code from the kept bits instead of running a ninth operating point, and each bench sweeps all its common modes and levels in one nested sweep, so that only its first point starts cold. Alone the ``gain`` deck went from 7.2 s to 6.1 s at slow_cold, but under the load of a whole run the two benches still took 12.2 s and 11.2 s, so the line stood in ``signoff/pending``. That line was later dropped, because a time moves by half with the load on the shared cores, and benches are now held to counts. A first try wrote each level of the nested sweep from sliced vectors, and ngspice's ``wrdata`` then wrote unset memory after the slice's end; the whole nested sweep now goes into one file, which ``measure.cmrr`` splits where the common mode starts again.

Centroids of odd devices across unequal channels
   The first placement in ``layout/core.tcl`` gave each device with an odd number of tiles a zero-sum triple of sites anywhere near the centre, such as rows 1, 1 and -2. The channels between tile rows are sized by the nets that they carry, so the rows are not evenly spaced, and a triple that sums to zero in grid steps missed in microns: ``divtop`` was off by 0.686 um and ``series6`` by -0.533 um. A triple now takes rows r, -r and 0, and the channel below row y is as wide as the one below row 1 - y, which keeps the rows symmetric about the centre whatever the channel widths.

Ladder units left open on ``vss``
   The first drawn ``ladder_array`` failed LVS with 21 devices against 19 and five unmatched nets. The tracks skipped ``vss``, so the ends of ``load``, ``termination`` and ``divbottom`` that go to ``vss`` had no connection. Each such end now goes to its own tile's guard ring on li, as the dummies' ends do.

StrongARM decisions moved by the integration error
   In ``top`` the search kept code 128 at tt with ``out`` 0.66 mV below ``vref`` and rejected code 127 at fast_hot with ``out`` 0.89 mV above it, as if the latch's trip point moved by more than 1.5 mV between corners. The ``latch`` bench finds no such offset: its trip point is +0.03 mV at tt, slow_cold and fast_hot (commit 5519233, reltol 1e-4), and the same at reltol 1e-5. The same deck without its ``.options`` line, at ngspice's default reltol of 1e-3, reports +2.16 mV at tt, +0.09 mV at slow_cold and -2.97 mV at fast_hot. A slow ramp of the latch alone in 0.24 mV steps at the default tolerance decided against its input anywhere from -1.88 mV to +1.88 mV at fast_hot, and at reltol 1e-4 the same ramp in 0.06 mV steps is monotonic at every corner. Kickback through the input filters is not the cause either, because the trip point stays within 0.035 mV of zero at tt and fast_hot when the source resistance of ``inp`` in the bench is 100 ohm or 100 kohm instead of 10 kohm.

   The decisions move with the integration error because the latch resolves slowly. At the clock edge the gate charge of the 0.5/20 tail lifts the tail node above the input gates, the pair's channel charge then drives ``xa`` and ``xb`` 0.5 V above ``vdd`` into the junctions of the precharge devices, and ``outa`` and ``outb`` fall together to about 1 V with a few millivolts between them before they part, about 150 ns after the edge. A copy of ``top`` with reltol 1e-4 ends at code 127 at tt (104.2 uV after calibration) and fast_hot (44.3 uV), and at code 128 at slow_cold (53.9 uV), each time with the residual between 0 and 1 LSB above the trip point, as the search intends. The ``latch``, ``top`` and ``ramp`` benches now run at reltol 1e-4, which doubles the time of ``top`` to about 110 s a corner. The residual of ``offset_calibrated`` then reads 104.2 uV at tt instead of 33.2 uV, because the earlier figure came from a wrong last decision that happened to help.

   A 1/0.15 tail decides within 6 ns and trips within 0.25 mV of zero at every corner at either tolerance. In ``top`` at the default tolerance, however, it let the logic's ``phase`` flip-flop change state on a falling clock edge at fast_hot, and the search ended at code 63. At reltol 1e-4 it gives the same codes and residuals as the 0.5/20 tail. The 0.5/20 tail stays, because its offset over mismatch is characterised and the short tail's is not.

Supply current ringing in the start-up bench
   In the crossing runs of commit 2b89297 the ``startup`` bench gave no figure at ff, 1.98 V and -40 C. After the ``en`` edge of case a, the supply current alternated between 1.65 uA and 6.83 uA from one time point to the next about its settled 4.24 uA, so it never entered its 10 % band and the measure of the start found nothing. This was trapezoidal ringing in ngspice and not the circuit, because with Gear integration the same deck settles smoothly to 4.24 uA and starts in 14.4 us. The bench now uses Gear integration (commit ca513c6). The ringing had also delayed the last entry into the band at the sign-off corners, where ``start_us`` went from 26.1, 24.6 and 18.9 us to 16.3, 19.3 and 13.9 us at tt, slow_cold and fast_hot in ``signoff sim`` runs of the decks of the two commits. The case is kept as the row ``bias_start_fast_cold`` of ``signoff/crossings.toml``.

False ``ready`` in a supply ramp
   In the crossing runs of commit 13ad749 at sf, 1.62 V and -40 C the ``startup`` bench found the logic out of its reset state at the end of the supply ramp with ``en`` tied high (``start_us`` = 10000, the bench's mark for a lost reset). ``bias_ref`` alone on the same ramp showed the cause at every corner, the three sign-off corners included. When the start-up kick pulled ``vbp`` to ground, the gate-drain capacitance of MC1 pulled the detector node ``c`` below ground for under 1 us, while the same kick drove the second detector ``a`` high and the supply detector, with no reference current yet, still read a good supply. ``ready`` rose to between 0.68 V and 1.13 V for that time, at 1.05 V of supply at tt and 1.16 V at sf_cold, and a runt pulse reached the asynchronous reset of the logic's synchroniser. The NOR of the flags now drives a filter. Its node ``r`` starts at zero on a 0.5 pF MIM capacitor and is charged by one ``vbn`` unit mirrored up, so ``ready`` rises only after the flags have held for about 4 us with the reference carrying current, and falls at once with them. A keeper holds ``r`` and turns the charging branch off once ``ready`` is high, so the supply current is unchanged. A first filter that discharged its node from the supply read as ready while that node was still charging at power-up, and gave a 6 us false ``ready`` at 0.93 V of supply at sf_cold. The ``startup`` bench now prints ``ready_rises``, the count of rising edges of ``ready`` past half the supply once the supply exceeds 1 V in the ramp (below that the cells do not work yet at the cold corners), and ``signoff/crossings.toml`` holds it to one at fast_cold and sf_cold. With the netlist of the old ``bias_ref`` the bench counts two rises at tt and at sf_cold, where the reset is lost again, and with the filter it counts one at every corner and crossing (commit 2e47f73).

``licon.8a`` in the routed logic
   Magic's DRC of the first ``6_final.gds`` of ``sar_logic`` found six ``licon.8a`` errors, two in each of the three ``clkdlybuf4s15_1`` input buffers. The flow had streamed its platform's own copy of the cell layouts, in which ``clkdlybuf4s15_1`` and ``clkdlybuf4s18_1`` carry the error; the kit's library under ``PDK_ROOT`` does not. ``flow/config.mk`` now streams the kit's GDS, and the final layout has no DRC error.

DC points that never converge directly
   In the runs that ``signoff`` makes, every operating point of the amplifier and every point of its DC sweeps falls back to dynamic gmin stepping, so a sweep point costs about as much as a fresh operating point (about 0.2 s at tt). A transfer bench in 1 mV steps took 36 s at tt. The OTA alone as a follower does the same, while single devices and ``bias_ref`` converge directly. The same deck run without the HSPICE compatibility mode of the ``.spiceinit`` that ``signoff`` writes needed gmin stepping at 3 of 11 points and gave ``out`` within 3 uV. The cause is not found. The ``transfer`` bench skips the direct Newton attempts that fail anyway (``noopiter``, ``itl2=10``), which gave the same gain error at tt, and takes 5 mV steps. The ``gain`` and ``cmrr`` benches do the same, with the same figures at every corner in the CI run of commit d136ec7. Fewer gmin steps (``gminsteps=3``) are not safe: on the slow_cold ``gain`` deck of that run the search ended at code 119 with a gain of 19.70.

Clock read as two rising edges by the logic in Icarus
   In the first run of the model with the logic through ``d_cosim``, ``done`` rose at 1.81 ms instead of 2.31 ms. The clock entered the logic through an ``adc_bridge`` with an unknown band between 30 % and 70 % of the supply, so each 10 ns edge went from 0 to x and then to 1, and Verilog takes both as rising edges. The bench's own edges (``clk``, ``en``, ``ready``) are now read at half the supply, and only ``cmp`` keeps the unknown band, so that a latch left between the rails still reaches the logic as x.

Power-up state of the model's output latch
   The model's SR output latch has two stable states and, at a constant supply, the operating point left it at the unstable middle, which put ``cmp`` at half the supply. ``analysis("static")`` in OpenVAF did not select a branch for ngspice's operating point before a transient, so it could not preset the latch. The latch is now pulled low while the supply is under 0.5 V, and the model's benches ramp the supply from zero as ``top`` does.

Second DC state of ``bias_ref``
   In the first model bench the trim weights of slow_cold sample 4 came out as 1.18 mV for bit 0 and 0.60 mV for bit 2, and the model's residual read 389.7 uV. Of the nine operating points, some settled ``bias_ref`` with ``vbn`` at 614.6 mV and others at 625.0 mV, with 10 % more current and ``ready`` 3 mV above the supply. Source stepping finds the second state every time and gmin stepping finds either. A transient started from that state returns to the first within 1 ms, and a transient from zero reaches the first, so the second is an artefact of the operating point and not a state that the circuit holds. The model bench now takes the raw offset, the bit weights, the settling and the transistor gain from transients from zero with the code stepped by a source, and no longer from operating points. A DC sweep of the code kept neither state, because its continuation failed at most codes and fell back to stepping. The other benches of the amplifier (``offset``, ``gain``, ``cmrr``, ``transfer``, ``stability``, ``noise``, ``bandwidth``) still take operating points. Each of them now ends with a transient from zero and prints ``dc_state_uv``, the distance of its first operating point's ``vbn`` from the end of that transient, which the ``dc_state`` rows hold to 100 uV, a hundredth of the distance to the second state. A first version ran the transient for 300 us and read 28 uV at slow_cold, because ``vbn`` was still settling, and 0.015 uV after 1 ms, so the transient runs 1 ms. The later operating points of each deck's trim search start from the first one and are not compared. The check then found sample 7 of the ``offset`` bench at slow_cold 14.3 mV away: every stepping method had failed, and ngspice's last resort, a transient of 10 us from zero, had ended before ``bias_ref`` started. That sample read a raw offset of -1,001 uV and a trim range of 14.5 mV instead of +279 uV and 18.3 mV. The decks now set that fallback to 1 ms (``optran``), and the same samples read 1.3 uV at most. The ``offset`` bench's samples at slow_cold and fast_hot are now checked too.

Two runs of one sample that did not repeat
   In the CI run of commit 2487370 the ``model`` bench stopped at fast_hot sample 26, because the mid-code output of its second amplifier run differed from the first by 52 uV (2.49 uV input-referred, against the bench's 0.5 uV bound for the same sample). Both runs were rerun by hand from that run's decks. At the default reltol of 1e-3 the settled output wandered by up to 50 uV from one time step to the next in both, and their time steps had parted before 50 us. With ``.options reltol=1e-4`` in both decks the two runs gave 0.8990180 V to seven digits and held it from 200 us to 300 us, and the trim deck took 6.9 s instead of 2.7 s. The bound was kept, and both decks now run at reltol 1e-4.

Implant lost from the shipped ``ladder_array.gds``
   Read with KLayout, the GDS of ``ladder_array`` carried 2,595 um² of the res_high_po implant (86/20) over 12,990 um² of high-resistance poly, so most of its units would be built as plain poly, and Magic extracted 182 fragments from it instead of 91 units. Its ``.mag`` was whole, and sign-off passed because the ``layout`` keys named the ``.mag``, from which ``signoff`` writes a GDS of its own. Both arrays were written in one Magic session, and the second cell's GDS lost the implant. Each cell is now written by a Magic session of its own (``layout/CELL.tcl``), and every ``layout`` key names the GDS under ``build/layout``, so sign-off judges the file that a user takes. The same GDS now carries 32,481 um² of implant.

Noise of the NMOS sinks
   The ``noise`` bench's parts at 1 kHz showed that the flicker noise of the OTA's NMOS sinks (8.5/8) gave 418 of the 443 nV/rtHz at tt, and the input pair only 91. The sinks are now 17/16, each side two 8.5/16 units, so their current ratio to the ``vbn`` unit is unchanged, and the row reads 305 nV/rtHz at tt on the extracted OTA.

Miller capacitor over the generator's size
   Cc was one 38 um by 38 um MIM in the schematic, over the 30 um that the kit's Magic generator draws, which it clamps without an error, so the drawn OTA would have had 62 % of its compensation. Cc is now two 27 um units in parallel in the schematic and the layout.

OTA's MIM units left apart
   The first drawn OTA failed LVS because the strap between the two MIM bottom plates was placed from the cell's bounding box instead of the plate's metal3 edge. The strap now starts on the plate.

Split mirror halves in ``bias_ref``
   The PMOS mirror of ``bias_ref`` was first drawn with MP1A and MP2A (8/4) and MP1B and MP2B (32/1) split into half-width units placed ABBA. The narrow-width threshold shift of the half units cut the reference current by 4 % (0.282 uA against 0.293 uA at tt). The mirror now keeps whole units, crossed over two rows at the same two centres, and the current matches the schematic's (0.29327 uA against 0.29321 uA).

Folded resistor length in extraction
   The kit's snake resistor extracts at lengths that do not follow its fold length: folds of 19.5 um extracted as 378.31 um against the 390 um of ``bias_ref``'s R1, and 20.085 um gave 401.76 um. Folds of 19.58 um extract as 389.91 um (-0.02 %), and the script uses them.

Rails across the ladder switches
   The first drawn ``ladder_switch`` shorted its ports to the substrate, because each output NMOS overlapped the well and ring of the PMOS above it, and its next version shorted ``vref`` to the legs and ``vdd`` to the drive nodes, because the rails were centred on the ring metal and crossed the stripe ends. Devices are now placed from the generated cells' ring heights with 1.5 um gaps, and the rails grow outward from the devices.

Gate load of ``bias_ref``'s own bench
   The first start-up bench of ``bias_ref`` alone loaded ``vbp`` with four 8/4 and two 32/1 PMOS gates and ``vbn`` with two 8.5/8 NMOS gates, while the OTA hangs 38 units of 8/4 (tails, cascode bias and the 30 units of its output source) and seven of 32/1 on ``vbp`` and, after its resize, four 8.5/16 sinks on ``vbn``. The bench read 12.05 us of start at slow_cold. With the OTA's full gate load it reads 24.5 us there, close to the 22.6 us of the whole circuit's ``startup`` bench.

CI time after the recalibration logic
   The recalibration synchroniser, the held request and the 16-bit period counter took the synthesised logic from 58 to 140 kit cells, 749 to 1,732 transistors. Every bench that simulates the logic slowed by two to three times, because each time point evaluates every device and ngspice's subcircuit expansion grows with the square of the number of kit transistors (19 s for 40 flip-flops with inverters, 92 s for 80 and 362 s for 160 in a plain deck). In the CI run of commit 5abb782 ``top`` took 842 s to 895 s against 238 s to 261 s before, ``startup`` 176 s to 343 s, and ``ramp`` 1,119 s. In that run ``signoff`` started the benches in the order of the rows that name them, locked rows first, so ``ramp`` started 16 minutes in, behind the samples, and CI took 38 min 4 s against its 30. The counter cannot be smaller than 16 flip-flops, and the 10 ms ramp stays. The supply-ramp case now has a configuration of its own, ``signoff/supply_ramp.toml``, which ``make check`` starts at once on one core beside ``snapina`` on all but two. In the CI run of commit 00feeff ``ramp`` ran from the start and took 1,174 s, and CI took 27 min 44 s. The run of commit 36cdd53 took 29 min 38 s, so the margin to the 30 minutes is thin while the logic keeps its size.

Self-cascode mirror outside the mirror chopper
   The first OTA for chopping kept the self-cascode PMOS mirror (2/8 under 4/1, both gates on ``oa``) and crossed only the top units at ``ya`` and ``yb``. Its nominal R was 1 to 6 uV, but over 30 samples at tt R spread with a sigma of 71 uV and reached 195 uV (fixture on the schematic, ``signoff sim signoff/ota.toml fixture --samples 30 --schematic``), because in a self-cascode the lower device works in triode and the 4/1 devices outside the chopper set its current. The mirror is now a true cascode, with the cascodes' gates on ``vcp`` and the top units 0.3 V or more in saturation, and the second stage is copies of the top unit alone. R's sigma fell to 23 uV.

Fold nodes too low for the cascodes' mismatch
   A sweep of a 1 mV gate shift over every device of the OTA, on the schematic at tt, found that R moved 21.9 uV per mV of the NMOS cascodes MC1 and MC2 (16/2) and under 0.2 uV per mV of any other device outside the choppers. The cascodes lie outside the fold chopper, and a shift of their Vgs moves the fold node against the sinks, which at 0.16 V of Vds had 56 nS each against the pair's 4.3 uS. The cascode bias is now two ``vbp`` units into a 0.42/16 diode, which lifts the fold nodes to about 0.25 V (7.5 uV per mV), and the cascodes are 64/4 for a quarter of the mismatch. Over 30 samples at tt R now has a sigma of 3.2 uV and reaches 9.1 uV on the schematic.

Second stage out of saturation at the top of the swing
   The second stage first took copies of the mirror's 2/8 top unit. At 0.075 uA a copy that is moderate inversion, and at ``out`` = 1.5 V, 1.62 V and 85 C, where each copy has 120 mV of Vsd, a copy had 274 nS of output conductance against 1.18 uS of gm, and the fixture's loop gain fell to 70.6 dB (on the extraction, ``signoff sim signoff/ota.toml fixture --corner fast_hot --at vdd=1.62``), under the 86 dB of the earlier OTA there. The mirror's top units and the 24 copies are now 6/4, deeper in weak inversion, with 65 nS a copy at that point, and the loop gain there reads 90.5 dB.

Supply ripple through a Miller capacitor on the PMOS second stage
   With the PMOS second stage, Cc and Rz still returned to ``ob``. Above the dominant pole the capacitor pins the second stage's gates to ``out`` while their sources move with ``vdd``, so ``out`` followed the supply and only the OTA's own gain at 1 kHz held it back. In the CI run of commit 7e9b6e2 the ``psrr`` bench read 44.6 to 48.9 dB at 1 kHz against 72.3 dB with the NMOS second stage, and a return into the PMOS cascode's source ``yb`` changed nothing (47.0 dB at tt on the schematic), because ``yb`` moves with ``vdd`` too. Cc and Rz now return into the NMOS cascode's source ``sb``, so the compensation current reaches ``ob`` through MC2 and ``ob`` is free to follow ``vdd`` through the second stage's gate capacitance. The bench reads 84.7 dB at 1 kHz at tt on the schematic, and the fixture's phase margin 92.5 degrees. ``sb`` is the cascode source of ``ob`` in both phases of the fold chopper.

CI time after the OTA for chopping
   The CI run of commit 27f74ed took 35 min 58 s against 28 min 55 s for commit 9486feb, over the 30 minutes aimed at. Its ``top`` runs took 1,140 s to 1,192 s against 842 s to 895 s, and they set the length of the run. The extracted OTA grew from 100 to 148 devices (separate tail, second-stage and sink copies, both switch sets and their logic), 2 % of the kit transistors of ``top``, which accounts for only a few percent under the square law of the subcircuit expansion. Where the rest of the time goes in ``top`` has not been analysed yet. The CI run of commit f0a8b63, with the same circuit, took 31 min 33 s, so the run's length also varies by a few minutes from one run to the next, and it stays within the 120-minute limit of CI.
