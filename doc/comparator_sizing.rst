Comparator sizing
=================

The comparator is a StrongARM latch with output inverters and kickback compensation. The input pair M1 M2 discharges P and Q from the tail M0, the NMOS latch M3 M4 sits on P and Q under the PMOS latch M5 M6, and S1 to S4 reset P, Q, X and Y to vdd while clk is low. outp is X inverted and rises when inp is above inn. The compensation devices MC1 and MC2 are nfet_01v8 with their gates on inp and inn and their sources and drains on ``drive``, which is clk through two inverters (MB1, MB2). Every figure below was measured on the schematic ``designs/comparator/comparator.spice`` or on a candidate written by ``studies/comparator_sizing/candidates.py``, through the benches of ``signoff/comparator.toml``. The figures up to the section After extraction are from the schematic. That section gives the figures of the drawn block ``designs/comparator/layout.py`` after Magic's extraction, from sign-off, and the re-tune of the compensation on the extracted block.

The kickback and energy benches measure an evaluate that follows one full clocked period. The first evaluate after the DC operating point starts with the tail node charged through leakage (0.714 V at ss and 125 C, against 0.454 V after one period), and it kicked less than the comparator does in the ADC. The offset search and the delay still start from the DC operating point.

Chosen sizes
------------

The chosen candidate is ``i4w15_tw1.5h2_c4_0.7_0.5``, re-tuned on the extracted compact block of step 6 (section The compact redraw) from ``i4w15_t1s8_c4_0.9_0.5``, which the first drawing had been re-tuned to (section After extraction). ``tests/test_comparator.py`` holds the schematic to it instance by instance. The sections up to The compact redraw give the figures of the earlier sizings as they were run.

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
     - 1 x 1.5/0.15
     - 1 um in the first drawing; 1.5 um in the compact one for the delay at ss and -40 C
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
     - 4 x 0.7/0.5
     - gate on inp or inn, source and drain on drive
   * - MB1 first drive inverter
     - nfet, pfet
     - 2 x 0.5/0.15, 2 x 1/0.15
     - clk to clkb, drawn as two one-finger halves, one each side of the axis
   * - MB2 second drive inverter
     - nfet, pfet
     - 2 x 0.42/0.15, 2 x 0.5/0.15
     - clkb to drive, two halves of the narrowest widths, which slow the drive's edge and cost the least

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
- Delay rose from 1.36 to 2.28 ns, and ff_cold is the slowest corner by 0.02 ns. The shares of the wiring's load on X and Y and of the trip point's shift, which puts one polarity of the bench's 1 mV input 0.6 mV from the trip point, were not separated by a run.

Wiring and energy by net
~~~~~~~~~~~~~~~~~~~~~~~~

``python3 studies/comparator_sizing/wiring.py`` runs ``signoff sim`` with ``studies/comparator_sizing/wiring.toml`` at tt and 1.8 V. Sign-off extracts ``build/gds/comparator.gds`` and runs two benches on the extracted netlist: the decision bench, and the wiring bench, which is the same script with ``--bench``. The wiring bench drives the block as the decision bench does (the same clock, inputs 0.5 mV above and below vdd/2 in both polarities, 10 fF on each output) for two clocked periods, and reads every figure over the second period, 22 to 42 ns. The run takes about 10 s.

- A net's wiring is the sum of every extracted capacitor between the net and any other net, vdd and vss included.
- Its swing is the greatest less the least voltage from 22 to 42 ns, in each polarity ("up" is inp above inn).
- Its energy a period is wiring times swing times vdd, the energy of a net charged through its swing from vdd once a period. The swing is the mean of the two polarities, because X and Y (and the outputs) fall fully in one and partly in the other.

The capacitance between two nets that both switch is counted on each of them, so the energy column is a budget by net and does not add up to the block's energy. ``python3 studies/comparator_sizing/wiring.py`` on the drawing of 54d2a90 gave:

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

For the energy by group, the script rewrites the extracted subcircuit so that each group's devices take their vdd terminals (drain or source, and body) from a supply source of its own. Devices are told apart by their terminal nets, so the reading holds for any drawing that keeps the net names:

- the reset switches S1 to S4, with the gate on clk, one diffusion on vdd and the other on p, q, x or y,
- the clkb inverter MB1, with the gate on clk and a diffusion on clkb,
- the drive inverter MB2, with the gate on clkb and a diffusion on drive,
- the output inverters, with the gate on x or y and a diffusion on outp or outn,
- the PMOS latch M5, M6, with the gate on x or y and a diffusion on the other.

A device on vdd that fits none of these stops the script, unless all its terminals are on vdd. The wiring capacitors to vdd stay on the bench's own vdd source. The clock is split into two identical sources, one on the gates and one on the extracted capacitors of clk, which leaves every node voltage as it was. The drive terminals of MC1 and MC2 sit behind a 0 V source. A group's energy is vdd times the charge its source gives from 22 to 42 ns. As in the decision bench, the clock's charge is counted from 22 to 32 ns only, up to its falling ramp, and so is the share of MC1 and MC2. Same drawing and run:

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

After the redraw
^^^^^^^^^^^^^^^^

``python3 studies/comparator_sizing/wiring.py`` on the compact block of step 6 (sizing ``i4w15_tw1.5h2_c4_0.7_0.5``, the drawing of this commit), at tt and 1.8 V. The last columns give the old wiring and the share of it that is left:

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 14 14 14

   * - net
     - wiring (fF)
     - swing up / down (V)
     - energy (fJ)
     - before (fF)
     - after / before
   * - clk
     - 11.31
     - 1.800 / 1.800
     - 36.6, from the clock
     - 13.86
     - 0.82
   * - drive
     - 7.67
     - 1.879 / 1.879
     - 25.9
     - 9.19
     - 0.83
   * - x, y
     - 7.53, 7.54
     - 1.972 / 0.982, 0.972 / 1.973
     - 20.0, 20.0
     - 8.12, 8.13
     - 0.93
   * - p, q
     - 5.67, 5.67
     - 2.019 / 2.014, 2.012 / 2.017
     - 20.6, 20.6
     - 5.73, 5.73
     - 0.99
   * - clkb
     - 6.00
     - 1.917 / 1.917
     - 20.7
     - 5.81
     - 1.03
   * - t
     - 5.71
     - 0.438 / 0.438
     - 4.5
     - 5.48
     - 1.04
   * - inp, inn
     - 7.39, 7.70
     - 0 / 0
     - 0, held by the sources
     - 6.05, 6.49
     - 1.22, 1.19
   * - outp, outn
     - 3.23, 3.23
     - 1.835 / 0.076, 0.069 / 1.835
     - 5.6, 5.5
     - 3.29, 2.53
     -

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - group
     - up (fJ)
     - down (fJ)
     - before, down (fJ)
   * - reset switches S1 to S4
     - 134.1
     - 134.2
     - 135.3
   * - drive inverter MB2
     - 77.7
     - 77.7
     - 91.6
   * - of it, charging MC1 and MC2
     - 40.6
     - 40.6
     - 51.0
   * - output inverters with their 10 fF loads
     - 53.3
     - 53.9
     - 53.5
   * - clkb inverter MB1
     - 40.0
     - 40.0
     - 38.6
   * - PMOS latch M5, M6
     - 34.1
     - 35.2
     - 37.7
   * - clk wiring, from the clock
     - 39.9
     - 39.9
     - 48.3
   * - clock's gate load, from the clock
     - 26.2
     - 26.2
     - 30.2
   * - sum from vdd
     - 339.2
     - 341.0
     - 356.6
   * - sum with the clock
     - 405.3
     - 407.1
     - 435.1

The decision bench of the same run printed ``energy_pj`` = 0.4066 pJ and ``energy_vdd_pj`` = 0.3411 pJ. The worse polarity of the groups gives 0.4071 pJ (+0.4 fJ, +0.11%) and 0.3410 pJ (-0.1 fJ). The block saves 28 fJ at tt: 14 fJ in the drive inverter (10 fJ of it the smaller MC1 and MC2), 12 fJ in the clock and 4 fJ in the PMOS latch. The reset switches, a third of the budget, recharge P, Q, X and Y, whose devices the redraw did not change. The section The compact redraw explains why the wiring shrank by so little.

The compact redraw
------------------

The first drawing (23.06 x 34.545 um) left 54% of the area inside its rings empty. Its drive inverters and the clkb and drive channels sat on the left only, out to -10.5 um, while the rings stayed symmetric, and the clock came in from the left edge. Step 6 redrew it. The block is now 11.66 x 33.96 um, 395.97 um2 against the 400 um2 stretch row, and every instance is on the axis or has a mirrored twin, so the mirror entry of the description names no exception.

Floorplan, bottom to top:

- An island of its own n-well and n+ ring holds the PMOS halves of both drive inverters, one half each side of the axis, under the compensation pair. clkb and drive then run a few um instead of the block's height.
- The NMOS region holds the compensation pair, then the tail with the NMOS halves of both drive inverters beside it, then the input pair, then the NMOS latch with the output inverters' NMOS devices beside it (flipped, so that their source track continues the latch's lower bulk track).
- The PMOS region holds the PMOS latch with the output inverters' PMOS devices beside it, then one row of the four reset switches (S3 and S4 mirrored, so that their drains face the X and Y risers).
- The clock enters at the bottom on the axis, climbs the axis over the island and the compensation pair to the tail's gate, and a met3 channel each side carries it from the tail's gate to the reset switches. Both halves see the same path.
- clkb is joined across the axis on met1 in the tail row, under the input risers, and drive joins the compensation pair's tracks on both sides.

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
     - see Figures after the redraw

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

The kick of ``t1h1``, the first drawn sizing, was its upward part: the halves' short clkb and drive wiring brought the compensation's charge ahead of the pair's draw. Weaker second stages (``h2``, ``h4``) and narrower compensation slowed and shrank it. The delay at ss and -40 C did not move with the drive, as the drive is off the decision's path. Only the tail moved it: 4.879 ns with 1 um, 4.549 ns with 1.5 um and 4.391 ns with 2 um. A wider tail draws the pair's charge faster, so the downward dip grew to 0.6 to 0.69 mV with 1.5 um and about 0.8 mV with 2 um, whatever the compensation's width. The chosen ``i4w15_tw1.5h2_c4_0.7_0.5`` keeps the kick under its 0.75 mV target with the most margin of the 1.5 um tails, and ``tw1.5h4`` would save 5 fJ at ff and 125 C for 0.035 mV more of the common-mode kick, which stands at 0.870 mV against 0.88 mV.

Figures after the redraw
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/comparator.toml`` on drawing 3 ended in SIGNOFF PASS (7 min 55 s wall and 1200 s CPU with ``-j 4``), with every binding row met at every corner and crossing. The crossing rows, at -40 C and 125 C of each process corner, in the order tt / ss / ff:

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - row
     - -40 C
     - 125 C
     - worst against limit
   * - kickback_crossings (mV)
     - 0.594 / 0.575 / 0.597
     - 0.685 / 0.672 / 0.686
     - 0.686 of 0.88 (22% margin)
   * - delay_crossings at 1.5 V (ns)
     - 2.978 / 4.529 / 2.012
     - 1.489 / 1.887 / 1.202
     - 4.529 of 5 (9% margin)
   * - energy_crossings at 1.8 V (pJ)
     - 0.388 / 0.387 / 0.391
     - 0.441 / 0.432 / 0.467
     - 0.467 of 0.5 (7% margin)

Systematic offset
~~~~~~~~~~~~~~~~~

The balance report (``make balance``, with the sensitivity tables run again on the new sizing and, for the loaded one, the new drawing's symmetric wiring) estimates -0.084 / -0.086 / -0.086 mV at tt / ss_hot / ff_cold, against -0.394 / -0.437 / -0.362 mV for the first drawing. ``signoff sim studies/comparator_sizing/extracted.toml trip_clocked trip -j 3`` searches the extracted block's trip point without mismatch to 0.4 uV. On the evaluate that follows a full clocked period (``trip_clocked.sp``) it is -0.113 / -0.118 / -0.105 mV, and on the first evaluate after the DC operating point (``trip.sp``) it is -0.084 / -0.086 / -0.085 mV, the report's figures. The clocked figure is 0.02 to 0.03 mV more negative, as the first drawing's was, and both are inside the 0.30 mV target at every corner. The mirror halves are now drawn alike, so what remains is the latch's own asymmetry: the NMOS and PMOS latches route X's cross connection on met1 and Y's on met2.

Wiring against its floor
~~~~~~~~~~~~~~~~~~~~~~~~

The redraw did not halve the wiring of clk, drive, x, y, p, q and clkb. ``python3 studies/comparator_sizing/floor.py --extracted build/extracted/comparator.spice`` extracts each of the block's primitives alone with Magic, its tracks labelled with their block nets, and sums each net's capacitance inside the primitives. The whole block, flattened and relabelled the same way, reproduces the sign-off extraction to 0.000 fF. Values in fF:

.. list-table::
   :header-rows: 1
   :widths: 12 18 14 14 14 28

   * - net
     - inside the primitives
     - block
     - top level
     - half of the old
     - top level left for half
   * - clk
     - 2.37
     - 11.31
     - 8.93
     - 6.95
     - 4.58, a cut of 49%
   * - drive
     - 3.10
     - 7.67
     - 4.57
     - 4.60
     - 1.50, a cut of 67%
   * - x, y
     - 3.71, 3.72
     - 7.53, 7.54
     - 3.82
     - 4.05
     - 0.34, a cut of 91%
   * - p, q
     - 2.88, 2.86
     - 5.67
     - 2.80
     - 2.85
     - none
   * - clkb
     - 1.87
     - 6.00
     - 4.14
     - 2.90
     - 1.03, a cut of 75%

Half of the old figure is out of reach for P and Q, whose primitives alone hold 2.88 fF against 2.85 fF (mostly the input pair's full-width drain track, 1.93 fF, with 1.03 fF of it to the source track t beside it), and for X and Y, which would keep 0.34 fF to join two latches, a reset switch and two inverters. The primitives' figures are good to about 0.2 fF, as neighbours in the block take up some fringe. clk, drive and clkb keep most of their wiring at the top level: the clock's met3 channels over the block's height, and the clkb and drive links between the tail row and the island. The pair's tracks span the whole row so that the two devices see the same wiring. Shorter tracks, or the pair split into two rows, are changes to the primitives and stay for a later step.

Ten seed sets after the redraw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/comparator.toml offset --samples 40 --seed S --at vdd=1.8 -j 4``, for S from 1 to 10, on the extraction of drawing 3, drawing the samples of seeds S0001 to S0040 as on the first drawing. Each set's mean and sigma of the trip point, in mV:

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
     - -0.11 / 3.46
     - -0.12 / 3.55
     - -0.12 / 3.39
   * - 2
     - 20001 to 20040
     - -0.48 / 4.59
     - -0.48 / 4.66
     - -0.48 / 4.52
   * - 3
     - 30001 to 30040
     - +0.24 / 3.91
     - +0.27 / 3.98
     - +0.21 / 3.82
   * - 4
     - 40001 to 40040
     - -0.71 / 4.93
     - -0.71 / 5.09
     - -0.70 / 4.75
   * - 5
     - 50001 to 50040
     - -0.45 / 4.10
     - -0.48 / 4.23
     - -0.43 / 3.97
   * - 6
     - 60001 to 60040
     - -0.17 / 4.74
     - -0.17 / 4.88
     - -0.16 / 4.65
   * - 7
     - 70001 to 70040
     - -0.71 / 3.87
     - -0.69 / 4.01
     - -0.70 / 3.77
   * - 8
     - 80001 to 80040
     - -0.20 / 4.78
     - -0.18 / 4.85
     - -0.22 / 4.71
   * - 9
     - 90001 to 90040
     - +0.47 / 4.20
     - +0.50 / 4.29
     - +0.47 / 4.11
   * - 10
     - 100001 to 100040
     - -0.05 / 4.43
     - -0.07 / 4.48
     - -0.03 / 4.40

Every set meets both rows at every corner: the means lie from -0.71 to +0.50 mV against +-2 mV, and the sigmas from 3.39 to 5.09 mV against 6 mV. Over all 400 samples the mean is -0.217 / -0.213 / -0.215 mV and the sigma 4.29 / 4.39 / 4.20 mV at tt / ss_hot / ff_cold, against 4.26 / 4.33 / 4.18 mV on the first drawing. The compact block keeps the first drawing's spread and moves its mean by about +0.2 mV, the change of its systematic offset. Sign-off's own 40 samples (seeds 1 to 40) gave sigmas of 4.73 to 4.93 mV, inside the spread of the sets.

The yield at 1.5 V was run on one set of new seeds, ``signoff sim signoff/comparator.toml offset --samples 40 --seed 11 --at vdd=1.5 -j 4`` (seeds 110001 to 110040, which neither sign-off nor the sets above draw). Every sample at every corner lies within +-20 mV (the widest -7.08 mV, at ss_hot) with a delay of at most 2.12 ns at 1 mV past its trip point, so the yield is 1 at tt, ss_hot and ff_cold against 0.95.

Wire resistance
~~~~~~~~~~~~~~~

``signoff run signoff/comparator_rc.toml -j 4`` is ``signoff/comparator.toml`` with ``parasitics = "rc"`` on the cell, so that Magic extracts the wire resistance (1289 resistors on drawing 3) as well as the capacitance. It took 1 h 6 min 42 s and 9550 s of CPU with ``-j 4`` (``/usr/bin/time -v``; spec check 1356 s, faults 2646 s), eight times the CPU of the run without resistance. CI on two cores would need about 83 minutes with it (the 1549 s of CPU of the CI run below, less 1200 s for the sign-off without resistance, plus 9615 s), past the 45 minutes under which sign-off would take resistance from now on. It ended in SIGNOFF FAIL:

- The kick falls to 0.500 / 0.564 / 0.509 mV at tt / ss_hot / ff_cold (0.555 mV at most over the crossings), as resistance slows the edges.
- The delay at 1.5 V is 2.289 / 2.174 / 2.405 ns, and at ss and -40 C 5.100 ns, past the 5 ns of delay_crossings.
- The 40-sample means move from about -0.35 mV to -1.27 / -1.18 / -1.35 mV at 1.8 V, with sigmas of 4.72 / 4.84 / 4.62 mV, and the yield at 1.5 V stays 1.
- At tt and ff_cold, and at tt and 125 C and ff and -40 C and 125 C, the decision bench finds the wrong output winning for one polarity of its 1 mV input, so it prints no energy, as on the first drawing. At ss_hot the energy is 0.4545 pJ.

``signoff sim studies/comparator_sizing/extracted_rc.toml trip_clocked -j 3`` gives the clocked trip point without mismatch with resistance: -1.037 / -0.966 / -1.097 mV, against -0.113 / -0.118 / -0.105 mV with capacitance alone. The first drawing moved by the same 0.93 mV (-1.318 against -0.388 mV at tt), although every top-level route of the compact block is mirrored and its clock reaches both halves along one path. The cause is inside the primitives. In copies of the tt run deck, the resistors of one net or one mirrored pair of nets were set to 1 mOhm at a time (``cells.spice`` of ``trip_clocked/tt``), and the clocked trip point became:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - resistors set to 1 mOhm
     - trip point (mV)
     - change (mV)
   * - none
     - -1.037
     -
   * - t
     - -0.377
     - +0.660
   * - inp and inn
     - -0.879
     - +0.159
   * - p and q
     - -1.014
     - +0.024
   * - vss
     - -1.127
     - -0.090
   * - x and y, clk, clkb, drive, outp and outn
     - -1.037 to -1.040
     - under 0.003

Two thirds of the shift is the tail node t: the input pair is one ABBA row whose source tracks are fed on the axis, where the B units sit, while the A units sit at the row's ends, so the two devices' sources see different resistance to the tail. The runs here do not tell the sign of each part. A sixth is the gates, whose tracks are fed from the inp and inn risers 1.2 um each side of the axis, again nearer B's units than A's. Both are set by the pair primitive's one-row drawing and its feed points, not by the block's routes. Feeding t and the gate tracks at the A/B unit boundaries, or drawing the pair in two rows (abba/baab), would balance them. Both are changes to the primitive or to the pair's place in the rows that this step did not make, so the 0.30 mV target of the systematic offset is not reached with resistance: best -0.966 mV at ss_hot on drawing 3, against -1.318 mV at tt on the first drawing. Sign-off therefore keeps capacitance only, and ``signoff/comparator_rc.toml`` stays as the record of this run.

Design targets not reached
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every binding row is met. Three design targets of step 6 are not, each after the three drawings above and the re-tune:

- Delay at 1.5 V at most 4.0 ns at every corner and crossing: best 4.391 ns (``tw2h2``, whose kick of 0.793 mV misses its own target), chosen 4.529 ns at ss and -40 C. The first drawing gave 5.110 ns. The delay at slow and cold is set by the tail's current and by P, Q, X and Y, whose capacitance is mostly the devices' own and the primitives' tracks. A faster block needs a larger tail with a stronger compensation, or a faster latch, on the schematic first.
- Energy at most 0.40 pJ at every corner and crossing: best 0.4641 pJ (``tw1.5h4_c4_0.7_0.5``), chosen 0.4667 pJ at ff and 125 C, and 0.4066 pJ at tt. The first drawing gave 0.5088 pJ. A third of the energy is the reset switches' recharge of P, Q, X and Y and an eighth is the output inverters with their 10 fF loads, neither of which the drawing sets.
- Wiring at most half of the first drawing's on clk, drive, x, y, p, q and clkb: 0.82, 0.83, 0.93, 0.99 and 1.03 of it, with the floor above.
- Systematic offset within 0.30 mV with wire resistance: best -0.966 mV (ss_hot, drawing 3), against -1.318 mV (tt) on the first drawing, with the cause in the input pair's drawing (section Wire resistance).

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

After the compact redraw of step 6, ``signoff run signoff/comparator.toml -j 4`` took 7 min 55 s and 1200 s of CPU (spec check 159 s, faults 315 s, with other runs on the machine). A clean clone of main at ec061a7 with shared/ beside it ran ``HOME=$(mktemp -d) CI=true bash .ci/run`` under ``taskset -c 6,7``: green in 14 min 21 s with 1549 s of CPU, pytest 4 min 11 s for 755 tests. That is 24% of the 60 minutes.

Not run
-------

- Sign-off extracts capacitance only. Wire resistance was run once on the compact block (section Wire resistance), and its offset is not mended.
- The 400-sample runs were made at 1.8 V only. The yield at 1.5 V rests on the 40 samples of CI and one set of 40 new seeds.
- The static preamplifier, because the compensated StrongARM meets every target.
