Comparator sizing
=================

The comparator is a StrongARM latch with output inverters and kickback compensation. The input pair M1 M2 discharges P and Q from the tail M0, the NMOS latch M3 M4 sits on P and Q under the PMOS latch M5 M6, and S1 to S4 reset P, Q, X and Y to vdd while clk is low. outp is X inverted and rises when inp is above inn. The compensation devices MC1 and MC2 are nfet_01v8 with their gates on inp and inn and their sources and drains on ``drive``, which is clk through two inverters (MB1, MB2). Every figure below was measured on the schematic ``designs/comparator/comparator.spice`` or on a candidate written by ``studies/comparator_sizing/candidates.py``, through the benches of ``signoff/comparator.toml``. The figures up to the section After extraction are from the schematic. That section gives the figures of the drawn block ``designs/comparator/layout.py`` after Magic's extraction, from sign-off, and the re-tune of the compensation on the extracted block.

The kickback and energy benches measure an evaluate that follows one full clocked period. The first evaluate after the DC operating point starts with the tail node charged through leakage (0.714 V at ss and 125 C, against 0.454 V after one period), and it kicked less than the comparator does in the ADC. The offset search and the delay still start from the DC operating point.

Chosen sizes
------------

The chosen candidate is ``i4w15_t1s8_c4_0.9_0.5``, re-tuned on the extracted block from ``i4w15_t1s5_c4_0.95_0.5`` (section After extraction). ``tests/test_comparator.py`` holds the schematic to it instance by instance.

.. list-table::
   :header-rows: 1
   :widths: 30 12 22 36

   * - device
     - kind
     - fingers x w/l (um)
     - note
   * - M1, M2 input pair
     - nfet
     - 4 x 1.5/0.5
     - WL = 3 um2 a device, two units of two fingers in one ABBA row
   * - M0 tail
     - nfet
     - 1 x 1/0.15
     - small, so that the pair draws its charge over the drive's edge
   * - M3, M4 latch
     - nfet
     - 2 x 1/0.15
     - sources on P and Q
   * - M5, M6 latch
     - pfet
     - 2 x 1/0.15
     -
   * - S1 to S4 reset
     - pfet
     - 1 x 0.5/0.15
     -
   * - MIN1, MIN2 and MIP1, MIP2 output inverters
     - nfet, pfet
     - 1 x 0.5/0.15, 1 x 1/0.15
     - 10 fF load each
   * - MC1, MC2 compensation
     - nfet
     - 4 x 0.9/0.5
     - gate on inp or inn, source and drain on drive
   * - MB1 first drive inverter
     - nfet, pfet
     - 3 x 0.5/0.15, 3 x 1/0.15
     - clk to clkb, three fingers for the drawn wiring of clkb
   * - MB2 second drive inverter
     - nfet, pfet
     - 1 x 0.5/0.15, 1 x 1/0.15
     - clkb to drive, one finger each to slow the drive's edge

Figures and margins
-------------------

The design targets come from the Budgets section of the plan. The sigma target is checked on 400 samples, and every other figure is the worst of the three corners.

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

Hand calculation 1 was run again on the new schematic (``kick_charge`` of ``hand.py``). The tail node now sits at 0.454 V after one period and 0.714 V from the DC start, against 0.455 and 0.710 V. The 40-sample rows (3) and the tables ``doc/comparator_sigma.rst`` and ``doc/comparator_sigma_tt.rst`` were not run again and are without the dummies.

After extraction
----------------

``make views`` draws the block (``designs/comparator/layout.py``), and ``signoff run signoff/comparator.toml`` extracts it with Magic, capacitance only, and runs every row on the extracted netlist. The run of 25 December 2026 on the chosen sizing ended in SIGNOFF PASS, with every binding row met at every corner and the four faults passing:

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

``signoff sim signoff/comparator.toml offset --samples 40 --seed S --at vdd=1.8 -j 4``, for S from 1 to 10, on the chosen block's extraction. Seed S draws the samples of seeds S0001 to S0040, none of which sign-off's own 1 to 40 share. Each set's mean and sigma of the trip point, in mV, at tt / ss_hot / ff_cold:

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
- Delay rose from 1.36 to 2.28 ns, and ff_cold is the slowest corner by 0.02 ns. The shares of the wiring's load on X and Y and of the trip point's shift, which puts one polarity of the bench's 1 mV input 0.6 mV from the trip point, were not separated by a run.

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

Hand calculations
-----------------

``python3 studies/comparator_sizing/hand.py`` prints both.

1. Kickback charge of M1 at ss and 125 C. The channel draws Cox W L (vdd/2 - Vth), the drain overlap cgdo W times the swing of P (1.8 V), and the source overlap cgso W times the swing of the tail node from its level before the edge. The script reads toxe, cgdo and cgso from the combined library that sign-off loads, and the tail level from a clocked transient of the schematic (0.454 V after one period, 0.714 V from the DC start). With toxe 4.148 nm (Cox 8.32 fF/um2), Vth 0.568 V at vgs = vdd/2, and cgdo = cgso = 0.236 fF/um, W = 6 um and L = 0.5 um give 8.28 fC, 2.55 fC and 0.64 fC, in all 11.47 fC or 2.30 mV on 5 pF. The clocked kickback bench gives 2.01 mV at ss_hot for the chosen pair without its compensation (candidate ``i4w15_t1s3_nocomp``), 12% under the hand figure. The hand figure leaves out the charge that the latch and the gate-bulk capacitance keep, and the bench's peak comes before the pair has drawn all of it.
2. Pair sigma of M1 from the kit's mismatch expression. The combined library draws each nfet_01v8 finger's vth0 with 3.356 mV um / sqrt(w l) times the factor (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999), 1.357 for 1.5/0.5 fingers, and has no other mismatch term. Four fingers halve the finger's 5.26 mV and the difference of two devices multiplies it by sqrt(2), 3.72 mV. A tt_mm Monte Carlo of 400 diode-connected M1 pairs gave 4.02 mV at the current of vgs = vdd/2 (106 uA) and 4.00 mV at 20 uA, 8% above the hand figure, which is more than the 3.5% scatter of 400 pairs. The runs here do not explain the rest. The comparator's 400-sample sigma is 4.12 mV (3.92 mV with the draws of the run before the dummies), close to the pair's own, and the latch and the switches add little.

Run time and the CI budget
--------------------------

On this machine (8 cores), one extracted offset sample of the chosen block, 13 search transients and two at the overdrive, took 2.4 s on one core at 1.8 V (2.17 s user, 0.21 s system) and 1.9 s at 1.5 V, the yield sample (``taskset -c 7 ngspice -b run.sp`` under ``/usr/bin/time`` in a copy of ``build/signoff/comparator/spec/offset/tt_sample_1`` and ``tt_vdd_1.5_sample_1``). The first drawn block's samples had taken 3.7 s and 2.8 s in the same way on an earlier boot of this machine; the runs here do not tell the machine's share of that difference from the netlist's.

``signoff run signoff/comparator.toml -j 4`` on the chosen block took 6 min 11 s and 948 s of CPU (``/usr/bin/time -v``, with other study runs on the machine): the spec check 135 s and the four faults 235 s. CI runs the 40 samples at three corners at both supplies (240 offset runs), and the faults add 240 more.

A clean clone of main at 32ff638 with shared/ beside it ran ``HOME=$(mktemp -d) CI=true bash .ci/run`` under ``taskset -c 0,1``, so on two cores of this machine: green in 12 min 47 s, with 1433 s of CPU (``/usr/bin/time -v``, 186% of a core). pytest took 4 min 7 s, the comparator's spec check 245 s and its faults 241 s, and the library's sign-off under half a minute. That is 21% of the 60 minutes that CI allows on a 2-core machine.

Not run
-------

- Resistance is not extracted: sign-off extracts capacitance only, and wire resistance is left out.
- The ten seed sets were run at 1.8 V only, for the mean and sigma rows; the yield at 1.5 V rests on sign-off's 40 samples.
- The 400-sample runs were made at 1.8 V only. The yield at 1.5 V rests on the 40 samples of CI.
- The static preamplifier, because the compensated StrongARM meets every target.
