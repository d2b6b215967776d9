Comparator sizing history
=========================

The comparator's sizing went through three stages. The search on the schematic chose ``i4w15_t1s5_c4_0.95_0.5`` (sections How the sizing was found, Kickback in clocked operation and Row-end dummies). The first drawing, ``designs/comparator/layout.py`` before step 6, was re-tuned on its extraction to ``i4w15_t1s8_c4_0.9_0.5`` (section After extraction). Step 6 redrew the block compact and re-tuned it to ``i4w15_tw1.5h2_c4_0.7_0.5``, the sizing in use (section The compact redraw). The design as it stands, with its circuit, figures and margins, is in ``doc/comparator_sizing.rst``. This note keeps the work in the order it was done, with every candidate, figure and run.

Every figure below was measured on the schematic ``designs/comparator/comparator.spice`` or on a candidate written by ``studies/comparator_sizing/candidates.py``, through the benches of ``signoff/comparator.toml``. The figures up to the section After extraction are from the schematic. That section gives the figures of the first drawn block after Magic's extraction, from sign-off, and the re-tune of the compensation on the extracted block. The section The compact redraw gives those of the three drawings of step 6.

The kickback and energy benches measure an evaluate that follows one full clocked period. The first evaluate after the DC operating point starts with the tail node charged through leakage (0.714 V at ss and 125 C, against 0.454 V after one period), and it kicked less than the comparator does in the ADC. The offset search and the delay still start from the DC operating point.

Figures and margins on the schematic
------------------------------------

These are the schematic figures of ``i4w15_t1s8_c4_0.9_0.5``, the sizing of the first drawing after its re-tune. The design targets come from the Budgets section of the plan. The sigma target is checked on 400 samples, and every other figure is the worst of the three corners.

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 12 14 28

   * - row
     - figure on the schematic
     - target
     - limit
     - margin to the target
     - run
   * - kickback
     - 0.492 mV at ss_hot (tt 0.425, ff_cold 0.383)
     - 0.75 mV
     - 0.88 mV
     - 0.258 mV (34%)
     - (1)
   * - offset sigma
     - 4.12 mV at ss_hot, 400 samples
     - 4.9 mV
     - 6 mV
     - 0.78 mV (16%)
     - (2)
   * - offset sigma, 40 samples
     - 4.10 mV at ss_hot (4.03 to 4.10)
     -
     - 6 mV
     - 1.90 mV to the limit
     - (3)
   * - systematic offset
     - within 0.0004 mV at every corner
     - 0.45 mV
     -
     - 0.45 mV
     - (4)
   * - offset mean, 40 samples
     - -0.471 mV at tt
     -
     - +-2 mV
     - 1.53 mV to the limit
     - (3)
   * - delay at 1.5 V
     - 1.362 ns at ss_hot
     -
     - 5 ns
     - 3.64 ns
     - (1)
   * - energy at 1.8 V
     - 0.2689 pJ at ss_hot
     -
     - 0.5 pJ
     - 0.231 pJ
     - (1)
   * - yield at 1.5 V
     - 1 in all 40 samples at every corner
     -
     - 0.95
     -
     - (3)

(1) ``python3 studies/comparator_sizing/run.py i4w15_t1s8_c4_0.9_0.5 --benches kickback,decision``, the candidate's row of the table below. The reset-phase excursion ``kick_reset_mv`` is 0.525 mV at ss_hot and is not part of the figure.

(2) ``signoff sim studies/comparator_sizing/study.toml offset --schematic -D candidate=i4w15_t1s8_c4_0.9_0.5 --samples 400 --at vdd=1.8``. The sigma was 4.06 mV at tt, 4.12 mV at ss_hot and 4.00 mV at ff_cold, and the means 0.23 to 0.25 mV, about one standard error (0.2 mV). The candidate chosen before the re-tune after extraction, ``i4w15_t1s5_c4_0.95_0.5``, gave the same figures to the digits shown: it has the same devices in the same order, so its samples draw the same mismatch, and the compensation moves no trip point.

(3) ``signoff run signoff/comparator.toml``, the schematic items, on the schematic before the row-end dummies.

(4) ``python3 studies/comparator_sizing/sensitivity.py``, the trip point of ``studies/comparator_sizing/trip.sp`` (18 search steps, 0.4 uV) without an added capacitor: 0.0004 mV at tt and ff_cold and -0.0004 mV at ss_hot. The 13-step search of the offset bench gave half a step, 0.049 mV, for the earlier candidates in ``doc/comparator_systematic.rst``.

The smallest margin is the sigma target, then kickback, 34%. The 0.13 mV between the kickback target and its limit was kept for the extracted wiring. The drawn block kicks 0.036 to 0.119 mV more than this schematic (section After extraction).


Kickback in clocked operation
-----------------------------

The first kickback bench measured the first evaluate after the DC operating point. There the tail node had charged to 0.710 V through leakage at ss and 125 C, against 0.455 V before an edge in clocked operation, and the input pair's sources started higher. With one clocked period ahead of the measured edge and without the row-end dummies, the sizing chosen then (``i4w15_t1s3_c4_1_0.5``, compensation 4 x 1/0.5) kicked 0.674 mV at ss_hot, 0.593 mV at tt and 0.525 mV at ff_cold, against 0.528, 0.456 and 0.411 mV on the first evaluate. The margin to the 0.75 mV target fell to 10%.

In the clocked state the compensation gives back more charge than the pair draws at first, and the evaluate peak is an upward step of inp (0.68 mV at ss_hot, against a downward dip of 0.40 mV). The compensation was re-tuned in that state:

- Narrower compensation alone balances the two. 4 x 0.9/0.5 gives 0.552 mV, but the minimum is sharp, and 5% more or less width gives 0.573 to 0.618 mV.
- A weaker second drive stage, one finger of each kind instead of two, slows the drive's edge so that the compensation returns its charge over the pair's draw. With 4 x 0.95/0.5 the worst corner is 0.441 mV, and 4 x 0.9/0.5 and 4 x 1/0.5 give 0.492 and 0.505 mV.
- Stronger or reordered drive stages (``i4w15_t1s2``, ``t1s6``, ``t1s7``) gave 0.534 to 0.607 mV at 4 x 0.9/0.5.

On the sizing chosen from these runs, ``i4w15_t1s5_c4_0.95_0.5``, the upward step and the downward dip were within 0.03 mV of each other at tt and ss_hot, and the residual at the next rising edge is about 0.001 mV at every corner. Energy fell from 0.2729 pJ to 0.2609 pJ with the smaller second stage. The delay and the trip point do not depend on the compensation drive (table below and ``doc/comparator_systematic.rst``).

Row-end dummies
---------------

The layout draws the input pair and the compensation pair as one-row ABBA pairs, and each latch as a cross-coupled row, with one dummy finger at each row end. A dummy has its gate and drain on vss and its source on the row's outer source strip. Where that strip is a signal net, LVS sees the dummy as a device, and the schematic carries it at its drawn size:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - instances
     - w/l (um)
     - source
   * - XMD1_0, XMD1_1
     - 1.5/0.5
     - t
   * - XMDC_0, XMDC_1
     - 0.9/0.5 (0.95/0.5 when added)
     - drive
   * - XMD3, XMD4
     - 1/0.15
     - p beside M3, q beside M4

The PMOS latch's dummies have every terminal on vdd. LVS drops them, and the schematic leaves them out. The fingers of M1, M2, MC1, MC2 and M3 to M6 now carry the junction figures of the drawn rows, where every inner strip is shared and only the last finger of a latch device has a full source strip. ``candidates.py`` writes the same dummies and figures for every candidate whose pairs have 4 or 8 fingers and whose latches have an even count. The 30 rows of the table below that this changes were run again, and the other rows are as before.

The figures of ``i4w15_t1s5_c4_0.95_0.5``, the candidate chosen then, before and after the dummies, from the commands of runs (1) and (2) on that candidate and its rows of ``doc/comparator_systematic.rst``:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - without dummies
     - with dummies
   * - kickback, tt / ss_hot / ff_cold
     - 0.358 / 0.432 / 0.324 mV
     - 0.366 / 0.441 / 0.324 mV
   * - kick_reset_mv at ss_hot
     - 0.446 mV
     - 0.444 mV
   * - delay at 1.5 V, ss_hot
     - 1.334 ns
     - 1.362 ns
   * - energy at 1.8 V, ss_hot
     - 0.2576 pJ
     - 0.2609 pJ
   * - systematic offset
     - within 0.049 mV
     - within 0.049 mV
   * - sigma, 400 samples, tt / ss_hot / ff_cold
     - 3.88 / 3.93 / 3.83 mV
     - 4.06 / 4.12 / 4.00 mV
   * - mean, 400 samples
     - 0.18 to 0.20 mV
     - 0.23 to 0.25 mV

The dummies add their gate overlap to t, p, q and drive. Every candidate with dummies is about 2% slower at 1.5 V and takes about 1% more energy.

The sigma rose by about 5%, which is more than the 3.5% standard error of a 400-sample sigma. Six more instances change the mismatch draws of every sample, and the trip points of the two runs correlate by only 0.75 to 0.78 sample for sample. The same command on the candidate's netlist with the six dummy lines moved after XMB2P gave 3.87, 3.92 and 3.82 mV and means of 0.18 to 0.20 mV. Its trip points correlate with those of the run without dummies by 0.9999 or more and differ by at most 0.05 mV rms. The dummies and the new junction figures leave the offset as it was, and the rise is a new set of draws. The extracted netlist will order its devices differently again, and its samples will not repeat the schematic's.

Hand calculation 1 (``doc/comparator_sizing.rst``) was run again on the new schematic (``kick_charge`` of ``hand.py``). The tail node now sits at 0.454 V after one period and 0.714 V from the DC start, against 0.455 and 0.710 V. The 40-sample rows (3) and the tables ``doc/comparator_sigma.rst`` and ``doc/comparator_sigma_tt.rst`` were not run again and are without the dummies.

After extraction
----------------

``make views`` draws the block (``designs/comparator/layout.py``), and ``signoff run signoff/comparator.toml`` extracts it with Magic, capacitance only, and runs every row on the extracted netlist. The run of 25 December 2026 on the sizing chosen then (``i4w15_t1s8_c4_0.9_0.5``) ended in SIGNOFF PASS, with every binding row met at every corner and the four faults passing:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 12 14

   * - row
     - extracted, tt / ss_hot / ff_cold
     - schematic, worst corner
     - limit
     - margin, extracted worst
   * - kickback
     - 0.504 / 0.528 / 0.502 mV
     - 0.492 mV at ss_hot
     - 0.88 mV
     - 0.352 mV (40%)
   * - offset mean, 40 samples
     - 0.034 / -0.005 / 0.061 mV
     - -0.471 mV at tt, an earlier candidate
     - +-2 mV
     - 1.94 mV
   * - offset sigma, 40 samples
     - 4.69 / 4.79 / 4.60 mV
     - 4.10 mV at ss_hot, an earlier candidate
     - 6 mV
     - 1.21 mV
   * - delay at 1.5 V
     - 2.253 / 2.251 / 2.276 ns
     - 1.362 ns at ss_hot
     - 5 ns
     - 2.72 ns
   * - energy at 1.8 V
     - 0.4346 / 0.4628 / 0.4175 pJ
     - 0.2689 pJ at ss_hot
     - 0.5 pJ
     - 0.037 pJ (7%)
   * - yield at 1.5 V
     - 1 / 1 / 1
     - 1
     - 0.95
     -

The area is 796.61 um2 against the 400 um2 stretch row, which is printed and gates nothing. The 40-sample sets of sign-off draw other mismatch than those of the schematic, and their scatter is that of the ten seed sets below.

Kickback after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn block, with the sizing ``i4w15_t1s5_c4_0.95_0.5`` and the drive channel at -9.1 um, kicked 0.705 / 0.701 / 0.704 mV at tt / ss_hot / ff_cold against 0.366 / 0.441 / 0.324 mV on its schematic, a move of 0.26 to 0.38 mV, past the 0.13 mV allowance at every corner. The downward dip was the kick at every corner. A transient of the measured evaluate at tt, with the drive nets probed (``v(xdut.drive)``, ``v(xdut.clkb)`` in a copy of sign-off's run deck), showed why. The met2 channels of clkb and drive ran side by side at a 0.6 um pitch over the block's height, 2.38 fF between them. When clkb fell it pulled drive 41 mV below ground, so the compensation channels drew charge from inp as the tail fell, and clkb itself, with its wiring, was still at 0.82 V 0.1 ns after the clock edge, against 0.02 V on the schematic. drive reached 0.7 V 0.1 ns later than on the schematic, and inp dipped to -0.70 mV before the compensation returned its charge.

The mend is by construction. The drive channel moved out to -10.5 um, 2 um from clkb, which cut their coupling to 0.88 fF, and a first drive stage of three fingers drives the drawn clkb wiring. The compensation was then re-tuned on the extracted block, in the schematic and the layout together: each candidate below was drawn and extracted by ``python3 studies/comparator_sizing/drawn.py CANDIDATE --set DRIVE_CHANNEL=X --benches kickback,decision``, which builds the candidate's layout in a copy of the project and runs sign-off's benches on its extraction. Each candidate's schematic row is in the table of the section How the sizing was found.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 28 18

   * - candidate
     - drive channel (um)
     - clkb-drive (fF)
     - extracted kick, tt / ss_hot / ff_cold (mV)
     - energy at ss_hot (pJ)
   * - ``i4w15_t1s10_c4_0.95_0.5``
     - -9.1
     - 2.431
     - 0.682 / 0.758 / 0.630
     - 0.5014
   * - ``i4w15_t1s10_c4_1_0.5``
     - -9.1
     - 2.431
     - 0.762 / 0.839 / 0.714
     - 0.5050
   * - ``i4w15_t1s3_c4_0.95_0.5``
     - -9.1
     - 2.431
     - 0.677 / 0.725 / 0.680
     - 0.4777
   * - ``i4w15_t1s3_c4_1_0.5``
     - -9.1
     - 2.431
     - 0.742 / 0.808 / 0.698
     - 0.4813
   * - ``i4w15_t1s5_c4_0.95_0.5``
     - -9.1
     - 2.384
     - 0.705 / 0.701 / 0.704
     - 0.4671
   * - ``i4w15_t1s5_c4_0.9_0.5``
     - -9.1
     - 2.384
     - 0.704 / 0.701 / 0.703
     - 0.4638
   * - ``i4w15_t1s7_c4_0.95_0.5``
     - -9.1
     - 2.431
     - 0.670 / 0.743 / 0.625
     - 0.4922
   * - ``i4w15_t1s7_c4_1_0.5``
     - -9.1
     - 2.431
     - 0.752 / 0.825 / 0.707
     - 0.4958
   * - ``i4w15_t1s8_c4_0.95_0.5``
     - -9.1
     - 2.383
     - 0.656 / 0.656 / 0.660
     - 0.4813
   * - ``i4w15_t1s8_c4_1_0.5``
     - -9.1
     - 2.383
     - 0.657 / 0.660 / 0.661
     - 0.4849
   * - ``i4w15_t1s9_c4_0.95_0.5``
     - -9.1
     - 2.384
     - 0.612 / 0.605 / 0.618
     - 0.4906
   * - ``i4w15_t1s9_c4_1_0.5``
     - -9.1
     - 2.384
     - 0.612 / 0.667 / 0.619
     - 0.4941
   * - ``i4w15_t1s10_c4_0.85_0.5``
     - -9.9
     - 1.201
     - 0.574 / 0.636 / 0.515
     - 0.4817
   * - ``i4w15_t1s5_c4_0.95_0.5``
     - -9.9
     - 1.153
     - 0.575 / 0.592 / 0.572
     - 0.4538
   * - ``i4w15_t1s8_c4_0.95_0.5``
     - -9.9
     - 1.153
     - 0.532 / 0.598 / 0.531
     - 0.4679
   * - ``i4w15_t1s9_c4_0.85_0.5``
     - -9.9
     - 1.154
     - 0.482 / 0.483 / 0.485
     - 0.4706
   * - ``i4w15_t1s9_c4_0.9_0.5``
     - -9.9
     - 1.154
     - 0.482 / 0.532 / 0.485
     - 0.4739
   * - ``i4w15_t1s5_c4_0.85_0.5``
     - -10.5
     - 0.884
     - 0.548 / 0.559 / 0.544
     - 0.4454
   * - ``i4w15_t1s5_c4_0.95_0.5``
     - -10.5
     - 0.884
     - 0.548 / 0.594 / 0.544
     - 0.4520
   * - ``i4w15_t1s5_c4_0.9_0.5``
     - -10.5
     - 0.884
     - 0.548 / 0.559 / 0.544
     - 0.4487
   * - ``i4w15_t1s8_c4_0.85_0.5``
     - -10.5
     - 0.884
     - 0.504 / 0.505 / 0.502
     - 0.4595
   * - ``i4w15_t1s8_c4_0.9_0.5``
     - -10.5
     - 0.884
     - 0.504 / 0.528 / 0.502
     - 0.4628
   * - ``i4w15_t1s9_c4_0.85_0.5``
     - -10.5
     - 0.884
     - 0.454 / 0.462 / 0.456
     - 0.4688
   * - ``i4w15_t1s9_c4_0.9_0.5``
     - -10.5
     - 0.884
     - 0.466 / 0.534 / 0.456
     - 0.4720
   * - ``i4w15_t1s5_c4_0.9_0.5``
     - -11.1
     - 0.740
     - 0.534 / 0.545 / 0.530
     - 0.4485

The candidate names give the drive stages: ``s5`` is 2 and 1 fingers, ``s3`` 2 and 2, ``s8`` 3 and 1, ``s7`` 3 and 2, ``s9`` 4 and 1, ``s10`` 4 and 2. A stronger second stage speeds the upward step and overshoots at ss_hot, and each finger more in the first stage costs about 0.01 pJ. At -9.1 um no candidate came under 0.6 mV. Moving the channel to -10.5 um brought the dip of ``i4w15_t1s5_c4_0.95_0.5`` down by 0.14 to 0.16 mV, and -11.1 um gained only 0.014 mV more than -10.5 um for ``i4w15_t1s5_c4_0.9_0.5``, for 1.2 um more width.

The chosen ``i4w15_t1s8_c4_0.9_0.5`` at -10.5 um against its schematic, sign-off's figures:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - schematic (mV)
     - extracted (mV)
     - move (mV)
   * - tt
     - 0.425
     - 0.504
     - +0.079
   * - ss_hot
     - 0.492
     - 0.528
     - +0.036
   * - ff_cold
     - 0.383
     - 0.502
     - +0.119

Every corner moves less than the 0.13 mV allowance and lies under the 0.75 mV target. ``i4w15_t1s8_c4_0.85_0.5`` kicks 0.505 mV at worst and takes 0.0033 pJ less, but its schematic kicks 0.574 mV at ss_hot, and ``i4w15_t1s9_c4_0.85_0.5`` kicks 0.462 mV for 0.006 pJ more. The chosen candidate keeps the energy margin at 7%, where the first drawn block had 7% as well (0.4671 pJ).

Offset from the layout
~~~~~~~~~~~~~~~~~~~~~~

The trip point's sensitivity to a capacitor between two nets was measured on the chosen schematic without mismatch, at every corner, by ``python3 studies/comparator_sizing/sensitivity.py``. Each run adds 1 fF between two nets to the candidate's netlist and finds the trip point with ``studies/comparator_sizing/trip.sp``, the offset bench's search over +-100 mV in 18 steps (0.4 uV). The right half mirrors the left, so one capacitor of each mirrored pair of nets is run (36 of them), and the weight is the shift in mV per fF. A positive weight needs inp higher to win. The pairs of the review of the layout plan (L5), at tt, in mV per fF:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - capacitor
     - review L5
     - tt
     - ss_hot
     - ff_cold
   * - P to vss
     - 12
     - 11.5
     - 12.0
     - 11.0
   * - P to drive
     - 27
     - 24.1
     - 25.8
     - 22.4
   * - P to clk
     - 23
     - 21.6
     - 22.5
     - 20.1
   * - P to clkb
     - -4
     - -2.9
     - -3.9
     - -2.1
   * - P to t
     - 6
     - 7.3
     - 7.0
     - 7.7
   * - X to vss
     - 6
     - 5.8
     - 5.6
     - 5.8

The runs at 2 fF give weights within 11% of those at 1 fF, except clkb to P, whose weight grows by 17 to 23% (``doc/comparator_sensitivity.rst``, which holds every pair). The block's wiring itself loads P, Q, X and Y by several fF, and it halves these weights: ``python3 studies/comparator_sizing/sensitivity.py --loaded build/extracted/comparator.spice`` runs the same table on the schematic with the symmetric part of the drawn wiring added, each capacitor and its mirror image at their mean (``doc/comparator_sensitivity_loaded.rst``). There P to ground weighs 6.7 mV per fF at tt against 11.5 on the schematic alone, and clkb to X -6.1 against -11.4.

``make balance`` runs the balance report, ``arcus-cells balance-report comparator``, on the block's extraction with the loaded weights (``designs/comparator/sensitivity_loaded.csv``). Its largest terms, at tt / ss_hot / ff_cold in mV:

.. list-table::
   :header-rows: 1
   :widths: 22 24 18 36

   * - capacitor
     - fF, mirror image fF
     - difference (fF)
     - trip point moved (mV)
   * - clkb-x against clkb-y
     - 0.040, 0.000
     - +0.040
     - -0.243 / -0.297 / -0.205
   * - vss-x against vss-y
     - 2.120, 2.174
     - -0.053
     - -0.177 / -0.178 / -0.169
   * - p-vdd against q-vdd
     - 1.006, 1.024
     - -0.018
     - -0.122 / -0.131 / -0.112
   * - p-vss against q-vss
     - 1.158, 1.141
     - +0.017
     - +0.116 / +0.125 / +0.107
   * - clk-x against clk-y
     - 0.505, 0.495
     - +0.010
     - +0.112 / +0.123 / +0.101
   * - inp-p against inn-q
     - 0.187, 0.173
     - +0.014
     - +0.093 / +0.099 / +0.085

The estimate is -0.394 / -0.437 / -0.362 mV. ``signoff sim studies/comparator_sizing/extracted.toml trip`` gives the extracted block's trip point without mismatch, with the same 18-step search: -0.388 / -0.427 / -0.357 mV, so the estimate lies within 2.5% of the run at every corner, with the same sign. The weights of the schematic alone give -0.733 / -0.799 / -0.689 mV, 1.9 times the run, and the report does not use them. A one-off run of ``trip.sp`` on the schematic with every capacitor of the extracted netlist added (its netlist typed out by a short script that is not committed) gave the extracted block's trip point to the five digits printed at all three corners, so the wiring's capacitance is the whole of the drawn block's systematic offset.

The systematic offset is within the plan's 0.45 mV target at every corner, by 0.023 mV at ss_hot, and the offset mean row holds it with 1.57 mV to spare. The two largest terms are clkb to X, 0.040 fF with no image at Y because clkb runs on the left only (-0.297 mV at ss_hot), and X's 0.053 fF less to vss than Y's (-0.178 mV). The other terms nearly cancel. Where in the drawing these two couplings lie was not traced by a run. Keeping clkb and the drive inverters away from X's routes, or giving Y an image of them, is the next mend by construction if the margin is wanted.

Ten seed sets
~~~~~~~~~~~~~

``signoff sim signoff/comparator.toml offset --samples 40 --seed S --at vdd=1.8 -j 4``, for S from 1 to 10, on the first drawing's extraction (sizing ``i4w15_t1s8_c4_0.9_0.5``). Seed S draws the samples of seeds S0001 to S0040, none of which sign-off's own 1 to 40 share. Each set's mean and sigma of the trip point, in mV, at tt / ss_hot / ff_cold:

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 22 22

   * - set
     - seeds
     - tt, mean / sigma
     - ss_hot, mean / sigma
     - ff_cold, mean / sigma
   * - 1
     - 10001 to 10040
     - -1.09 / 3.52
     - -1.16 / 3.57
     - -1.05 / 3.47
   * - 2
     - 20001 to 20040
     - -0.30 / 4.11
     - -0.39 / 4.17
     - -0.24 / 4.05
   * - 3
     - 30001 to 30040
     - -0.95 / 3.98
     - -1.00 / 4.03
     - -0.92 / 3.91
   * - 4
     - 40001 to 40040
     - +0.72 / 3.91
     - +0.67 / 3.96
     - +0.75 / 3.86
   * - 5
     - 50001 to 50040
     - -0.99 / 4.35
     - -1.03 / 4.37
     - -0.97 / 4.32
   * - 6
     - 60001 to 60040
     - +0.81 / 4.79
     - +0.81 / 4.87
     - +0.84 / 4.70
   * - 7
     - 70001 to 70040
     - -0.52 / 3.43
     - -0.56 / 3.52
     - -0.50 / 3.36
   * - 8
     - 80001 to 80040
     - -0.23 / 4.09
     - -0.29 / 4.18
     - -0.17 / 4.02
   * - 9
     - 90001 to 90040
     - +0.14 / 5.10
     - +0.15 / 5.23
     - +0.13 / 4.99
   * - 10
     - 100001 to 100040
     - -0.72 / 4.91
     - -0.75 / 5.01
     - -0.69 / 4.79

Every set meets both rows at every corner: the means lie from -1.16 to +0.84 mV against +-2 mV, and the sigmas from 3.36 to 5.23 mV against 6 mV. The largest sigma, 5.23 mV of set 9 at ss_hot, leaves 0.77 mV to the limit, and the largest mean, -1.16 mV of set 1 at ss_hot, 0.84 mV. No set missed. The 400 samples of the ten sets together give a sigma of 4.26 / 4.33 / 4.18 mV, under the 4.9 mV target on the extracted block as well, and means of -0.31 / -0.36 / -0.28 mV, which lie within a standard error (0.21 mV) of the systematic offset above. The spread of the ten 40-sample sigmas, 3.4 to 5.2 mV, is what a 40-sample sigma scatters by, about 11% in one standard error.

Other figures
~~~~~~~~~~~~~

- Energy rose by 72%, to 0.463 pJ at ss_hot. The wiring of clk, clkb and drive, and the output nets, is charged each cycle, and the margin to the 0.5 pJ limit is 7%.
- Delay rose from 1.36 to 2.28 ns, and ff_cold is the slowest corner by 0.02 ns. Two causes add to it, and no run separated them. The wiring loads X and Y, and the trip point's shift puts one polarity of the bench's 1 mV input only 0.6 mV from the trip point.

Wiring and energy of the first drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 studies/comparator_sizing/wiring.py`` prints each net's extracted wiring, swing and energy a period, and the energy by group of devices, each group on its own supply. ``doc/comparator_sizing.rst`` (Wiring and energy by net) describes how it reads them, and gives the compact block's tables beside these. The capacitance between two nets that both switch is counted on each of them, so the energy column is a budget by net and does not add up to the block's energy. ``python3 studies/comparator_sizing/wiring.py`` on the drawing of 54d2a90 gave:

.. list-table::
   :header-rows: 1
   :widths: 16 18 26 18

   * - net
     - wiring (fF)
     - swing up / down (V)
     - energy (fJ)
   * - clk
     - 13.86
     - 1.800 / 1.800
     - 44.9, from the clock
   * - drive
     - 9.19
     - 1.877 / 1.877
     - 31.1
   * - x, y
     - 8.12, 8.13
     - 1.939 / 0.970, 0.933 / 1.943
     - 21.3, 21.0
   * - p, q
     - 5.73, 5.73
     - 1.974 / 1.969, 1.968 / 1.974
     - 20.3, 20.3
   * - clkb
     - 5.81
     - 1.921 / 1.921
     - 20.1
   * - t
     - 5.48
     - 0.421 / 0.421
     - 4.2
   * - inp, inn
     - 6.05, 6.49
     - 0 / 0
     - 0, held by the sources
   * - outp, outn
     - 3.29, 2.53
     - 1.935 / 0.135, 0.055 / 1.828
     - 6.1, 4.3

The energy by group, from the same drawing and run:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - group
     - up (fJ)
     - down (fJ)
   * - reset switches S1 to S4
     - 135.2
     - 135.3
   * - drive inverter MB2
     - 91.2
     - 91.6
   * - of it, charging MC1 and MC2
     - 51.0
     - 51.0
   * - output inverters with their 10 fF loads
     - 50.5
     - 53.5
   * - clkb inverter MB1
     - 42.0
     - 38.6
   * - PMOS latch M5, M6
     - 33.2
     - 37.7
   * - wiring capacitors on vdd
     - 0.0
     - 0.0
   * - clk wiring, from the clock
     - 48.3
     - 48.3
   * - clock's gate load, from the clock
     - 30.2
     - 30.2
   * - sum from vdd
     - 352.1
     - 356.6
   * - sum with the clock
     - 430.6
     - 435.1

The decision bench of the same run printed ``energy_pj`` = 0.4346 pJ (vdd and clock, worst polarity) and ``energy_vdd_pj`` = 0.3565 pJ. The worse polarity of the groups gives 0.4351 pJ (+0.6 fJ, +0.13%) and 0.3566 pJ (+0.0 fJ, +0.01%). The script fails when either sum is more than 2% from the bench, which is under the share of the smallest group (7%). The clock's part is 0.7% above the bench's. When the decision bench's tt deck of the same run was run again with its clock current written out, the trapezoidal rule gave 43.65 fC from 22 to 32 ns for inn above inp, where the deck's ``meas integ`` prints 43.35 fC, so the gap is in how the bench integrates the clock's sharp edges.

The clk wiring draws 48.3 fJ from the clock against 44.9 fJ in the net table, because clkb, p, q and one of X and Y fall while clk rises, and drive and one output rise. The sum over clk's capacitors of C times the clock's 1.8 V step less the other net's change from 22 to 32 ns, taken from the run's waveforms of the up polarity, gives 26.82 fC or 48.3 fJ, as the source's own charge does. The clkb inverter's 3.4 fJ between the polarities is about the charge of the 1.09 fF from clkb to outp (1.09 fF x 1.8 V x 1.8 V = 3.5 fJ). After an up decision outp falls just after clkb has risen in the reset, and MB1 restores clkb.

The compact redraw
------------------

The first drawing (23.06 x 34.545 um) left 54% of the area inside its rings empty. Its drive inverters and the clkb and drive channels sat on the left only, out to -10.5 um, while the rings stayed symmetric, and the clock came in from the left edge. Step 6 redrew it. The block is now 11.66 x 33.96 um, 395.97 um2 against the 400 um2 stretch row, and every instance is on the axis or has a mirrored twin, so the mirror entry of the description names no exception.

The floorplan of drawing 3 is in ``doc/comparator_sizing.rst`` (Floorplan).

Three drawings were made. Each was extracted and signed off on its benches (``signoff run signoff/comparator.toml --only spec``), the first two with the drive inverters as two halves of the schematic candidate ``i4w15_t1s3_c4_0.9_0.5``:

.. list-table::
   :header-rows: 1
   :widths: 22 13 33 32

   * - drawing
     - area (um2)
     - wiring clk / drive / x / p / clkb (fF)
     - worst binding figures
   * - 1: drive halves in the tail row and the reset rows, clkb and drive channels each side
     - 427.61
     - 12.10 / 16.39 / 7.73 / 6.54 / 11.76
     - energy 0.5610 pJ (ff, 125 C), failed; kick 0.8567 mV; delay 4.969 ns; offset mean -1.17 mV
   * - 2: the PMOS halves in an island under the compensation pair
     - 415.81
     - 11.31 / 8.01 / 7.61 / 5.80 / 6.45
     - kick 0.9562 mV (tt, 125 C), failed; delay 4.879 ns; energy 0.4927 pJ
   * - 3: drawing 2 with 0.3 um between rows and to the rings, 0.7 um between the regions, and the re-tuned sizes below
     - 395.97
     - 11.31 / 7.67 / 7.53 / 5.67 / 6.00
     - see ``doc/comparator_sizing.rst``, Figures and margins

The first drawing doubled clkb and drive, because each half of the drive had its own channels over the block's height, side by side at 0.6 um (4.02 fF between them). The second drawing made the drive's edge early, so the compensation returned its charge too soon and the kick grew.


Re-tune on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The compensation, the drive and the tail were re-tuned on drawing 2, as step 4b did. Each candidate was drawn and extracted by ``python3 studies/comparator_sizing/drawn.py CANDIDATE --benches kickback,decision -j 2``, which now draws each drive inverter as two one-finger halves and sets the tail's width. The second drive stage of ``h2`` is 0.42/0.15 and 0.5/0.15 a half, with a first stage of 0.5 and 1 um. ``h3`` is 0.42 and 0.84 um at L = 0.3 um. ``h4`` is ``h2`` with a first stage of 0.42 and 0.84 um, and ``h5`` has 0.42 and 0.42 um at L = 0.3 um. ``tw1.5`` and ``tw2`` are tails of one 1.5 or 2 um finger. Each figure is the worst over the three corners and their crossings at -40 C and 125 C, except the stretch column of the kick at vdd/2 +- 100 mV. The worst delay, at 1.5 V, was always at ss and -40 C, and the worst energy always at ff and 125 C. The design targets are a kick of 0.75 mV, a delay of 4.0 ns and an energy of 0.40 pJ.

.. list-table::
   :header-rows: 1
   :widths: 30 18 12 12 14 14

   * - candidate
     - kick (mV)
     - kick at vdd/2 +- 0.1 V (mV)
     - delay (ns)
     - energy (pJ)
     - energy at tt (pJ)
   * - ``i4w15_t1h1_c4_0.8_0.5``
     - 0.806 (ss_hot)
     - 0.890
     - 4.879
     - 0.4864
     - 0.4212
   * - ``i4w15_t1h1_c4_0.9_0.5``
     - 0.956 (tt, 125 C)
     - 1.024
     - 4.879
     - 0.4927
     - 0.4274
   * - ``i4w15_t1h1_c4_1_0.5``
     - 1.122 (ff_cold, 125 C)
     - 1.169
     - 4.879
     - 0.4994
     - 0.4339
   * - ``i4w15_t1h2_c4_0.8_0.5``
     - 0.647 (ff_cold, 125 C)
     - 0.770
     - 4.879
     - 0.4721
     - 0.4114
   * - ``i4w15_t1h2_c4_0.9_0.5``
     - 0.803 (ff_cold, 125 C)
     - 0.880
     - 4.879
     - 0.4784
     - 0.4175
   * - ``i4w15_t1h2_c4_1_0.5``
     - 0.976 (ff_cold, 125 C)
     - 1.005
     - 4.879
     - 0.4851
     - 0.4240
   * - ``i4w15_t1h3_c4_0.8_0.5``
     - 0.753 (ff_cold, 125 C)
     - 0.830
     - 4.879
     - 0.4854
     - 0.4251
   * - ``i4w15_t1h3_c4_0.9_0.5``
     - 0.758 (ff_cold, 125 C)
     - 0.831
     - 4.879
     - 0.4917
     - 0.4312
   * - ``i4w15_t1h3_c4_1_0.5``
     - 0.955 (ff_cold, 125 C)
     - 0.953
     - 4.879
     - 0.4984
     - 0.4377
   * - ``i4w15_t1h4_c4_0.8_0.5``
     - 0.641 (ff_cold, 125 C)
     - 0.763
     - 4.879
     - 0.4669
     - 0.4081
   * - ``i4w15_t1h4_c4_0.9_0.5``
     - 0.797 (ff_cold, 125 C)
     - 0.873
     - 4.879
     - 0.4732
     - 0.4142
   * - ``i4w15_t1h4_c4_1_0.5``
     - 0.970 (ff_cold, 125 C)
     - 0.999
     - 4.879
     - 0.4799
     - 0.4206
   * - ``i4w15_t1h5_c4_0.8_0.5``
     - 0.783 (ff_cold, 125 C)
     - 0.870
     - 4.879
     - 0.4712
     - 0.4129
   * - ``i4w15_t1h5_c4_0.9_0.5``
     - 0.783 (ff_cold, 125 C)
     - 0.869
     - 4.878
     - 0.4775
     - 0.4190
   * - ``i4w15_t1h5_c4_1_0.5``
     - 0.847 (ff_cold, 125 C)
     - 0.914
     - 4.878
     - 0.4842
     - 0.4254
   * - ``i4w15_tw1.5h2_c4_0.7_0.5``
     - 0.689 (ff_cold, 125 C)
     - 0.835
     - 4.549
     - 0.4692
     - 0.4092
   * - ``i4w15_tw1.5h2_c4_0.8_0.5``
     - 0.688 (ff_cold, 125 C)
     - 0.833
     - 4.549
     - 0.4755
     - 0.4153
   * - ``i4w15_tw1.5h2_c4_0.9_0.5``
     - 0.687 (ff_cold, 125 C)
     - 0.832
     - 4.549
     - 0.4818
     - 0.4214
   * - ``i4w15_tw1.5h4_c4_0.7_0.5``
     - 0.708 (ss_hot)
     - 0.870
     - 4.549
     - 0.4641
     - 0.4058
   * - ``i4w15_tw1.5h4_c4_0.8_0.5``
     - 0.707 (ss_hot)
     - 0.869
     - 4.549
     - 0.4704
     - 0.4119
   * - ``i4w15_tw1.5h4_c4_0.9_0.5``
     - 0.706 (ss_hot)
     - 0.867
     - 4.549
     - 0.4767
     - 0.4180
   * - ``i4w15_tw2h2_c4_0.7_0.5``
     - 0.794 (ff_cold, 125 C)
     - 0.949
     - 4.391
     - 0.4731
     - 0.4129
   * - ``i4w15_tw2h2_c4_0.8_0.5``
     - 0.793 (ff_cold, 125 C)
     - 0.948
     - 4.391
     - 0.4794
     - 0.4190
   * - ``i4w15_tw2h2_c4_0.9_0.5``
     - 0.793 (ff_cold, 125 C)
     - 0.947
     - 4.391
     - 0.4857
     - 0.4251
   * - ``i4w15_tw2h4_c4_0.7_0.5``
     - 0.808 (ff_cold, 125 C)
     - 0.984
     - 4.391
     - 0.4680
     - 0.4096
   * - ``i4w15_tw2h4_c4_0.8_0.5``
     - 0.807 (ff_cold, 125 C)
     - 0.983
     - 4.391
     - 0.4743
     - 0.4157
   * - ``i4w15_tw2h4_c4_0.9_0.5``
     - 0.806 (ff_cold, 125 C)
     - 0.982
     - 4.391
     - 0.4806
     - 0.4218

The kick of ``t1h1``, the first drawn sizing, was its upward part: the halves' short clkb and drive wiring brought the compensation's charge ahead of the pair's draw. Weaker second stages (``h2``, ``h4``) and narrower compensation slowed and shrank it. The delay at ss and -40 C did not move with the drive, as the drive is off the decision's path. Only the tail moved it: 4.879 ns with 1 um, 4.549 ns with 1.5 um and 4.391 ns with 2 um. A wider tail draws the pair's charge faster, so the downward dip grew to 0.6 to 0.69 mV with 1.5 um and about 0.8 mV with 2 um, whatever the compensation's width. The chosen ``i4w15_tw1.5h2_c4_0.7_0.5`` keeps the kick under its 0.75 mV target with the most margin of the 1.5 um tails. ``tw1.5h4`` would save 5 fJ at ff and 125 C, but its kick at vdd/2 +- 0.1 V is 0.035 mV higher, 0.870 mV against the 0.88 mV limit.


The figures of drawing 3 with these sizes are in ``doc/comparator_sizing.rst`` (Figures and margins), and the targets that no candidate reached in its section Design targets not reached.

How the sizing was found
------------------------

The base candidate is the plan's first guess: an input pair of 4 x 1/0.5, a tail of 4 x 1/0.15, and compensation of 2 x 1/0.5 on the clock itself. Its kickback was 0.702 mV in clocked operation, but 40 samples at tt gave a sigma of 5.36 mV, past the target.

The offset comes from the input pair. On the base sizing, a 10 mV shift on the gate of one device at a time moved the trip point by 10.0 mV for M1, 1.0 mV for M3, 0.24 to 0.44 mV for M5 and no more than half a search step for S1, S3 and MC1 (``doc/comparator_systematic.rst``). Doubling the latch devices left the sigma at 5.25 mV, and doubling the input area brought it to 3.6 to 3.9 mV (``doc/comparator_sigma_tt.rst``). The sigma falls as 1/sqrt(WL), and the target wants about 3 um2 a device. In the kit's combined library, which sign-off loads, the only mismatch draw of nfet_01v8 is on vth0, times a size factor that grows as the finger gets shorter or narrower (hand calculation 2 below). Short fingers therefore cost more than their area suggests.

At WL = 3 um2 the uncompensated kick is 2.01 mV at ss_hot (candidate ``i4w15_t1s3_nocomp``). With the compensation on the clock the best size gave 1.06 mV (candidates ``i4w15_t1_clk_*``), about half of it, as the plan expects: the compensation devices give back their channel charge while clk passes 0.4 V, about 50 ps before the tail has pulled the input pair's sources down. Driving the compensation through two inverters moves its edge behind the pair's draw, and with the tail cut to one 1 um finger the pair draws its charge over the drive's edge instead of ahead of it. A larger pair (7 or 8 fingers of 1/0.5) did not come under 0.64 mV.

The drawn block's wiring slowed the drive, and the compensation was re-tuned on the extracted block (section After extraction). Its candidates, ``i4w15_t1s3``, ``t1s7``, ``t1s8``, ``t1s9`` and ``t1s10`` with compensation of 4 x 0.8/0.5 to 4 x 1.05/0.5, are in the table on their schematics as well.

The one-row ABBA pair needs an even finger count in each of two units. The six-finger pair of the search was therefore redrawn as four fingers of 1.5/0.5, which kept its sigma (4.03 to 4.10 mV over 40 samples against 4.47 to 4.54 mV for six fingers of 1/0.5). The static preamplifier of the plan was not evaluated, because the compensated StrongARM meets every target.

Every candidate tried is in the table below. Each figure is the worst over tt, ss_hot and ff_cold with its corner, from the clocked benches. The offset tables were written by these runs:

- ``python3 studies/comparator_sizing/run.py all --benches kickback,decision --table doc/comparator_candidates.rst``, the table below;
- ``python3 studies/comparator_sizing/run.py shift_M1 shift_M3 shift_M5 shift_S1 shift_S3 shift_MC1 base i4w15_t1s3_c4_1_0.5 i4w15_t1s5_c4_0.95_0.5 --benches offset --table doc/comparator_systematic.rst``, trip points without mismatch;
- ``python3 studies/comparator_sizing/run.py base in8 in4l1 latch2x --samples 40 --corner tt --benches offset --table doc/comparator_sigma_tt.rst``, 40 samples at tt;
- ``python3 studies/comparator_sizing/run.py in6_t1s3_c4_1_0.5 i4w15_t1s3_c4_1_0.5 --samples 40 --benches offset --table doc/comparator_sigma.rst``, 40 samples at every corner, 4.47 to 4.54 mV for the six-finger pair and 4.03 to 4.10 mV for the four-finger pair with the first compensation. The compensation moves no trip point by more than half a search step, and the chosen sizing's 40-sample figures are those of sign-off above.

.. include:: comparator_candidates.rst

