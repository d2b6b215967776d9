Design review
=============

A first review of the plan came before any drawing, and a second review of the plan and the specification followed. Each finding below gives the case that fails, how serious it is, what we changed or why we changed nothing, and what now covers it. A finding whose part is not built yet names its row in ``signoff/pending``, which stays until that part exists and the covering test or run passes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A cross-coupled pair with one source port ties P to Q in the NMOS latch, so no input difference reaches the latch and LVS merges the two nets.
     - high
     - The pair gets separate sources, ports ``d1 d2 s1 s2 b``. The PMOS latch ties both sources to vdd at block level.
     - ``tests/test_extracted.py::test_cross_sources_stay_apart`` on the SPICE view and Magic's extraction of cross_n and cross_p, the own check's rule cross.sources, and LVS of both samples in ``signoff run signoff/library.toml``.
   * - 2
     - The offset budget left out the kit's size factor on nfet_01v8 Vt mismatch. A 2 um by 0.55 um device as two 1 um fingers has F = 1.48 and a pair sigma of 6.7 mV, past the 6 mV row.
     - high
     - Budgets use the kit's expression at each instance's own w and l. Fingers are wide and few, and latch and switch devices get budget lines of their own.
     - ``doc/comparator_sizing.rst``: 400 samples of the chosen schematic with its row-end dummies give 4.12 mV at ss_hot, and its hand calculation 2 holds the input pair's Monte Carlo against the kit's expression. The library's stretch row pair_sigma runs ``benches/library/pair.sp`` on the extracted pair_n in ``signoff run signoff/library.toml``, 3.418 mV over 40 samples at tt.
   * - 3
     - Kickback was sized at the typical threshold with no tail term. At ss and 125 C a 2 um by 0.55 um device draws 4.6 fC, 0.91 mV on 5 pF.
     - high
     - The kickback budget is set at ss and 125 C, counts channel, both overlaps and the tail, and keeps 0.13 mV for extracted wiring.
     - The kickback/schematic item of ``signoff run signoff/comparator.toml``, 0.441 mV at ss_hot in clocked operation with the row-end dummies, and hand calculation 1 of ``doc/comparator_sizing.rst`` (11.47 fC, 2.30 mV, against 2.01 mV from the bench without compensation). After extraction the kickback row gives 0.504 / 0.528 / 0.502 mV at tt / ss_hot / ff_cold, each within 0.13 mV of the schematic, once the drive channel moved and the compensation was re-tuned on the drawn block (``doc/comparator_sizing_history.rst``, Kickback after extraction). ``doc/kickback_study.rst`` holds the extracted table.
   * - 4
     - Clock-driven compensation halves the evaluate peak but the node still dips by the whole input charge at the falling clock edge.
     - high
     - Kickback is the evaluate-phase peak and the residual before the next rising edge. The reset-phase dip is printed as ``kick_reset_mv`` for the datasheet. The compensation is driven by the clock through two inverters, so that its charge arrives with the input pair's draw (row Z1).
     - ``benches/comparator/kickback.sp`` at every corner, and ``doc/comparator_sizing_history.rst``, where the clock-driven drive gives 1.06 to 1.42 mV on the chosen pair against 0.432 mV with the two-inverter drive (before the row-end dummies, 0.441 mV with them). On the extracted block the reset excursion is 0.354 / 0.489 / 0.296 mV, under the evaluate's kick at every corner (``doc/kickback_study.rst``, On the extracted block).
   * - 5
     - Single-finger units in one ABBA row give device A both end strips and both dummies, about 1 fF more on P than on Q and an extracted offset of 7 to 25 mV.
     - high
     - Fixed. A one-row pair description with an odd finger count per unit is refused, so every drain is inner and the row ends sit on the shared source. The own check compares drain area, perimeter, gate-edge count and dummy adjacency, and the SPICE view carries AD, AS, PD and PS.
     - ``tests/test_describe.py::test_odd_fingers_in_one_row``. ``tests/test_check.py::test_single_finger_row_is_unbalanced`` with A and B in both orders, and ``test_balanced_two_finger_row_passes``. The extracted offset with mismatch off stays under ``comparator:spec:offset_mean``.
   * - 6
     - An exact mirror check of a cross-coupled pair cannot pass, because the mirror image of the X route is the Y route on the same layer.
     - medium
     - The mirror check covers device layers only, and the two cross routes must have equal length and area on each layer, crossing the axis on different layers. d1 runs down on met1, crosses on met1 and turns to met2 past the axis; d2 does the same with the layers swapped, and the height of the crossing is set so that each route has one length on met1 and one on met2.
     - The own check's rules cross.mirror, cross.route and cross.axis, with ``tests/test_check.py`` cases 5 nm past each, and the fault lengthened_cross_route in ``signoff run signoff/library.toml``.
   * - 7
     - 18 and 20 search steps for 40 samples at three corners come to 4.6 to 6.7 hours of CI on two cores.
     - high
     - 13 steps over +-400 mV, input changes by ``alter``, one ngspice thread a run, and a CI budget written from the measured time of one extracted sample with the fault runs counted.
     - ``benches/comparator/offset.sp``. One extracted sample takes 1.4 to 2.1 s of wall time and 2.3 to 3.4 s of CPU time (``/usr/bin/time ngspice -b`` on the run deck of sample 1 at each corner, from ``signoff run signoff/comparator.toml`` on 25 December 2026), and the whole comparator sign-off on the extracted block is written in ``doc/comparator_sizing.rst``, Run time and the CI budget.
   * - 8
     - The sigma of 40 samples scatters by 11%, so a design with a true sigma of 5.7 mV fails the 6 mV row on about one extracted netlist in three.
     - high
     - Size for a true sigma of at most 4.9 mV and a systematic offset of at most 0.45 mV from 400 samples outside CI. CI keeps 40 fixed-seed samples.
     - ``doc/comparator_sizing_history.rst``: 4.12 mV from 400 samples of the schematic at the worst corner, and ten independent 40-sample seed sets on the extracted block, each within the mean and sigma rows at every corner (sigmas 3.36 to 5.23 mV, means -1.16 to +0.84 mV), 4.33 mV over their 400 samples at ss_hot.
   * - 9
     - An unmet stretch row on the pending list would block every release, and sign-off refuses a row under which nothing fails.
     - medium
     - Stretch rows are never listed. A release needs a list with no row but binding rows shown out of reach by analysis and three recorded attempts.
     - The Release section of the README. The library's stretch rows pair_sigma and mirror_sigma are not listed. Its binding row mirror_ratio is measured at every corner (worst -3.4e-11 % at ff_cold), and ``signoff run signoff/library.toml`` ends in SIGNOFF PASS with 8 checks passed.
   * - 10
     - With outp's inverter on P, LVS is clean, every search walks to -400 mV, sigma reads zero and delay 0.5 ns.
     - high
     - An evaluate counts only with exactly one output above 0.9 vdd and the other below 0.1 vdd. The delay bench requires outp to rise for +1 mV and outn for -1 mV. A search that ends within one step of its range prints no figure.
     - The three benches, with ``tests/test_benches.py`` on a behavioural stand-in, and the faults output_on_p_sigma and output_on_p_delay, which patch the drawn block and its schematic together and fail offset_sigma and delay on the extracted block in ``signoff run signoff/comparator.toml``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - A one-row ABBA pair needs at least four fingers per device. The case takes the kit's size factor F of the plan's mismatch budget, which is 1.61 for 0.69 um fingers at L = 0.67 um against 1.32 for 1.38 um fingers, and finds the pair sigma at 5.6 mV for four fingers and 4.6 mV for two, against the 4.9 mV target.
     - none
     - None needed. The case does not hold for the kit on this machine (see D2). A tt_mm run of 400 diode-connected pairs of each drawing at 20 uA gave a pair sigma of 4.11 mV for 4 x 0.69/0.67 um and 4.26 mV for 2 x 1.38/0.67 um, the same within the 3.5% scatter of 400 samples. The ABBA over BAAB pattern is still part of the plan.
     - The run ``python3 studies/pair_fingers/run.py``, seeds 1 to 20. That run read the wrong library (row Z2). Run again on the combined library that sign-off loads, it gives 6.07 mV for 4 x 0.69/0.67 um, 4.56 mV for 2 x 1.38/0.67 um and 3.12 mV for pair_n, so the case holds. The two-row pattern is drawn now (pair_n2, pair_p), so a pair can use wide single-finger units.
   * - S2
     - With a small input both outputs can rise through vdd/2 while the latch is still balanced. A delay bench that times only the winner's rise passes a comparator whose decision comes 4 ns later.
     - high
     - Every delay measurement also requires the losing output to stay below vdd/2 for the whole evaluate phase, or the delay row fails and the yield sample counts as 0.
     - ``benches/comparator/decision.sp`` and ``offset.sp``, and ``tests/test_benches.py::test_loser_above_half_the_supply_prints_no_figure``.
   * - S3
     - Clock current integrated between the clock's vdd/2 crossings returns on the falling edge most of the charge taken on the rising edge. A 46 fF clock load costs 0.15 pJ at 1.8 V that such a bench would not see.
     - high
     - The clock integral runs from the start of the rising ramp, with clk at 0 V, to just before the falling ramp starts, with clk still at vdd.
     - ``benches/comparator/decision.sp``, and ``tests/test_benches.py::test_energy_against_hand_calculation``, where 100 fF on the clock must add 0.324 pJ.

Found while drawing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The guard ring of pair_n had its corner contacts 0.06 um from the tap's end on both sides, against licon.7 (0.12 um in one direction) and li.5 in KLayout and Magic. The MOSFET samples passed only because their contacts happened to fall further in.
     - medium
     - The contacts of the horizontal ring sides keep 0.12 um from the ends, the larger of licon.7 and li.5.
     - The drc item of every sample in ``signoff run signoff/library.toml``.
   * - D2
     - The plan's mismatch budget and finding 2 multiply nfet_01v8 Vt mismatch by F = (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999). The nfet_01v8 model files of the sky130A kit installed here hold no such factor. Each instance draws vth0 with a sigma of 3.356 mV um / sqrt(l w mult) (7.356 mV um in four bins at L from 4 to 8 um), voff with 7 mV um / sqrt(l w mult) and a relative toxe term, so at equal area the finger count does not change the pair sigma. The same run gave 2.68 mV for four bare 1 um by 1 um fingers a device. Run again on the committed pair_n subcircuit (review case R7), it gives 2.735 mV over 400 pairs, against the limits file's hand estimate of 3.2 mV, which is the F-weighted figure. Without F the vth0 term alone gives 2.37 mV, and the voff and toxe terms make up the rest.
     - medium
     - The step 2 sizing uses the model as installed and measures sigma by Monte Carlo. The budget's factor stays in the plan as an upper bound, so no limit moves. This row read the wrong library, see Z2.
     - The run ``python3 studies/pair_fingers/run.py``, the sizing study ``doc/comparator_sizing.rst`` and the pair_sigma stretch row, ``benches/library/pair.sp`` in ``signoff run signoff/library.toml``.
   * - D3
     - The first pair_n passed DRC, LVS and the own check, but Magic's extraction gave da 1.20 fF of wiring and db 0.81 fF, leaving out their shared 0.35 fF. The da track ran the whole row to reach the outer A units while the db track spanned only the middle, and each A unit's gate pad sat under its drain while the B units shared one pad under a source. About 0.4 fF more on P than on Q is the offset of finding 5 again, which no drawn-diffusion check can see.
     - high
     - The drain tracks of A and B share one length and lie between two source tracks, every riser of a matched net reaches as far as its partner's, and every unit has its own poly bar and pad under its drain. pair_n now extracts to 1.571 fF on da and 1.581 fF on db.
     - ``make balance``, which extracts every pair sample through ``signoff extract`` and fails when one drain carries more than 2% more wiring than the other. ``tests/test_parasitics.py`` holds cases just past and just inside 2% in both orders.
   * - D4
     - After the D3 fix pair_n extracts to 2.05 fF of wiring on ga and 2.55 fF on gb, leaving out their shared 1.11 fF. The gb track lies next to the guard ring and the ga track next to the gate pads. A 0.8 um gap to the ring brought them to 2.00 and 2.08 fF at the cost of about 9 um2.
     - low
     - None. The gates of the comparator's input pair are driven through the 5 pF CDAC, where 0.5 fF is a part in 10,000, and the amplifier's input pair works at biopotential frequencies. The area goes to the comparator instead.
     - ``make balance`` prints only the drains. The gate figures come from ``signoff extract signoff/library.toml pair_n``.

Review of step 1
----------------

The library core was tried from a clean clone and probed with inputs outside ``tests/cases``. Each case below failed on the step 1 code and is now a test that passes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The SPICE view's PD and PS counted only a strip's ends, 0.29 um against Magic's 1.29 um on a shared strip of pair_n and 1.58 against 2.58 um at a row end. The kit's models set permod = 1, so every schematic simulation saw less junction capacitance than the layout has.
     - high
     - PD and PS run round the whole strip, gate edge included, split between the fingers that share it.
     - ``tests/test_extracted.py``, which holds every finger's W, L, AD, AS, PD and PS of all twelve samples against ``signoff extract`` within 1%.
   * - R2
     - ``make`` asked the venv for its site folder before the venv existed, wrote the path file to the file system root, and left no ``arcus-cells`` command.
     - medium
     - The site folder is asked for inside the recipe, and the entry point is written into the venv.
     - ``tests/test_install.py``, which imports the package and runs ``arcus-cells`` from a folder outside the tree.
   * - R3
     - The balance reader took a continued ``+ m=2`` capacitor as 1 fF, missed ``DA``, dropped the load behind a resistor on da, added capacitors from after ``.ends`` or another subcircuit, and raised a traceback on ``1..5e-15``.
     - high
     - Continuation lines are joined and names folded first. Only the cell's own subcircuit is read. An extra token, a resistor on a drain or its pieces, an element outside any subcircuit and a number that does not parse stop it with rule input.
     - ``tests/test_parasitics.py`` with the cases in ``tests/cases/extracted``.
   * - R4
     - The own check took the ``primitive`` field on trust, so a pair with B moved by 10 nm passed when its description said ``Pair`` or ``mosfet``.
     - high
     - The description is rebuilt through its dataclass and must equal what the dataclass writes, and the layout's met1 labels must be exactly the description's ports (rule pins).
     - ``tests/test_check.py::test_moved_pair_under_another_primitive_fails`` and the tests after it.
   * - R5
     - ``w = nan``, ``w = inf`` and ``mosfet = [1, 2]`` ended in tracebacks or an unreadable message.
     - low
     - Lengths must be finite numbers, and every entry must be a table.
     - ``tests/test_describe.py::test_bad_file``.
   * - R6
     - One cell name in two description files built without complaint, the second overwriting the first.
     - medium
     - A name may appear once in all the files of one build, and ``build.build`` refuses a repeated name too.
     - ``tests/test_describe.py::test_cell_in_two_files_refused`` in both file orders.
   * - R7
     - A non-ASCII cell name was written into every view. ``fingers = 100000`` built for 21 s in 846 MB. The finger study named bare devices pair_n. The balance rule divided by the larger drain while the README said more than 2% more than the other.
     - low
     - Names are ASCII identifiers. A row holds at most 64 gates, dummies included, and ``n_row64`` and ``pair_row64`` in ``designs/library/sizes.toml`` are drawn at that bound under sign-off. The study instantiates the committed pair_n subcircuit and names its bare drawings as such. The balance rule takes 2% of the lighter drain.
     - ``tests/test_describe.py``, ``tests/test_parasitics.py::test_two_percent_more_than_the_lighter_fails`` and ``test_just_under_two_percent_more_passes`` in both orders, and the run ``python3 studies/pair_fingers/run.py``.

Found while sizing
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Z1
     - Compensation on the clock only halves the kick. Its devices give back their channel charge while clk passes 0.4 V, about 50 ps before the tail has pulled the input pair's sources down, so the peak is the compensation step or the pair's remaining draw. At WL = 3 um2 the best size gave 1.04 mV at ss_hot against the 0.75 mV target.
     - high
     - The compensation is driven by clk through two inverters, and the tail is one 1 um finger, so that the pair draws its charge over the drive's edge. The chosen sizing gives 0.432 mV at ss_hot in clocked operation (row K1), 0.441 mV with the row-end dummies.
     - ``doc/comparator_sizing_history.rst`` and its candidate table. The extracted figure is ``comparator:spec:kickback``.
   * - Z2
     - Row D2 does not hold for the models that sign-off simulates. Sign-off loads ``libs.tech/combined``, whose nfet_01v8 draws vth0 mismatch alone, times the size factor F of finding 2 (1.348 for pair_n's 1 um fingers, 1.357 for the input pair's 1.5/0.5 fingers). D2 was read from ``libs.ref``, which ``libs.tech/ngspice`` loads, with vth0, voff and toxe terms and no F. The step 1 finger study ran on that library too, so its 2.68 to 2.74 mV for pair_n is not the figure sign-off sees. Run again on the combined library, ``python3 studies/pair_fingers/run.py`` gives 3.12 mV for pair_n over 400 pairs, and sign-off's pair bench 3.42 mV over 40 samples, against 3.20 mV from the expression. Row S1 holds after all.
     - high
     - ``studies/pair_fingers/run.py`` now loads the combined library, and ``studies/comparator_sizing/hand.py`` reads toxe, cgdo and cgso from its nfet_01v8 bins at the ss corner. ``arcus_cells.kit.vth0_sigma`` reads the slope and F from the combined library's files, and the hand figures of ``doc/comparator_sizing.rst`` and ``doc/library_benches.rst`` use it. The comparator was sized on sign-off's own benches, so its figures stand. The Mismatch budget in the plan's section Budgets is corrected and names the combined library (``libs.tech/combined``) that sign-off loads.
     - ``tests/test_kit.py``, ``tests/test_library_benches.py::test_pair_sigma_against_the_kit_mismatch_expression``, and the pair_sigma stretch row of ``signoff run signoff/library.toml``.
   * - Z3
     - Kickback is sharp in the compensation size. In clocked operation, before the row-end dummies, 5% more or less width of MC1 and MC2 moves it from 0.432 mV to 0.494 and 0.496 mV, and 10% less width to 0.575 mV.
     - medium
     - None on the schematic. The layout must draw MC1, MC2 and the drive inverters as sized, and the 0.13 mV kept for extracted wiring stays.
     - The kickback row on the extracted block, 0.504 / 0.528 / 0.502 mV, and the candidates drawn and extracted by ``studies/comparator_sizing/drawn.py`` (``doc/comparator_sizing_history.rst``, Kickback after extraction), where 0.05 um less width of MC1 and MC2 (0.85 against 0.9 um) moves the extracted kick at ss_hot by 0.023 mV with the ``s8`` drive and by 0.072 mV with ``s9``.
   * - Z4
     - Sign-off's one nominal wiring extraction hid the kit's maximum capacitance, where delay and energy missed at the crossings.
     - medium
     - Shorter input pair, narrower tail and slimmer devices.
     - ``signoff/comparator_cmax.toml``, run by CI.

Review of steps 2 and 3
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - The kickback bench opened the sampling switch 2 ns before the first clock edge, so the measured evaluate started from the DC operating point, where the tail node had charged to 0.710 V through leakage at ss and 125 C. In clocked operation it starts near 0.455 V, and the sizing chosen then kicked 0.674 mV at ss_hot, not 0.528 mV (tt 0.593 against 0.456, ff_cold 0.525 against 0.411). The margin to the 0.75 mV target fell from 30% to 10%. The energy bench took its period from the DC start as well.
     - high
     - The kickback and energy benches measure an evaluate that follows one full clocked period. The compensation was re-tuned in that state to 4 x 0.95/0.5 with a one-finger second drive stage, which gave 0.432 mV at ss_hot, 0.441 mV with the row-end dummies. After extraction it was re-tuned again on the drawn block, to 4 x 0.9/0.5 with a three-finger first stage: 0.492 mV on the schematic and 0.528 mV extracted at ss_hot (``doc/comparator_sizing_history.rst``).
     - ``tests/test_benches.py::test_kick_after_a_clocked_period`` and ``test_energy_after_a_clocked_period``, whose stand-in kicks and draws nothing in its first evaluate, and the kickback row at every corner in ``signoff run signoff/comparator.toml``.
   * - B1
     - Three edits of the benches passed every bench test: an evaluate window of the kickback bench widened into the reset phase (0.456 to about 0.59 mV on the schematic at tt), the upward kick dropped from the worst pick, and the energy of the first polarity kept instead of the larger.
     - medium
     - None in the benches, which were right. The stand-in gained a dip in the reset phase that recovers before the next edge, upward kicks, and an evaluate draw that depends on which output wins.
     - ``tests/test_benches.py::test_dip_that_recovers_in_reset_is_not_the_kick``, ``test_upward_kick_counts`` and ``test_energy_is_the_larger_polarity``, the last two in both orders. Each fails on its edit.
   * - B2
     - A yield sample whose losing output crossed vdd/2 at the overdrive printed no figure, which voided the whole yield run, where row S2 counts such a sample as 0.
     - medium
     - The sample prints its trip point and ``in_window = 0``, and no delay. Only an evaluate without a valid end state voids a sample.
     - ``tests/test_benches.py::test_loser_above_half_the_supply_fails_the_yield_window``.

Review of the layout plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The row-end dummies of the input pair (source t), the compensation pair (source drive) and the NMOS latch (sources p and q) are devices to LVS, and the schematic had none, so the block could not pass LVS.
     - high
     - The schematic carries the six dummies at their drawn sizes, with gate and drain on vss, and its figures were run again with them (``doc/comparator_sizing_history.rst``).
     - The lvs item of ``signoff run signoff/comparator.toml``, and ``tests/test_comparator.py``, which holds the six dummies and their sources.
   * - L2
     - The cross-coupled pairs fill the axis on met1 and met2, so a drive or clk route along the axis passes P's side or Q's.
     - high
     - clk and drive never run along the axis. clk comes down a met3 channel on each side and reaches the tail's gate from both ends, drive reaches the compensation pair's tracks from the left end, far from P and Q, and the tracks themselves span the axis symmetrically. Every route of the top cell on p, x, inp and outp is drawn once and mirrored for q, y, inn and outn.
     - ``tests/test_comparator_layout.py::test_each_differential_route_mirrors_its_partner``, and the extracted offset with mismatch off, -0.388 / -0.427 / -0.357 mV at tt / ss_hot / ff_cold (``signoff sim studies/comparator_sizing/extracted.toml trip``).
   * - L3
     - The tail, S1 to S4, the output inverters and the drive inverters are single devices, which a device array refuses.
     - medium
     - They are mosfet primitives, drawn at the schematic's sizes (MB1 with three fingers since the re-tune after extraction, every other one with one). No device needed another shape.
     - The block's build and its LVS.
   * - L4
     - A patch to the pair primitive would halve the compensation pair's device A as well, and the faulted layout would fail LVS before its offset is judged.
     - medium
     - The patch halves device A of the input pair instance in the block assembly only, and M1 in the schematic.
     - ``tests/test_comparator_layout.py::test_fault_copy_passes_lvs``, and the half_input_width fault of ``signoff run signoff/comparator.toml``, which fails spec:offset_mean.
   * - L5
     - A summed-fF balance cannot hold the 0.45 mV systematic offset target, because each net at the other plate moves the trip point by its own mV per fF.
     - medium
     - The deciding figure is the extracted offset with mismatch off. The first drawing gave about -3 mV. Two causes were found and mended by construction: the P and Q risers ran 0.23 um beside the NMOS latch's cross routes, which lie on met1 on one side and met2 on the other (moved 0.5 um out, -1.6 mV), and both latches had X's cross route on met1 and Y's on met2 (the PMOS latch is now placed as the NMOS latch's mirror image, which swaps the two layers, -0.34 mV). The sensitivity table on the schematic gives 11.5, 24.1, 21.6, -2.9 and 7.3 mV per fF from P and 5.8 mV per fF from X at tt, near the review's figures, and the drawn wiring's own load halves them. The balance report weighs each capacitor's difference from its mirror image with the loaded table and fails past 0.45 mV.
     - ``make balance``, whose report estimates -0.394 / -0.437 / -0.362 mV at tt / ss_hot / ff_cold against -0.388 / -0.427 / -0.357 mV from the extracted block's 18-step trip point (``doc/comparator_sizing_history.rst``, Offset from the layout), and ``tests/test_balance_report.py``, with cases just inside and just past 0.45 mV, both orders of the heavier side and the worst corner, and a missing or garbled netlist or table.

Review of steps 4a, 4b and 5
----------------------------

The review of the signed-off comparator (923d9b4) planted faults on copies of the built block, fed new bad inputs to the checks, read the LEF in OpenROAD and read the studies, the datasheet and their tests. Each row gives what it found and what now shows it mended. The sign-off figures below are from ``signoff run signoff/comparator.toml`` on the drawing of 923d9b4 with the new lock, extracted with capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The lock adds the binding rows kickback_crossings, delay_crossings and energy_crossings (-40 C and 125 C of every process corner), the stretch rows delay_common_mode and kickback_common_mode (``cm_shift`` of -0.1 V and +0.1 V), and the amplifier's limits file.
     - high
     - The lock is copied. The kickback and decision benches take ``cm_shift`` (default 0) and set every input source to vdd/2 + cm_shift. Sign-off measures kickback_crossings at most 0.528 mV (met), delay_crossings 5.110 ns at ss_hot -40 C 1.5 V against at most 5 ns, and energy_crossings 0.5088 pJ at ff_cold 125 C against at most 0.5 pJ. The two unmet rows stand in ``signoff/pending`` with these figures, and step 6 works on them. kickback_common_mode gives 0.564 to 0.638 mV. delay_common_mode gives no figure: at ff_cold with the inputs 100 mV below vdd/2, the winning output ends the evaluate at 1.19 V of 1.5 V. A probe of that point shows X and P both near 0.47 V at the end of the evaluate and 10.7 uA still drawn from vdd, so the latch does not complete a decision. Step 7 measures the common mode range.
     - ``signoff run signoff/comparator.toml`` (SIGNOFF OPEN, both rows pending), and ``tests/test_benches.py::test_the_inputs_sit_at_half_the_supply_plus_the_shift``, whose stand-in decides only within 10 mV of a set common mode, with shifts just inside and just past it.
   * - R2
     - An input pair moved 20 nm right in ``designs/comparator/layout.py`` passed the own check, DRC, LVS and the balance report, because the GDS and the description agreed.
     - high
     - A block rule holds the mirror symmetry that the layout claims, with a 5 nm tolerance. Every instance on the axis must be centred on it (block.mirror.axis). Every left instance must have its twin, of the same cell mirrored, at the mirrored place (block.mirror.twin). The top cell's routes on the swapped nets must be mirror images (block.mirror.route), and so must the port labels (block.mirror.label). The description lists the intended exceptions by name: the drive inverters with their channels, and the clock port's feed from the left edge.
     - ``tests/faults/shift_input_pair.patch`` applied to a copy by ``tests/test_block_check.py::test_shifted_input_pair_fault_is_caught``, and ``test_instance_mirror_limit``, ``test_route_mirror_limit`` and ``test_port_label_mirror_limit``, each with a case 5 nm inside and 6 nm past the tolerance. A blind spot is left: the drive feed's met1 on the compensation pair's upper source track is part of the named exception. Superseded by C1, where step 6 removed the exceptions and with them the blind spot, and by E3, which tightened the tolerance to half a grid step.
   * - R3
     - The balance report judged only the net pairs that had a weight, so inp to vss (2.51 against 3.16 fF) and clkb to outp (1.09 against 0 fF) passed unseen.
     - high
     - Every mirror pair of the block must have a weight or be named in the weights file with its reason. A pair with neither stops the report (rule input). The six pairs of an input against a net of both halves are named: an input held by a source moves no trip point, and on the ADC's top plate they are kickback, which the kickback bench measures. The report prints the named pairs' differences and each side's input and output wiring beside the estimate. At 923d9b4 inp and inn have 4.045 and 4.484 fF, and outp and outn have 3.295 and 2.530 fF.
     - ``tests/test_balance_report.py::test_a_pair_without_a_weight_is_printed_with_its_reason``, ``test_each_side_wiring_is_printed``, ``test_the_committed_tables_weigh_or_name_every_pair``, and the cases ``both.csv``, ``missing.csv`` and ``old_header.csv``.
   * - R4
     - The worst corner was picked by absolute value, but no test had corners of opposite sign, so a mutant that drops the absolute value passed.
     - medium
     - Cases with corners of opposite sign in both orders, and a netlist whose estimate lies just past -0.45 mV together with one just inside it.
     - ``tests/test_balance_report.py::test_corners_of_opposite_sign_are_judged_by_size_in_both_orders`` (``opposite_ss.csv``, ``opposite_tt.csv``) and ``test_just_past_the_target_below_zero_fails`` (``past_negative.spice``, ``within_negative.spice``).
   * - R5
     - One non-UTF-8 byte in a netlist or a weights file ended ``balance`` and ``balance-report`` in a traceback.
     - medium
     - Both are refused in one line with rule input.
     - ``tests/test_balance_report.py::test_a_byte_that_is_not_utf8_is_refused_in_one_line`` (both commands) and ``test_a_weights_file_that_is_not_utf8_is_refused_in_one_line``, with ``not_utf8.spice`` and ``not_utf8.csv``.
   * - R6
     - ``views/comparator.lef`` had no obstruction above met3, and OpenROAD routed 22 um of met4 across the placed macro, over P, Q, X and Y.
     - high
     - The LEF obstructs met4 over the whole block. At 12 mV per fF on P, a few aF from a digital net is a visible offset, so the core alone is not enough.
     - ``tests/test_views.py::test_comparator_lef_obstructs_met4_over_the_block`` and ``test_met4_gap_found``. The LEF was not read in OpenROAD again.
   * - R7
     - No test reached the 24 to 34 ns window or the ``vgs > vth`` terms of ``studies/kickback/cgd_post.py``.
     - medium
     - Samples at 23.9 ns and 34.1 ns with more overdrive than the chosen instant, one with vds under vdsat/2 and vgs under vth, and one saturated sample with vgs under vth.
     - ``tests/test_kickback_study.py::test_samples_outside_the_evaluate_or_with_m1_off_are_no_instant`` (``bounds.txt``, ``off_saturated.txt``). Widening the window to (0, 1), dropping the saturation instant's ``vgs > vth`` and dropping the triode instant's, each on a scratch copy, fails one test each.
   * - R8
     - ``doc/plots/plots.py`` took a nan trip point, read a nan inside the evaluate as no kick, and raised a bare ValueError on a garbled number.
     - medium
     - ``finite()`` refuses each with PlotError, naming the file and line.
     - ``tests/test_datasheet_plots.py::test_a_nan_within_the_evaluate_fails``, ``test_offsets_that_cannot_be_read_fail``, ``test_a_sweep_without_delays_fails`` and ``test_samples_that_cannot_be_read_fail``, one case each.
   * - R9
     - No test ran ``studies/kickback/kick_cs.sp``, ``studies/datasheet/kick_wave.sp`` or ``delay_sweep.sp``. kick_wave.sp wrote its level as 0.9 V and checked no decision.
     - medium
     - kick_wave.sp sets its level from the supply and ``cm_shift``. It writes a table only after both evaluates end in a valid decision. kick_cs.sp prints no figure where the drain of M1 was never measured.
     - ``tests/test_kickback_study.py`` runs kick_cs.sp on the bench stand-in with a set drain fall: both orders, the reset dip, the sampling capacitance, C_eff read back by ``cs.py``, a first decision just inside and past the evaluate, and a block without the drain node. ``tests/test_datasheet_decks.py`` runs kick_wave.sp at 1.5 V and 1.8 V with and without a shift, and delay_sweep.sp.
   * - R10
     - ``tests/test_comparator_layout.py`` compared mirrored routes without their y position.
     - medium
     - Whole boxes are compared. Only the track via stacks, which must differ, are exempted.
     - ``tests/test_comparator_layout.py::test_each_differential_route_mirrors_its_partner`` and ``test_route_moved_01um_breaks_the_mirror``.
   * - R11
     - Rows 3, 4, 7, 10 and Z3 of the sizing review were stale.
     - low
     - They now give the extracted figures of 923d9b4, name no removed pending row, and give row 7's time a sample from ``/usr/bin/time`` on sample 1's decks.
     - Reading the rows against ``signoff/pending`` and the sign-off run above.
   * - R12
     - ``doc/kickback_study.rst`` called ngspice's ``cgd`` wrong twice over, read one comparison twice, described C_eff as a gate-drain capacitance, and gave the schematic's margin as the block's.
     - medium
     - The note calls ``cgd`` BSIM4's transcapacitance dQg/dVd and the physical capacitance cgdo - cgd, with cf inside cgdo. C_eff is the charge returned per volt of drain fall, 8.28 of the 11.47 fC of hand calculation 1 being channel charge. The margins are 44 % on the schematic and 40 % extracted, and 0.09 V is vds.
     - Reading the note against the study's runs.
   * - R13
     - The datasheet's energy row includes the clock's charge, with no vdd-only figure for an ADC designer's clock budget.
     - low
     - The decision bench also prints ``energy_vdd_pj``, and the datasheet gives it beside the row.
     - ``tests/test_benches.py::test_energy_from_vdd_leaves_out_the_clock`` (3.6 pJ from vdd against 3.924 pJ with 100 fF of clock load, the test's hand figures) and ``test_energy_from_vdd_is_the_larger_polarity``.

Review of step 6
----------------

Step 6 redrew the comparator compact and re-tuned it on its extraction. The figures are from ``signoff run signoff/comparator.toml`` on the drawing of this commit, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The mirror symmetry under the redraw. The first drawing's drive inverters, clkb and drive channels and clock feed were one-sided, and the mirror rule excepted them by name.
     - high
     - Each drive inverter is drawn as two one-finger halves, one each side. The PMOS halves sit in an island with its own n-well and n+ ring under the compensation pair, and the clock pin is on the axis at the bottom edge. The mirror entry names no exception, and the own check passes with every instance centred or twinned. The balance report estimates -0.084 / -0.086 / -0.086 mV, and the extracted trip point without mismatch is -0.113 / -0.118 / -0.105 mV on a clocked evaluate (tt / ss_hot / ff_cold).
     - ``arcus-cells check comparator``, ``tests/test_block_check.py`` (the 20 nm shift of ``tests/faults/shift_input_pair.patch``, the instance, route and label limits, ``test_deleted_island_ring_fails`` and a gap in each of the three rings), ``make balance``, and ``signoff sim studies/comparator_sizing/extracted.toml trip_clocked trip`` with ``tests/test_trip_decks.py``.
   * - C2
     - The energy budget by group was known only from a one-off split of the first drawing.
     - medium
     - ``studies/comparator_sizing/wiring.py`` prints each net's wiring, swing and energy, and the energy by group with each group on its own supply. Its sums match the decision bench's ``energy_pj`` and ``energy_vdd_pj`` to 0.13% before the redraw and to 0.11% after it. After the redraw the block takes 0.4066 pJ at tt against 0.4346 pJ: the reset switches 134 fJ, the drive inverter 78 fJ (41 fJ of it charging MC1 and MC2), the output inverters 54 fJ, the clkb inverter 40 fJ, the clk wiring 40 fJ, the PMOS latch 35 fJ and the clock's gate load 26 fJ.
     - ``tests/test_wiring_energy.py``, and the tables of ``doc/comparator_sizing.rst`` (Wiring and energy by net).
   * - C3
     - kickback_crossings, the kick at -40 C and 125 C of each process corner.
     - high
     - Met, worst 0.686 mV at ff and 125 C against 0.88 mV. The first drawing gave 0.528 mV, and the compact drawing before its re-tune 0.956 mV.
     - ``signoff run signoff/comparator.toml``, and the re-tune table of ``doc/comparator_sizing_history.rst``.
   * - C4
     - delay_crossings, 5.110 ns at ss and -40 C on the first drawing.
     - high
     - Met, worst 4.529 ns at ss and -40 C against 5 ns, with the tail widened from 1 to 1.5 um. The 4.0 ns design target is not reached (best 4.391 ns, with a 2 um tail whose kick misses its own target).
     - ``signoff run signoff/comparator.toml``, and ``doc/comparator_sizing.rst`` (Design targets not reached).
   * - C5
     - energy_crossings, 0.5088 pJ at ff and 125 C on the first drawing.
     - high
     - Met, worst 0.4667 pJ at ff and 125 C against 0.5 pJ. The 0.40 pJ design target is not reached (best 0.4641 pJ).
     - ``signoff run signoff/comparator.toml``, and ``doc/comparator_sizing.rst`` (Design targets not reached).
   * - C6
     - The wiring of clk, drive, x, y, p, q and clkb was to be halved.
     - medium
     - Not reached: 0.82, 0.83, 0.93, 0.99 and 1.03 of the first drawing's. The primitives alone hold about half of P's and Q's old wiring, 2.880 fF and 2.864 fF against a half of 2.865 fF, within the 0.2 fF to which the primitives' figures are good. They also hold 3.71 fF of X's, which would leave 0.35 fF to join five devices. What is left for a later step is in the primitives (the pairs' full-width tracks).
     - ``studies/comparator_sizing/floor.py`` with ``tests/test_floor.py``, and ``doc/comparator_sizing.rst`` (Wiring against its floor).
   * - C7
     - With wire resistance the first drawing's offset means moved by about -0.9 mV, and the decision bench printed no energy at 1.8 V.
     - high
     - Not mended. The compact block moves by the same 0.93 mV with resistance (clocked trip point -1.037 / -0.966 / -1.097 mV against -0.113 / -0.118 / -0.105 mV), though its top level is mirrored and the clock reaches both halves along one path. Setting one net's resistors to 1 mOhm at a time in the tt run deck found 0.66 mV on the tail node t and 0.16 mV on the inputs' gates, both inside the one-row ABBA input pair, whose source and gate tracks are fed nearer the B units than the A units. With resistance, sign-off fails delay_crossings (5.100 ns) and prints no energy at tt and ff_cold, and it takes 9550 s of CPU, about 82 minutes of CI on two cores, so sign-off stays with capacitance only. The gates' part is mended by E4, and the tail node's stays for step 6b.
     - ``signoff run signoff/comparator_rc.toml``, ``signoff sim studies/comparator_sizing/extracted_rc.toml trip_clocked``, and ``doc/comparator_sizing.rst`` (Wire resistance).

Review of the compact comparator
--------------------------------

The review of step 6 (229ff1a) planted faults on copies of the built block, fed new bad inputs to the checks, routed the LEF in OpenROAD and read the studies and documents. Each row gives what it found and what now shows it mended. The block's figures are from ``signoff run signoff/comparator.toml`` on the drawing of this commit, with the pairs' gate tracks crossed, extracted with capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The sign-off with wire resistance ended in SIGNOFF FAIL, yet no list named its misses and the datasheet said every crossing was met.
     - high
     - ``signoff/pending`` lists the two binding rows that the run with wire resistance misses on the drawing of this commit: delay_crossings at 5.079 ns at ss and -40 C, and energy_crossings with no figure at ff and 125 C, where the 1 mV input loses in one polarity to a trip point that the resistance moves by -0.81 mV at ff_cold. The datasheet names the extraction of every figure and sets the worst figures of both extractions side by side. That run took 5112 s of CPU for the spec check with ``-j 3``.
     - ``signoff/pending`` (rows ``comparator_rc:spec:...``), ``doc/comparator.rst`` (With wire resistance) and ``doc/comparator_sizing.rst`` (Wire resistance).
   * - E2
     - ``build:characterisation:common_mode`` said "not run yet" while both common-mode rows were measured and delay_common_mode missed.
     - low
     - The row gives the figures: 8.970 ns at ff_cold, 5.838 ns at tt and 4.053 ns at ss_hot with the inputs 100 mV low, against 5 ns, and the kickback row met at 0.827 mV. The sweep of step 7 is still to run.
     - ``signoff/pending``.
   * - E3
     - The input pair moved 5 nm right, drawing and description together, passed the own check, DRC, LVS and the balance report, because the mirror tolerance was one whole grid step.
     - medium
     - ``MIRROR_LIMIT`` is now half a grid step, 2.5 nm, which a diffusion an odd number of steps wide needs at most. The block itself needs none: it passes with the limit at 0. Slivers are judged on the region scaled by four, so the limit need not be a whole nanometre.
     - ``tests/test_block_check.py``: the input pair 5 nm right and left, the tail 2 nm (passes) and 3 nm (fails), a twin 2, 3 and 5 nm off, a route 2, 3 and 5 nm off, and a port label 2, 3 and 5 nm off.
   * - E4
     - The extracted drive net coupled 1.200 fF to inp and 0.994 fF to inn. With inn on its own 5 pF that moved the converter's transitions by 0.04 mV, and the weights file gave drive-inp a reason that holds only for an input held by a source.
     - medium
     - The 0.21 fF was in the pair primitive, whose gate tracks lay one above the other with ga next to the pads and the devices: in pair_n alone ga-s was 0.440 fF against 0.274 fF on gb-s. A one-row pair's gate tracks now change places at the row's middle (gb by a met1 jog, ga by li1 under it), and a two-row pair's second row takes them in the other order. drive-inp against drive-inn is now 1.123 against 1.076 fF. The pairs of inp with clk, clkb, drive and t are weighed on ``trip_floating.sp``, with each input on its own 5 pF, and the clock's weight, -0.355 mV per fF, lies 1.4% under the hand figure of 1.8 V over 5 pF. The pairs with vdd and vss keep a reason that holds with the input floating, since a supply does not swing. The crossing leaves inp 0.078 fF less to t than inn, weighed at -0.009 mV, and 0.40 fF more to vss.
     - ``tests/test_gate_tracks.py`` (every library pair's A and B gate tracks at each distance from the devices for the same length, outside the crossing; pair_nmin, too narrow for the crossing, is the listed miss ``miss:gate_tracks:pair_nmin``), ``tests/test_study.py`` (the floating weights against the hand figure), ``make balance``, and ``doc/comparator_sizing.rst`` (Inputs on the sampling capacitor).
   * - E5
     - ``views/comparator.lef`` obstructed met4 over the block but only 25%, 18% and 12% of met1 to met3, and OpenROAD routed met3 along the axis and met2 over the latch.
     - high
     - The block LEF obstructs li1 to met4 over the whole outline, and on met1 to met3 leaves each pin open with a band of sky130's spacing to wide metal around it (0.28 um on met1 and met2, 0.4 um on met3), so that a router lands on the pin and no other net fits in. Open now: 24.7% of met1 (the supply rings, reached from the sides), 0.66% of met2 and 0.26% of met3, and met5. In OpenROAD with 1 um of margin nothing was routed over the block outside those bands, with no violation. With 0.5 um of margin the layer change down to the met1 rings found no room and detailed routing left 14 to 71 violations, so the ADC keeps 1 um round the block (datasheet).
     - ``tests/test_views.py``: nothing open farther than the band from a pin, every pin reached by a minimum-width wire from outside, no other net's wire inside the outline, the open areas against hand figures, a band 5 nm wider and one 5 nm narrower, and a pin 0.28 um deep accepted and 0.285 um refused by the writer. The OpenROAD runs are not part of the tests.
   * - E6
     - ``arcus-cells check CELL`` with a directory in place of the description ended in a traceback, and with a directory in place of the GDS said "no layout, build the cell first".
     - low
     - Each is refused in one line that names the path as a directory.
     - ``tests/test_check.py``, a case each.
   * - E7
     - The MC1 and MC2 share of the drive inverter's energy in ``wiring.py`` was compared with nothing, and a copy that doubled it passed every test. ``EDGE`` was 1 fs while the just-past cases sat 1 ps and 10 ps past it, and the ``expected > 0`` check had no zero or negative case.
     - medium
     - The deck also drives a copy of MC1 and MC2 alone with a ramp from 0 to vdd, and the script fails where the share lies more than 3% from the copy's charge. On the compact block at tt the share is 40.55 fJ against 40.52 fJ for the copy. On the level-1 stand-ins the hand figure is 16.51 fJ (channel, overlap and junction charge) against 16.43 fJ. The time cases sit 0.5 fs inside and 2 fs past the bounds.
     - ``tests/test_wiring_energy.py``. A copy doubling ``energies["compensation"]`` fails two of its tests.
   * - E8
     - ``tests/test_floor.py`` tested only the capacitor reader, and its missing-netlist case passed for any failure.
     - medium
     - Cases just inside and just past ``AGREEMENT``, on both sides of the under, about and over decision, both orders for the largest-cells pick, a garbled ``.ext`` file with six variants, and a node that joins two nets. The missing-netlist case matches the script's whole message.
     - ``tests/test_floor.py``.
   * - E9
     - floor.py claimed that P's and Q's wiring inside the primitives was above half the old figure, on 5.7 fF where the note had measured 5.73 fF.
     - low
     - ``OLD`` holds the measured figures of 54d2a90. P and Q hold 2.880 and 2.864 fF against a half of 2.865 fF, printed "about", within the 0.2 fF to which the primitives' figures are good.
     - ``tests/test_floor.py``, row C6 and ``doc/comparator_sizing.rst`` (Wiring against its floor).
   * - E10
     - The sizing note's 83-minute estimate added 9615 s of CPU where the recorded run took 9550 s, and "the run takes about 10 s" named no measurement.
     - low
     - The estimate uses the recorded 9550 s, about 82 minutes on two cores, and the wiring script's time is that of three runs on 229ff1a.
     - ``doc/comparator_sizing.rst`` (Wire resistance, Run time and the CI budget).
   * - E11
     - The kickback study read as if 8.28 fC of channel charge were 6.37 fF.
     - low
     - It now gives 11.47 fC in all, 8.28 fC of it channel charge and 3.19 fC overlap, and 6.37 fF as the 11.47 fC over the 1.8 V fall.
     - ``doc/kickback_study.rst``.
   * - E12
     - Row R2 still described named exceptions and a blind spot that step 6 removed.
     - low
     - R2 is marked superseded by C1 and E3.
     - This table.
   * - E13
     - ``doc/comparator_sizing.rst`` had grown to 1265 lines in the order the work was done.
     - low
     - The note now starts with the design as it is (sizes, floorplan, figures with their margins, targets not reached) in under 600 lines, and the history of candidates and drawings moved unchanged to ``doc/comparator_sizing_history.rst``. floor.py's opening summary is gone.
     - ``doc/comparator_sizing.rst`` and ``doc/comparator_sizing_history.rst``.
