Comparator sizing
=================

The comparator is a StrongARM latch with output inverters and kickback compensation. The input pair M1 M2 discharges P and Q from the tail M0, the NMOS latch M3 M4 sits on P and Q under the PMOS latch M5 M6, and S1 to S4 reset P, Q, X and Y to vdd while clk is low. outp is X inverted and rises when inp is above inn. The compensation devices MC1 and MC2 are nfet_01v8 with their gates on inp and inn and their sources and drains on ``drive``, which is clk through two inverters (MB1, MB2). Every figure below was measured on the schematic ``designs/comparator/comparator.spice`` or on a candidate written by ``studies/comparator_sizing/candidates.py``, through the benches of ``signoff/comparator.toml``. The figures up to the section After extraction are from the schematic. That section gives the figures of the drawn block ``designs/comparator/layout.py`` after Magic's extraction, from sign-off.

The kickback and energy benches measure an evaluate that follows one full clocked period. The first evaluate after the DC operating point starts with the tail node charged through leakage (0.714 V at ss and 125 C, against 0.454 V after one period), and it kicked less than the comparator does in the ADC. The offset search and the delay still start from the DC operating point.

Chosen sizes
------------

The chosen candidate is ``i4w15_t1s5_c4_0.95_0.5``. ``tests/test_comparator.py`` holds the hand-written schematic to it instance by instance.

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
     - 4 x 0.95/0.5
     - gate on inp or inn, source and drain on drive
   * - MB1 first drive inverter
     - nfet, pfet
     - 2 x 0.5/0.15, 2 x 1/0.15
     - clk to clkb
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
     - 0.441 mV at ss_hot (tt 0.366, ff_cold 0.324)
     - 0.75 mV
     - 0.88 mV
     - 0.309 mV (41%)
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
     - within 0.049 mV, half a search step, at every corner
     - 0.45 mV
     -
     - 0.40 mV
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
     - 0.2609 pJ at ss_hot
     -
     - 0.5 pJ
     - 0.239 pJ
     - (1)
   * - yield at 1.5 V
     - 1 in all 40 samples at every corner
     -
     - 0.95
     -
     - (3)

(1) ``python3 studies/comparator_sizing/run.py i4w15_t1s5_c4_0.95_0.5 --benches kickback,decision``, the candidate's row of the table below. The reset-phase excursion ``kick_reset_mv`` is 0.444 mV at ss_hot and is not part of the figure.

(2) ``signoff sim studies/comparator_sizing/study.toml offset --schematic -D candidate=i4w15_t1s5_c4_0.95_0.5 --samples 400 --at vdd=1.8``. The sigma was 4.06 mV at tt, 4.12 mV at ss_hot and 4.00 mV at ff_cold, and the means 0.23 to 0.25 mV, about one standard error (0.2 mV).

(3) ``signoff run signoff/comparator.toml``, the schematic items, on the schematic before the row-end dummies.

(4) The rows ``base`` and ``i4w15_t1s5_c4_0.95_0.5`` of ``doc/comparator_systematic.rst``, which has the runs without mismatch.

The smallest margin is the sigma target, 16%, then kickback, 41%. The 0.13 mV between the kickback target and its limit was kept for the extracted wiring. After extraction the kickback rose by 0.26 mV at ss_hot, past that allowance (section After extraction).

Kickback in clocked operation
-----------------------------

The first kickback bench measured the first evaluate after the DC operating point. There the tail node had charged to 0.710 V through leakage at ss and 125 C, against 0.455 V before an edge in clocked operation, and the input pair's sources started higher. With one clocked period ahead of the measured edge and without the row-end dummies, the sizing chosen then (``i4w15_t1s3_c4_1_0.5``, compensation 4 x 1/0.5) kicked 0.674 mV at ss_hot, 0.593 mV at tt and 0.525 mV at ff_cold, against 0.528, 0.456 and 0.411 mV on the first evaluate. The margin to the 0.75 mV target fell to 10%.

In the clocked state the compensation gives back more charge than the pair draws at first, and the evaluate peak is an upward step of inp (0.68 mV at ss_hot, against a downward dip of 0.40 mV). The compensation was re-tuned in that state:

- Narrower compensation alone balances the two. 4 x 0.9/0.5 gives 0.552 mV, but the minimum is sharp, and 5% more or less width gives 0.573 to 0.618 mV.
- A weaker second drive stage, one finger of each kind instead of two, slows the drive's edge so that the compensation returns its charge over the pair's draw. With 4 x 0.95/0.5 the worst corner is 0.441 mV, and 4 x 0.9/0.5 and 4 x 1/0.5 give 0.492 and 0.505 mV.
- Stronger or reordered drive stages (``i4w15_t1s2``, ``t1s6``, ``t1s7``) gave 0.534 to 0.607 mV at 4 x 0.9/0.5.

On the chosen sizing the upward step and the downward dip are within 0.03 mV of each other at tt and ss_hot, and the residual at the next rising edge is about 0.001 mV at every corner. Energy fell from 0.2729 pJ to 0.2609 pJ with the smaller second stage. The delay and the trip point do not depend on the compensation drive (table below and ``doc/comparator_systematic.rst``).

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
     - 0.95/0.5
     - drive
   * - XMD3, XMD4
     - 1/0.15
     - p beside M3, q beside M4

The PMOS latch's dummies have every terminal on vdd. LVS drops them, and the schematic leaves them out. The fingers of M1, M2, MC1, MC2 and M3 to M6 now carry the junction figures of the drawn rows, where every inner strip is shared and only the last finger of a latch device has a full source strip. ``candidates.py`` writes the same dummies and figures for every candidate whose pairs have 4 or 8 fingers and whose latches have an even count. The 30 rows of the table below that this changes were run again, and the other rows are as before.

The chosen candidate's figures before and after the dummies, from runs (1), (2) and (4):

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

``make views`` draws the block (``designs/comparator/layout.py``), and ``signoff run signoff/comparator.toml`` extracts it with Magic, capacitance only, and runs every row on the extracted netlist. The run of 25 December 2026 ended in SIGNOFF PASS, with every binding row met at every corner:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 12 14

   * - row
     - extracted, tt / ss_hot / ff_cold
     - schematic, worst corner
     - limit
     - margin, extracted worst
   * - kickback
     - 0.705 / 0.701 / 0.704 mV
     - 0.441 mV at ss_hot
     - 0.88 mV
     - 0.175 mV (20%)
   * - offset mean, 40 samples
     - -0.676 / -0.728 / -0.642 mV
     - -0.471 mV at tt, before the dummies
     - +-2 mV
     - 1.27 mV
   * - offset sigma, 40 samples
     - 4.47 / 4.57 / 4.36 mV
     - 4.10 mV at ss_hot, before the dummies
     - 6 mV
     - 1.43 mV
   * - delay at 1.5 V
     - 2.247 / 2.243 / 2.270 ns
     - 1.362 ns at ss_hot
     - 5 ns
     - 2.73 ns
   * - energy at 1.8 V
     - 0.4396 / 0.4671 / 0.4226 pJ
     - 0.2609 pJ at ss_hot
     - 0.5 pJ
     - 0.033 pJ (7%)
   * - yield at 1.5 V
     - 1 / 1 / 1
     - 1
     - 0.95
     -

The area is 700.89 um2 against the 400 um2 stretch row, which is printed and gates nothing.

``signoff sim signoff/comparator.toml offset --samples 0`` gives the extracted trip point without mismatch: -0.342 mV at every corner, within the 0.45 mV target by 0.11 mV. The search steps by 0.049 mV, so the three corners sit in one step. The schematic's is within 0.049 mV, so the drawn wiring moves the trip point by about -0.34 mV, which is the shift of the 40-sample means as well.

Three figures moved more than the design allows for:

- Kickback rose by 0.26 to 0.38 mV. At ss_hot it moved 0.26 mV, twice the 0.13 mV kept for the wiring, and it lies within 0.05 mV at all three corners, where the schematic spreads from 0.324 to 0.441 mV. The margin to the limit is 20%, and the 0.75 mV target still holds.
- Energy rose by about 80%, to 0.467 pJ at ss_hot. The wiring of clk, clkb and drive, and the output nets, is charged each cycle, and the margin to the 0.5 pJ limit is 7%.
- Delay rose from 1.36 to 2.27 ns. ff_cold is now the slowest corner by 0.03 ns. The bench takes the slower of the two polarities, and one polarity of its 1 mV input lies only 0.66 mV past the drawn block's trip point. The shares of that and of the wiring's load in the rise were not separated by a run.

Step 4b brings the kickback back under the allowance and the systematic offset's cause into the balance report.

How the sizing was found
------------------------

The base candidate is the plan's first guess: an input pair of 4 x 1/0.5, a tail of 4 x 1/0.15, and compensation of 2 x 1/0.5 on the clock itself. Its kickback was 0.702 mV in clocked operation, but 40 samples at tt gave a sigma of 5.36 mV, past the target.

The offset comes from the input pair. On the base sizing, a 10 mV shift on the gate of one device at a time moved the trip point by 10.0 mV for M1, 1.0 mV for M3, 0.24 to 0.44 mV for M5 and no more than half a search step for S1, S3 and MC1 (``doc/comparator_systematic.rst``). Doubling the latch devices left the sigma at 5.25 mV, and doubling the input area brought it to 3.6 to 3.9 mV (``doc/comparator_sigma_tt.rst``). The sigma falls as 1/sqrt(WL), and the target wants about 3 um2 a device. In the kit's combined library, which sign-off loads, the only mismatch draw of nfet_01v8 is on vth0, times a size factor that grows as the finger gets shorter or narrower (hand calculation 2 below). Short fingers therefore cost more than their area suggests.

At WL = 3 um2 the uncompensated kick is 2.01 mV at ss_hot (candidate ``i4w15_t1s3_nocomp``). With the compensation on the clock the best size gave 1.06 mV (candidates ``i4w15_t1_clk_*``), about half of it, as the plan expects: the compensation devices give back their channel charge while clk passes 0.4 V, about 50 ps before the tail has pulled the input pair's sources down. Driving the compensation through two inverters moves its edge behind the pair's draw, and with the tail cut to one 1 um finger the pair draws its charge over the drive's edge instead of ahead of it. A larger pair (7 or 8 fingers of 1/0.5) did not come under 0.64 mV.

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

On this machine (8 cores), one extracted offset sample, 13 search transients and two at the overdrive, took 3.7 s on one core at 1.8 V and 2.8 s at 1.5 V (the yield sample), run with ngspice pinned to one core (``taskset -c 7 ngspice -b run.sp`` in a copy of ``build/signoff/comparator/spec/offset/tt_sample_1`` and ``tt_vdd_1.5_sample_1``). Unpinned, ngspice used 4.8 to 5.2 s of CPU over 2.7 to 3.0 s. The schematic sample took 3.5 s and 2.4 s.

``signoff run signoff/comparator.toml`` on the extracted block took 4 min 41 s and 1446 s of CPU (``/usr/bin/time -v``): the spec check 90 s and the four faults 190 s. CI runs the 40 samples at three corners at both supplies (240 offset runs), and the faults add 240 more (120 for output on P, which still searches every step, and 120 for half input width). On a 2-core machine the CPU time alone is about 12 minutes, with the library's run and the tests beside it, inside the 60 minutes.

Not run
-------

- Resistance is not extracted: sign-off extracts capacitance only, and wire resistance is left out.
- The extracted 40-sample sets were run with sign-off's seeds only. Ten seed sets are step 4b.
- The 400-sample runs were made at 1.8 V only. The yield at 1.5 V rests on the 40 samples of CI.
- The static preamplifier, because the compensated StrongARM meets every target.
