Comparator sizing
=================

The comparator is a StrongARM latch with output inverters and kickback compensation. The input pair M1 M2 discharges P and Q from the tail M0, the NMOS latch M3 M4 sits on P and Q under the PMOS latch M5 M6, and S1 to S4 reset P, Q, X and Y to vdd while clk is low. outp is X inverted and rises when inp is above inn. The compensation devices MC1 and MC2 are nfet_01v8 with their gates on inp and inn and their sources and drains on ``drive``, which is clk through two inverters (MB1, MB2). Every figure below was measured on the schematic ``designs/comparator/comparator.spice`` or on a candidate written by ``studies/comparator_sizing/candidates.py``, through the benches of ``signoff/comparator.toml``. No layout exists yet, so no figure here is extracted.

The kickback and energy benches measure an evaluate that follows one full clocked period. The first evaluate after the DC operating point starts with the tail node charged through leakage (0.710 V at ss and 125 C, against 0.455 V after one period), and it kicked less than the comparator does in the ADC. The offset search and the delay still start from the DC operating point.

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
     - 0.432 mV at ss_hot (tt 0.358, ff_cold 0.324)
     - 0.75 mV
     - 0.88 mV
     - 0.318 mV (42%)
     - (1)
   * - offset sigma
     - 3.93 mV at ss_hot, 400 samples
     - 4.9 mV
     - 6 mV
     - 0.97 mV (20%)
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
     - 1.334 ns at ss_hot
     -
     - 5 ns
     - 3.67 ns
     - (1)
   * - energy at 1.8 V
     - 0.2576 pJ at ss_hot
     -
     - 0.5 pJ
     - 0.242 pJ
     - (1)
   * - yield at 1.5 V
     - 1 in all 40 samples at every corner
     -
     - 0.95
     -
     - (3)

(1) ``python3 studies/comparator_sizing/run.py i4w15_t1s5_c4_0.95_0.5 --benches kickback,decision``, the candidate's row of the table below. The reset-phase excursion ``kick_reset_mv`` is 0.446 mV at ss_hot and is not part of the figure.

(2) ``signoff sim studies/comparator_sizing/study.toml offset --schematic -D candidate=i4w15_t1s5_c4_0.95_0.5 --samples 400 --at vdd=1.8``. The sigma was 3.88 mV at tt, 3.93 mV at ss_hot and 3.83 mV at ff_cold, and the means 0.18 to 0.20 mV, inside the standard error of 0.2 mV.

(3) ``signoff run signoff/comparator.toml``, the schematic items.

(4) The rows ``base`` and ``i4w15_t1s5_c4_0.95_0.5`` of ``doc/comparator_systematic.rst``, which has the runs without mismatch.

The smallest margin is the sigma target, 20%, then kickback, 42%. The 0.13 mV between the kickback target and its limit is kept for the extracted wiring of step 4. The extracted wiring can use the margin to the target as well.

Kickback in clocked operation
-----------------------------

The first kickback bench measured the first evaluate after the DC operating point. There the tail node had charged to 0.710 V through leakage at ss and 125 C, against 0.455 V before an edge in clocked operation, and the input pair's sources started higher. With one clocked period ahead of the measured edge, the sizing chosen then (``i4w15_t1s3_c4_1_0.5``, compensation 4 x 1/0.5) kicks 0.674 mV at ss_hot, 0.593 mV at tt and 0.525 mV at ff_cold, against 0.528, 0.456 and 0.411 mV on the first evaluate. The margin to the 0.75 mV target fell to 10%.

In the clocked state the compensation gives back more charge than the pair draws at first, and the evaluate peak is an upward step of inp (0.68 mV at ss_hot, against a downward dip of 0.40 mV). The compensation was re-tuned in that state:

- Narrower compensation alone balances the two. 4 x 0.9/0.5 gives 0.545 mV, but the minimum is sharp, and 5% more or less width gives 0.575 to 0.611 mV.
- A weaker second drive stage, one finger of each kind instead of two, slows the drive's edge so that the compensation returns its charge over the pair's draw. With 4 x 0.95/0.5 the worst corner is 0.432 mV, and 4 x 0.9/0.5 and 4 x 1/0.5 give 0.494 and 0.496 mV.
- Stronger or reordered drive stages (``i4w15_t1s2``, ``t1s6``, ``t1s7``) gave 0.536 to 0.601 mV at 4 x 0.9/0.5.

On the chosen sizing the upward step and the downward dip are within 0.03 mV of each other at tt and ss_hot, and the residual at the next rising edge is about 0.001 mV at every corner. Energy fell from 0.2696 pJ to 0.2576 pJ with the smaller second stage. The delay and the trip point do not depend on the compensation drive (table below and ``doc/comparator_systematic.rst``).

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

1. Kickback charge of M1 at ss and 125 C. The channel draws Cox W L (vdd/2 - Vth), the drain overlap cgdo W times the swing of P (1.8 V), and the source overlap cgso W times the swing of the tail node from its level before the edge. The script reads toxe, cgdo and cgso from the combined library that sign-off loads, and the tail level from a clocked transient of the schematic (0.455 V after one period, 0.710 V from the DC start). With toxe 4.148 nm (Cox 8.32 fF/um2), Vth 0.568 V at vgs = vdd/2, and cgdo = cgso = 0.236 fF/um, W = 6 um and L = 0.5 um give 8.28 fC, 2.55 fC and 0.65 fC, in all 11.48 fC or 2.30 mV on 5 pF. The clocked kickback bench gives 2.01 mV at ss_hot for the chosen pair without its compensation (candidate ``i4w15_t1s3_nocomp``), 12% under the hand figure. The hand figure leaves out the charge that the latch and the gate-bulk capacitance keep, and the bench's peak comes before the pair has drawn all of it.
2. Pair sigma of M1 from the kit's mismatch expression. The combined library draws each nfet_01v8 finger's vth0 with 3.356 mV um / sqrt(w l) times the factor (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999), 1.357 for 1.5/0.5 fingers, and has no other mismatch term. Four fingers halve the finger's 5.26 mV and the difference of two devices multiplies it by sqrt(2), 3.72 mV. A tt_mm Monte Carlo of 400 diode-connected M1 pairs gave 4.02 mV at the current of vgs = vdd/2 (106 uA) and 4.00 mV at 20 uA, 8% above the hand figure, which is more than the 3.5% scatter of 400 pairs. The runs here do not explain the rest. The comparator's 400-sample sigma is 3.93 mV, the pair's own, and the latch and the switches add little.

Run time and the CI budget
--------------------------

On this machine (8 cores), one offset sample, 13 search transients and two at the overdrive, took 3.5 s of one core at 1.8 V and 2.4 s at 1.5 V (the yield sample), of which 0.4 s is reading the models. ``signoff run signoff/comparator.toml`` took 3 min 47 s, 19 min of CPU: the spec check 73 s and the three faults 153 s. CI runs the 40 samples at three corners at both supplies (240 offset runs), and the faults add 240 more (120 for output on P, which still searches every step, and 120 for half input width). On a 2-core machine that is about 10 minutes, with the library's run and the tests beside it, inside the 60 minutes.

Not run
-------

- No extracted netlist: the layout comes in step 4, and every row stays listed until then.
- The 400-sample runs were made at 1.8 V only. The yield at 1.5 V rests on the 40 samples of CI.
- The static preamplifier, because the compensated StrongARM meets every target.
