Comparator sizing
=================

The comparator is a StrongARM latch with output inverters and kickback compensation. The input pair M1 M2 discharges P and Q from the tail M0, the NMOS latch M3 M4 sits on P and Q under the PMOS latch M5 M6, and S1 to S4 reset P, Q, X and Y to vdd while clk is low. outp is X inverted and rises when inp is above inn. The compensation devices MC1 and MC2 are nfet_01v8 with their gates on inp and inn and their sources and drains on ``drive``, which is clk through two inverters (MB1, MB2).

The block is the compact drawing of step 6 (``designs/comparator/layout.py``, drawing 3 of the redraw), re-sized so that its rows hold with the kit's maximum wiring capacitance. Sign-off (``signoff run signoff/comparator.toml``) extracts it with Magic, capacitance only, and runs the benches of ``signoff/comparator.toml`` on the extracted netlist against the rows of ``signoff/comparator.limits.toml``. ``signoff/comparator_cmax.toml`` runs the same benches on the block extracted with the kit's maximum-capacitance style (section Maximum wiring capacitance). Every figure below is of the nominal extraction unless it says otherwise.

The kickback and energy benches measure an evaluate that follows one full clocked period, because the first evaluate after the DC operating point starts with the tail node charged through leakage and kicks less than the comparator does in the ADC. On the chosen schematic at ss and 125 C the tail node sits at 0.459 V after one period and at 0.716 V from the DC start (``kick_charge`` of ``studies/comparator_sizing/hand.py``). The offset search and the delay start from the DC operating point.

The candidates and drawings that led here are in ``doc/comparator_sizing_history.rst``, in the order the work was done, with every figure and run.

Chosen sizes
------------

The chosen candidate is ``i4w1.75l0.465_tw1.1h6_c4_0.7_0.5_slim``. It is ``i4w15_tw1.5h2_c4_0.7_0.5``, the re-tune on the extraction of the compact block (``doc/comparator_sizing_history.rst``, Re-tune on the extracted block), re-sized for the maximum wiring capacitance (section Maximum wiring capacitance). ``tests/test_comparator.py`` holds the schematic ``designs/comparator/comparator.spice`` to it instance by instance.

.. list-table::
   :header-rows: 1
   :widths: 30 12 22 36

   * - device
     - kind
     - fingers x w/l (um)
     - note
   * - M1, M2 input pair
     - nfet
     - 4 x 1.75/0.465
     - WL = 3.26 um2 a device, two units of two fingers in one ABBA row. 0.465 um is the shortest length at which the row's middle gate pads lie 0.755 um from its middle, as the gate-track crossing needs
   * - M0 tail
     - nfet
     - 1 x 1.1/0.15
     - narrower than the 1.5 um of a051b1f, because its current sets the kick and the trip point's shift with wire resistance
   * - M3, M4 latch
     - nfet
     - 2 x 1/0.15
     - sources on P and Q
   * - M5, M6 latch
     - pfet
     - 2 x 0.5/0.15
     - half the width of a051b1f, for the energy at ff and 125 C
   * - S1 to S4 reset
     - pfet
     - 1 x 0.42/0.15
     - the least width
   * - MIN1, MIN2 and MIP1, MIP2 output inverters
     - nfet, pfet
     - 1 x 0.42/0.15, 1 x 0.75/0.15
     - 10 fF load each
   * - MC1, MC2 compensation
     - nfet
     - 4 x 0.7/0.5
     - gate on inp or inn, source and drain on drive
   * - MB1 first drive inverter
     - nfet, pfet
     - 2 x 0.42/0.15, 2 x 0.5/0.15
     - clk to clkb, drawn as two one-finger halves, one each side of the axis, at the least widths
   * - MB2 second drive inverter
     - nfet, pfet
     - 2 x 0.42/0.15, 2 x 0.5/0.15
     - clkb to drive, two halves of the narrowest widths, which slow the drive's edge and cost the least

The input pair, the compensation pair and each latch are drawn as rows with one dummy finger at each end. A dummy whose source strip is a signal net is a device for LVS, so the schematic carries it at its drawn size: XMD1_0 and XMD1_1 (1.75/0.465, source on t), XMDC_0 and XMDC_1 (0.7/0.5, source on drive), and XMD3 and XMD4 (1/0.15, sources on p and q). The PMOS latch's dummies have every terminal on vdd, and LVS drops them.

Floorplan
---------

The block is 11.66 x 32.73 um, 381.63 um2. Every instance is on the vertical axis or has a mirrored twin, so the mirror entry of the description names no exception. From the bottom:

- An island with its own n-well and n+ ring holds the PMOS halves of both drive inverters, one half each side of the axis, under the compensation pair. clkb and drive then run a few um instead of the block's height.
- The NMOS region holds the compensation pair, then the tail with the NMOS halves of both drive inverters beside it, then the input pair, then the NMOS latch with the output inverters' NMOS devices beside it. The output inverters' NMOS devices are flipped, so that their source track continues the latch's lower bulk track.
- The PMOS region holds the PMOS latch with the output inverters' PMOS devices beside it, then one row of the four reset switches. S3 and S4 are mirrored, so that their drains face the X and Y risers.
- The clock enters at the bottom on the axis and climbs the axis over the island and the compensation pair to the tail's gate. A met3 channel each side carries it from the tail's gate to the reset switches, so both halves see the same path.
- clkb is joined across the axis on met1 in the tail row, under the input risers, and drive joins the compensation pair's tracks on both sides.

Rows are 0.3 um apart and 0.3 um from the rings, and the regions are 0.7 um apart.

Figures and margins
-------------------

``signoff run signoff/comparator.toml -j 3`` on this block ended in SIGNOFF PASS (section Run time and the CI budget). The corners are tt, ss_hot and ff_cold, and the crossings repeat the kickback, delay and energy rows at -40 C and 125 C of each process corner. The design targets are the plan's budgets and those set for step 6.

.. list-table::
   :header-rows: 1
   :widths: 18 20 16 10 14 22

   * - row
     - tt / ss_hot / ff_cold
     - worst, crossings included
     - limit
     - margin to the limit
     - design target
   * - kickback (mV)
     - 0.580 / 0.617 / 0.554
     - 0.723, ff at 125 C
     - 0.88
     - 0.157 (18%)
     - 0.75, met by 0.027
   * - offset mean, 40 samples (mV)
     - +0.344 / +0.398 / +0.305
     - +0.398, ss_hot
     - +-2
     - 1.60
     -
   * - offset sigma, 40 samples (mV)
     - 3.52 / 3.65 / 3.40
     - 3.65, ss_hot
     - 6
     - 2.35 (39%)
     - 4.9 over 400 samples, met by 0.96 (3.94 at ss_hot, section Ten seed sets)
   * - systematic offset without mismatch (mV)
     - -0.075 / -0.075 / -0.074
     - -0.075, tt
     -
     -
     - 0.45 in the plan's budget, and 0.30 with wire resistance (section Wire resistance)
   * - delay at 1.5 V (ns)
     - 1.919 / 1.941 / 1.877
     - 4.171, ss at -40 C
     - 5
     - 0.829 (17%)
     - 4.0, missed by 0.171
   * - energy at 1.8 V (pJ)
     - 0.3866 / 0.4093 / 0.3715
     - 0.4253, ff at 125 C
     - 0.5
     - 0.0747 (15%)
     - 0.40, missed by 0.0253
   * - yield at 1.5 V
     - 1 / 1 / 1
     - 1
     - 0.95
     - 0.05
     -
   * - area (um2), stretch
     - 381.63
     -
     - 400
     - 18.37 (5%)
     -
   * - kickback, inputs 100 mV low and high (mV), stretch
     - 0.450 to 0.850
     - 0.850, inputs high, ss_hot
     - 0.88
     - 0.030
     -
   * - delay at 1.5 V, inputs 100 mV low (ns), stretch
     - 5.129 / 3.769 / 7.418
     - 7.418, ff_cold
     - 5
     - missed by 2.418
     -

With the inputs 100 mV high the delay is 1.08 to 1.41 ns. The crossing rows of the same run, at -40 C and 125 C of each process corner, in the order tt / ss / ff:

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - row
     - -40 C
     - 125 C
     - worst against limit
   * - kickback_crossings (mV)
     - 0.563 / 0.554 / 0.554
     - 0.669 / 0.617 / 0.723
     - 0.723 of 0.88 (18% margin)
   * - delay_crossings at 1.5 V (ns)
     - 2.767 / 4.171 / 1.877
     - 1.507 / 1.941 / 1.188
     - 4.171 of 5 (17% margin)
   * - energy_crossings at 1.8 V (pJ)
     - 0.371 / 0.371 / 0.372
     - 0.414 / 0.409 / 0.425
     - 0.425 of 0.5 (15% margin)

With the kit's maximum wiring capacitance the least margins fall to 5% (4.770 ns at ss and -40 C) and 6% (0.4717 pJ at ff and 125 C), section Maximum wiring capacitance. With wire resistance every binding row holds too, with 7% on the delay (4.658 ns at ss and -40 C) and 11% on the energy (0.4455 pJ at ff and 125 C), section Wire resistance. ``doc/comparator.rst`` sets the extractions' worst figures side by side.

The least margins are the delay at ss and -40 C, where the input pair at vdd/2 of 1.5 V is barely above threshold, and the energy at ff and 125 C, where the leakage of the minimum-length devices adds to the switched charge. The plan's 0.75 mV kickback target is a schematic figure that keeps 0.13 mV for the extracted wiring. This sizing was tuned on the extraction, so it is held to its extracted figures, 0.027 mV under 0.75 mV. Its schematic alone kicks 0.931 / 1.032 / 0.874 mV (``doc/kickback_study.rst``, On the extracted block).

Design targets not reached
--------------------------

Every binding row is met. Four design targets are not. The delay and energy targets were worked on over the three drawings and the re-tune of step 6 (``doc/comparator_sizing_history.rst``, The compact redraw) and again in the re-sizing for the maximum wiring capacitance. The wiring target was measured on drawing 3.

.. list-table::
   :header-rows: 1
   :widths: 28 24 26 22

   * - target
     - chosen block
     - block of a051b1f
     - first drawing
   * - delay at 1.5 V at most 4.0 ns at every corner and crossing
     - 4.171 ns at ss and -40 C
     - 4.522 ns
     - 5.110 ns
   * - energy at most 0.40 pJ at every corner and crossing
     - 0.4253 pJ at ff and 125 C, 0.3866 pJ at tt
     - 0.4663 pJ, 0.4064 pJ at tt
     - 0.5088 pJ
   * - wiring at most half of the first drawing's on clk, drive, x, y, p, q and clkb
     - 0.80 (clk), 0.82 (drive), 0.92 (x, y), 0.99 (p, q) and 1.04 (clkb) of it
     - 0.82 (clk), 0.83 (drive), 0.93 (x, y), 0.99 (p, q) and 1.03 (clkb)
     -
   * - systematic offset within 0.30 mV with wire resistance
     - -0.763 / -0.692 / -0.821 mV at tt / ss_hot / ff_cold
     - -0.844 / -0.789 / -0.890 mV at tt / ss_hot / ff_cold
     - -1.318 mV at tt

The delay at slow and cold is set by the input pair's current at vdd/2 and by P, Q, X and Y, whose capacitance is mostly the devices' own and the primitives' tracks. The input pair is at the shortest length that keeps its gate-track crossing, and a wider pair or a wider tail kicks more and moves the trip point further with wire resistance (section Maximum wiring capacitance).

A third of the energy is the reset switches' recharge of P, Q, X and Y, and an eighth is the output inverters with their 10 fF loads (section Wiring and energy by net). The drawing sets neither.

Why half of the old wiring is out of reach, net by net, is in section Wiring against its floor. The offset with resistance comes from the input pair's drawing (section Wire resistance).

Maximum wiring capacitance
--------------------------

Sign-off extracts the wiring once, with Magic's nominal style, and simulates that netlist at every corner. A corner's res and cap select only the kit's resistor and capacitor models, which the block does not contain, so the wiring never reaches its own corner there. ``make cmax`` extracts the block with the kit's style ``ngspice(hrhc)``, which sky130A.tech gives as the capacitance values for the maximum corner, through ``designs/comparator/extract_cmax.py``. The script flattens the block as sign-off does, runs Magic with the styles ``ngspice()`` and ``ngspice(hrhc)``, and names the nets after signoff's extraction device by device. It stops unless the nominal style gives signoff's netlist again, every capacitor within 0.1 aF. On this block every signal net carries 1.19 (clk) to 1.34 (inn) times its nominal wiring.

``signoff run signoff/comparator_cmax.toml -j 2`` runs the benches of ``signoff/comparator.toml`` on that netlist against the same rows. On the drawing of a051b1f it missed delay_crossings (5.111 ns at ss and -40 C) and energy_crossings (0.5143 pJ at ff and 125 C). On this block it ends in SIGNOFF PASS:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - row
     - nominal wiring
     - maximum wiring
     - maximum wiring, a051b1f
   * - kickback, corners and crossings (mV)
     - 0.723, ff at 125 C
     - 0.605, ss_hot
     - 0.673, ff at 125 C
   * - delay at 1.5 V, crossings (ns)
     - 4.171, ss at -40 C
     - 4.770, ss at -40 C
     - 5.111, missed
   * - energy at 1.8 V, crossings (pJ)
     - 0.4253, ff at 125 C
     - 0.4717, ff at 125 C
     - 0.5143, missed
   * - delay at 1.5 V, corners (ns)
     - 1.941, ss_hot
     - 2.176, ss_hot
     - 2.256, ff_cold
   * - energy at 1.8 V, corners (pJ)
     - 0.4093, ss_hot
     - 0.4530, ss_hot
     - 0.4764, ss_hot
   * - offset sigma, 40 samples (mV)
     - 3.65, ss_hot
     - 3.67, ss_hot
     - 4.96, ss_hot

On the maximum-capacitance netlist of a051b1f, 1 fF more on each of x and y moved the delay at ss and -40 C by +0.195 ns and 1 fF on each of p and q by +0.076 ns, while 1 fF on clk, clkb or drive moved the energy at ff and 125 C by +3.2 fJ. The delay there is mostly the input pair's discharge of P and X at an overdrive near zero: 0.92 ns to pull P down by 0.5 V, and 1.65 ns from X at vdd/2 to outp at vdd/2. Between -40 C and 125 C at ff the energy grew by 80 fJ, in the output inverters (+25 fJ), the PMOS latch (+20 fJ), the reset switches (+18 fJ) and the clock inverter (+8 fJ), by ``wiring.py``'s groups. About 23 fJ of it is the leakage of the minimum-length devices, 0.81 uA from vdd through the evaluate and 0.47 uA through the reset at 125 C, and most of the rest is the same devices conducting longer while the slower edges pass.

The re-sizing therefore shortens the input pair at about its gate area, which keeps its mismatch and its kick, and narrows the devices whose leakage and gate load cost energy. The sizes were first tried by editing them into that netlist, and then drawn and extracted:

- M1, M2 from 4 x 1.5/0.5 to 4 x 1.75/0.465. 0.465 um is the shortest length at which the pair's row still crosses its gate tracks. In the edited netlist a 0.4 um length (4 x 1.875/0.4) gave 4.26 ns with the other changes then tried, but its middle gate pads lie 0.69 um from the row's middle, and layout.py could not draw it.
- M0 from 1.5 to 1.1 um. Its current sets how far the wire resistance of the pair's source tracks moves the trip point (section Wire resistance), and the kick.
- MB1 at the least widths (2 x 0.42 and 2 x 0.5 um), M5 and M6 at 2 x 0.5 um, the output inverters at 0.42 and 0.75 um and S1 to S4 at 0.42 um.

The tail was chosen on drawn copies of the block, by the clocked trip search with wire resistance (``studies/comparator_sizing/extracted_rc.toml``) and the decision bench on the maximum-capacitance extraction:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - M0 (um)
     - trip point with resistance, ff_cold / tt (mV)
     - delay at ss and -40 C, maximum wiring (ns)
     - energy at ff and 125 C, maximum wiring (pJ)
   * - 1.5, a051b1f
     - -0.890 / -0.844
     - 5.111
     - 0.5143
   * - 1.5, a051b1f with only M1 and M2 changed
     - -1.039 / -0.976
     - 4.543
     - 0.5184
   * - 1.25
     - -1.103 / -1.014
     - 4.654
     - 0.4729
   * - 1.1, chosen
     - -0.821 / -0.763
     - 4.770
     - 0.4717
   * - 1.0
     - -0.799 / -0.738
     - 4.869
     - 0.4709

With 1.25 um the trip point with resistance lay past the decision bench's 1 mV input at tt and ff_cold, so the bench gave no energy there with resistance, where a051b1f had given one. 1.1 um keeps the trip point with resistance within that of a051b1f and 4.6% of margin on the delay with the maximum wiring.

Three other drawn variants were dropped. The first drawn re-sizing, with M1 and M2 at 4 x 1.615/0.465, the 1.5 um tail and M3 and M4 at 2 x 0.75 um, gave 4.616 ns and 0.4624 pJ with the maximum wiring, but a sigma of 5.82 mV over sign-off's 40 samples at ss_hot (4.93 mV over 400), because the narrower NMOS latch adds its mismatch: on the schematic it alone moves the 40-sample sigma at ss_hot from 4.64 to 4.99 mV. MC1 and MC2 at 0.6 um with the 1.25 um tail kicked 0.917 mV at ff and 125 C. M1 and M2 at 4 x 2/0.465 with the 1.0 um tail kicked 0.943 mV at ff and 125 C with the maximum wiring.

Systematic offset
-----------------

The balance report (``make balance``) weighs each pair of mirror-image capacitors of the extraction by the trip point's shift per fF in ``designs/comparator/sensitivity_loaded.csv``. For this sizing the weights were run again with ``studies/comparator_sizing/sensitivity.py``, and the loaded table carries this drawing's symmetric wiring. How the weights are made, and how the report's estimate held against a trip-point run on the first drawing, is in ``doc/comparator_sizing_history.rst`` (Offset from the layout).

``signoff sim studies/comparator_sizing/extracted.toml trip_clocked trip -j 2`` searches the extracted block's trip point without mismatch to 0.4 uV. In mV:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ``trip_clocked.sp``, the evaluate that follows a full clocked period
     - -0.075
     - -0.075
     - -0.074
   * - ``trip.sp``, the first evaluate after the DC operating point
     - -0.051
     - -0.048
     - -0.056
   * - balance report estimate
     - -0.064
     - -0.062
     - -0.068
   * - of it, inp and inn against clk, clkb, drive and t, weighed with the inputs floating
     - -0.014
     - -0.015
     - -0.013
   * - sizing of a051b1f, ``trip_clocked.sp``
     - -0.090
     - -0.096
     - -0.085
   * - before the crossing (229ff1a), ``trip_clocked.sp``
     - -0.113
     - -0.118
     - -0.105
   * - balance report estimate, first drawing
     - -0.394
     - -0.437
     - -0.362

The report's estimate includes four rows that only an input floating on its 5 pF sees (section Inputs on the sampling capacitor below). Without them it gives -0.050 / -0.047 / -0.055 mV, which matches the first-evaluate search, where the inputs are held by sources. The clocked figure is 0.02 to 0.03 mV more negative, as on the earlier drawings, and every figure is inside the 0.30 mV target. The mirror halves are drawn alike, so what remains is the latch's own asymmetry. The NMOS and PMOS latches route X's cross connection on met1 and Y's on met2.

Inputs on the sampling capacitor
--------------------------------

In the ADC, inp and inn float on the CDAC's top plates once sampled, so a net that swings during the evaluate moves charge onto an input through any wiring capacitance between them. A capacitor from a net of both halves to inp that is not matched by the same capacitor to inn then shifts the trip point. ``studies/comparator_sizing/trip_floating.sp`` is the 18-step trip search with each input set through 1 GOhm onto its own 5 pF (a 5 ms time constant), and ``sensitivity.py`` runs the pairs of inp with clk, clkb, drive and t on it. Their weights in ``designs/comparator/sensitivity_loaded.csv``, in mV per fF at tt / ss_hot / ff_cold:

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - pair
     - weight
     - hand figure, the net's swing over 5 pF
   * - clk-inp
     - -0.354 / -0.355 / -0.354
     - -1.8 V / 5 pF = -0.360, clk rising
   * - clkb-inp
     - +0.348 / +0.344 / +0.349
     - +1.8 V / 5 pF = +0.360, clkb falling
   * - drive-inp
     - -0.183 / -0.189 / -0.185
     - drive has risen about half way when the decision is taken
   * - inp-t
     - +0.114 / +0.119 / +0.097
     - t falls about 0.6 V before the decision

The clock's weight lies 1.4% under its hand figure, which the input's own gate and wiring capacitance, about 0.07 pF beside the 5 pF, accounts for. drive and t have not swung all the way when the latch decides, so their weights are fractions of the same figure. A supply does not swing, so the capacitors from an input to vdd or vss keep a written reason instead of a weight.

The step 6 drawing coupled drive 1.200 fF to inp and 0.994 fF to inn. The 0.21 fF came from the pair primitive, whose gate tracks lay one above the other: ga next to the gate pads and the devices, gb next to the bulk track. In the compensation pair every source and drain is drive, so ga saw drive's source strips and gb did not. In pair_n alone ga-s was 0.440 fF against 0.274 fF on gb-s, and ga-b 0.67 fF less than gb-b.

The two gate tracks of a one-row pair now change places at the row's middle. gb's halves are joined by a met1 jog and ga's by li1 under it, so that each net has half its track next to the pads. pair_n now extracts ga-s to 0.354 fF and gb-s to 0.364 fF. In the block:

- drive-inp against drive-inn is 1.099 against 1.053 fF, +0.047 fF, weighed at -0.009 mV with the inputs floating.
- inn has 0.077 fF more than inp to t (-0.009 mV with the inputs floating). t's riser on the axis runs over the input pair's centre strip, which only B's gates flank, and over gb's jog. Narrowing the riser to 0.14 um over the pair took 0.014 fF of it.
- inp has 0.40 fF more than inn to vss (2.931 against 2.530 fF), from ga's li1 link over the substrate. A supply does not turn it into offset.

Ten seed sets
-------------

``signoff sim signoff/comparator.toml offset --samples 40 --seed S --at vdd=1.8 -j 2`` was run for S from 1 to 10 on the extraction of this block. Seed S draws the samples of seeds S0001 to S0040, and none of them is one of sign-off's own seeds 1 to 40. Each set's mean and sigma of the trip point, in mV:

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
     - +0.15 / 3.98
     - +0.18 / 4.11
     - +0.12 / 3.86
   * - 2
     - 20001 to 20040
     - +1.14 / 4.20
     - +1.14 / 4.34
     - +1.13 / 4.07
   * - 3
     - 30001 to 30040
     - -0.31 / 3.73
     - -0.37 / 3.85
     - -0.26 / 3.64
   * - 4
     - 40001 to 40040
     - +0.82 / 3.46
     - +0.81 / 3.49
     - +0.79 / 3.42
   * - 5
     - 50001 to 50040
     - -0.47 / 3.59
     - -0.48 / 3.68
     - -0.47 / 3.50
   * - 6
     - 60001 to 60040
     - -0.69 / 4.61
     - -0.73 / 4.69
     - -0.66 / 4.52
   * - 7
     - 70001 to 70040
     - +0.87 / 4.09
     - +0.89 / 4.17
     - +0.85 / 4.01
   * - 8
     - 80001 to 80040
     - +0.32 / 2.64
     - +0.34 / 2.69
     - +0.33 / 2.58
   * - 9
     - 90001 to 90040
     - +0.77 / 3.43
     - +0.78 / 3.53
     - +0.77 / 3.35
   * - 10
     - 100001 to 100040
     - -0.20 / 4.34
     - -0.19 / 4.42
     - -0.20 / 4.27

Every set meets both rows at every corner. The means lie from -0.73 to +1.14 mV against +-2 mV, and the sigmas from 2.58 to 4.69 mV against 6 mV. Over all 400 samples the mean is +0.239 / +0.236 / +0.240 mV and the sigma 3.85 / 3.94 / 3.76 mV at tt / ss_hot / ff_cold, against 4.29 / 4.39 / 4.20 mV on drawing 3 before the re-sizing, which meets the target of 4.9 mV. The larger pair's own sigma is 3.51 mV against 3.72 mV (section Hand calculations), and its higher gain takes more of the latch's mismatch. Sign-off's own 40 samples (seeds 1 to 40) gave sigmas of 3.40 to 3.65 mV, inside the spread of the sets.

The yield at 1.5 V was run on one set of new seeds, ``signoff sim signoff/comparator.toml offset --samples 40 --seed 11 --at vdd=1.5 -j 2``, which draws seeds 110001 to 110040. Neither sign-off nor the sets above draw them. Every sample at every corner lies within +-20 mV (the widest at +9.33 mV, at ss_hot), with a delay of at most 2.04 ns at 1 mV past its trip point. The yield is therefore 1 at tt, ss_hot and ff_cold against 0.95.

Wire resistance
---------------

``signoff run signoff/comparator_rc.toml -j 4`` is ``signoff/comparator.toml`` with ``parasitics = "rc"`` on the cell, so that Magic extracts the wire resistance as well as the capacitance (1289 resistors on drawing 3). On drawing 3 at 229ff1a, before the gate tracks were crossed, the whole run with ``-j 4`` took 1 h 6 min 42 s of wall time (1356 s in the spec check and 2646 s in the faults) and 9550 s of CPU (``/usr/bin/time -v``). That is eight times the CPU of the sign-off without resistance (1200 s). In the CI run of section Run time and the CI budget (1549 s of CPU), this run in place of the sign-off without resistance gives 1549 s - 1200 s + 9550 s = 9899 s of CPU, or about 82 minutes on two cores with both busy. That is past the 45 minutes below which sign-off would take resistance from now on.

That run ended in SIGNOFF FAIL:

- The kick falls to 0.500 / 0.564 / 0.509 mV at tt / ss_hot / ff_cold, and to 0.555 mV at most over the crossings, because the resistance slows the edges.
- The delay at 1.5 V is 2.289 / 2.174 / 2.405 ns. At ss and -40 C it is 5.100 ns, past the 5 ns of delay_crossings.
- The 40-sample means move from about -0.35 mV to -1.27 / -1.18 / -1.35 mV at 1.8 V, with sigmas of 4.72 / 4.84 / 4.62 mV. The yield at 1.5 V stays 1.
- At tt and ff_cold, and at the crossings tt at 125 C, ff at -40 C and ff at 125 C, the decision bench finds the wrong output winning for one polarity of its 1 mV input. It then prints no energy, as on the first drawing. At ss_hot the energy is 0.4545 pJ.

``signoff sim studies/comparator_sizing/extracted_rc.toml trip_clocked -j 3`` searches the clocked trip point without mismatch on the extraction with resistance. It gives -1.037 / -0.966 / -1.097 mV, against -0.113 / -0.118 / -0.105 mV with capacitance alone. The first drawing moved by the same 0.93 mV (-1.318 against -0.388 mV at tt), although every top-level route of the compact block is mirrored and its clock reaches both halves along one path. The cause is inside the primitives. In copies of the tt run deck (``cells.spice`` of ``trip_clocked/tt``), the resistors of one net or of one mirrored pair of nets were set to 1 mOhm at a time, and the clocked trip point became:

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

Two thirds of the shift is in the tail node t. The input pair is one ABBA row whose source tracks are fed on the axis, where the B units sit, while the A units sit at the row's ends. The two devices' sources therefore see different resistance to the tail. A sixth of the shift is in the gates, whose tracks are fed from the inp and inn risers 1.2 um each side of the axis, again nearer B's units than A's. The runs here do not tell the sign of each part.

Both parts are set by the pair primitive's one-row drawing and its feed points, not by the block's routes. Feeding t and the gate tracks at the A/B unit boundaries, or drawing the pair in two rows (abba/baab), would balance them. Either is a change to the primitive or to the pair's place in the rows. The review of step 6 crossed the gate tracks at the middle (below), which balances the gates, and the source feed stays for step 6b, so the systematic offset still misses its 0.30 mV target with resistance. Sign-off therefore keeps capacitance only, and ``signoff/comparator_rc.toml`` stays as the record of these runs.

With the gate tracks crossed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the drawing of a051b1f, ``signoff run signoff/comparator_rc.toml --only spec,pex,lvs -j 3`` took 29 min 3 s of wall time and 5112 s of CPU, and its spec check failed on two binding rows:

- delay_crossings: 5.079 ns at ss and -40 C against 5 ns. The corners give 2.279 / 2.162 / 2.394 ns.
- energy_crossings: no figure at ff and 125 C, where the decision bench's 1 mV input loses in one polarity. The other crossings give 0.3808 to 0.4572 pJ, and the corners 0.4114 / 0.4352 / 0.3990 pJ, so the energy row itself is now measured at every corner.

Every other binding row is met: the kick is 0.491 / 0.556 / 0.489 mV (0.556 mV at most over the crossings), the means -1.084 / -1.018 / -1.138 mV with sigmas of 4.72 / 4.84 / 4.61 mV, and the yield 1. ``signoff sim studies/comparator_sizing/extracted_rc.toml trip_clocked -j 2`` (2 min 1 s, 185 s of CPU) gives -0.844 / -0.789 / -0.890 mV against -1.037 / -0.966 / -1.097 mV before the crossing. The crossing took 0.18 to 0.21 mV of the shift, which matches the 0.16 mV that the gates' resistors carried. The tail node t's 0.66 mV is still there, and it is what step 6b's pair redraw is for.

After the re-sizing
~~~~~~~~~~~~~~~~~~~

On this block ``signoff run signoff/comparator_rc.toml --only spec,pex,lvs -j 3`` took 45 min 20 s of wall time and 7901 s of CPU, with other runs on the machine, and met every binding row. Its verdict was SIGNOFF FAIL only because ``signoff/pending`` still listed the two rows that it now meets, which are removed. In mV, ns and pJ:

.. list-table::
   :header-rows: 1
   :widths: 30 26 22 22

   * - row
     - tt / ss_hot / ff_cold
     - worst, crossings included
     - a051b1f
   * - kickback
     - 0.515 / 0.618 / 0.458
     - 0.723, ff at 125 C
     - 0.556
   * - offset mean, 40 samples
     - -0.361 / -0.242 / -0.469
     - -0.469, ff_cold
     - -1.138
   * - offset sigma, 40 samples
     - 3.45 / 3.59 / 3.30
     - 3.59, ss_hot
     - 4.84
   * - delay at 1.5 V
     - 2.206 / 2.177 / 2.204
     - 4.658, ss at -40 C
     - 5.079, missed
   * - energy at 1.8 V
     - 0.3865 / 0.4079 / 0.3741
     - 0.4455, ff at 125 C
     - no figure at ff and 125 C
   * - yield at 1.5 V
     - 1 / 1 / 1
     - 1
     - 1

``signoff sim studies/comparator_sizing/extracted_rc.toml trip_clocked -j 3`` (1 min 46 s, 291 s of CPU) gives -0.763 / -0.692 / -0.821 mV, inside the decision bench's 1 mV at every corner, so the bench finds the right output winning in both polarities everywhere. The narrower tail carries less current through the source tracks of the one-row pair, whose feed on the axis still sets most of the shift. The systematic offset with resistance still misses its 0.30 mV target, and the pair's redraw of step 6b stays.

Wiring and energy by net
------------------------

``python3 studies/comparator_sizing/wiring.py`` runs ``signoff sim`` with ``studies/comparator_sizing/wiring.toml`` at tt and 1.8 V. Sign-off extracts ``build/gds/comparator.gds`` and runs two benches on the extracted netlist: the decision bench, and the wiring bench, which is the same script with ``--bench``. The wiring bench drives the block as the decision bench does (the same clock, inputs 0.5 mV above and below vdd/2 in both polarities, 10 fF on each output) for two clocked periods, and reads every figure over the second period, 22 to 42 ns. At 229ff1a, pinned to two cores (``taskset -c 2,3``), three runs of the script took 8.7 to 10.0 s of wall time and 14.5 to 16.5 s of CPU (``/usr/bin/time -v``), extraction included.

- A net's wiring is the sum of every extracted capacitor between the net and any other net, vdd and vss included.
- Its swing is the greatest less the least voltage from 22 to 42 ns, in each polarity ("up" is inp above inn).
- Its energy a period is wiring times swing times vdd, the energy of a net charged through its swing from vdd once a period. The swing is the mean of the two polarities, because X and Y (and the outputs) fall fully in one and partly in the other.

The capacitance between two nets that both switch is counted on each of them, so the energy column is a budget by net and does not add up to the block's energy.

For the energy by group, the script rewrites the extracted subcircuit so that each group's devices take their vdd terminals (drain or source, and body) from a supply source of their own. Devices are told apart by their terminal nets, so the reading holds for any drawing that keeps the net names:

- the reset switches S1 to S4, with the gate on clk, one diffusion on vdd and the other on p, q, x or y,
- the clkb inverter MB1, with the gate on clk and a diffusion on clkb,
- the drive inverter MB2, with the gate on clkb and a diffusion on drive,
- the output inverters, with the gate on x or y and a diffusion on outp or outn,
- the PMOS latch M5, M6, with the gate on x or y and a diffusion on the other.

A device on vdd that fits none of these stops the script, unless all its terminals are on vdd. The wiring capacitors to vdd stay on the bench's own vdd source. The clock is split into two identical sources, one on the gates and one on the extracted capacitors of clk, which leaves every node voltage as it was. The drive terminals of MC1 and MC2 sit behind a 0 V source. A group's energy is vdd times the charge its source gives from 22 to 42 ns. As in the decision bench, the clock's charge is counted from 22 to 32 ns only, up to its falling ramp, and so is the share of MC1 and MC2.

The share of MC1 and MC2 is checked against a second simulation. The deck also drives a copy of MC1 and MC2 alone, on the same inputs, with a 1 ns ramp from 0 to vdd inside the measured half, and the script fails where the share lies more than 3% from the copy's charge. On the compact block at tt (229ff1a) the copy takes 40.52 fJ against a share of 40.55 fJ (+0.08%). On the level-1 stand-ins of ``tests/cases/wiring/level1.spice`` the hand figure is 16.51 fJ (channel 8.39 fJ, overlap 3.50 fJ, junction 4.61 fJ), against 16.43 fJ for the share and 16.49 fJ for the copy (``tests/test_wiring_energy.py``).

The script printed the tables below on this block. The last columns give the first drawing's wiring (54d2a90, ``doc/comparator_sizing_history.rst``) and the share of it that is left:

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
     - 11.07
     - 1.800 / 1.800
     - 35.9, from the clock
     - 13.86
     - 0.80
   * - drive
     - 7.58
     - 1.874 / 1.874
     - 25.6
     - 9.19
     - 0.82
   * - x, y
     - 7.44, 7.47
     - 1.987 / 1.023, 1.014 / 1.988
     - 20.2, 20.2
     - 8.12, 8.13
     - 0.92
   * - p, q
     - 5.68, 5.66
     - 2.008 / 2.002, 2.001 / 2.007
     - 20.5, 20.4
     - 5.73, 5.73
     - 0.99
   * - clkb
     - 6.05
     - 1.912 / 1.912
     - 20.8
     - 5.81
     - 1.04
   * - t
     - 5.70
     - 0.436 / 0.436
     - 4.5
     - 5.48
     - 1.04
   * - inp, inn
     - 7.89, 7.48
     - 0 / 0
     - 0, held by the sources
     - 6.05, 6.49
     - 1.30, 1.15
   * - outp, outn
     - 3.10, 3.10
     - 1.832 / 0.073, 0.067 / 1.832
     - 5.3, 5.3
     - 3.29, 2.53
     -

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - group
     - up (fJ)
     - down (fJ)
     - 229ff1a, down (fJ)
   * - reset switches S1 to S4
     - 133.0
     - 133.1
     - 134.2
   * - drive inverter MB2
     - 77.6
     - 77.6
     - 77.7
   * - of it, charging MC1 and MC2
     - 40.6
     - 40.6
     - 40.6
   * - output inverters with their 10 fF loads
     - 51.0
     - 51.4
     - 53.9
   * - clkb inverter MB1
     - 37.6
     - 37.6
     - 40.0
   * - PMOS latch M5, M6
     - 29.1
     - 29.6
     - 35.2
   * - clk wiring, from the clock
     - 39.0
     - 39.1
     - 39.9
   * - clock's gate load, from the clock
     - 18.6
     - 18.6
     - 26.2
   * - sum from vdd
     - 328.3
     - 329.3
     - 341.0
   * - sum with the clock
     - 385.9
     - 386.9
     - 407.1

The decision bench of the same run printed ``energy_pj`` = 0.3866 pJ and ``energy_vdd_pj`` = 0.3294 pJ. The worse polarity of the groups gives 0.3869 pJ (+0.3 fJ, +0.09%) and 0.3293 pJ (-0.1 fJ). The script fails when either sum is more than 2% from the bench. MC1 and MC2 alone on their ramp took 40.5 fJ against their share of 40.6 fJ (+0.08%).

The re-sizing saves 20 fJ at tt against 229ff1a: 7.6 fJ in the clock's gate load, mostly the narrower MB1 and tail, 5.6 fJ in the PMOS latch, 2.5 fJ each in the clkb inverter and the output inverters, and 1 fJ in the reset switches. At ff and 125 C, where the leakage adds to it, the sign-off energy falls from 0.4663 to 0.4253 pJ. The reset switches, a third of the budget, recharge P, Q, X and Y. Why the wiring shrank by so little since the first drawing is in the next section.

Wiring against its floor
------------------------

The redraw did not halve the wiring of clk, drive, x, y, p, q and clkb. ``python3 studies/comparator_sizing/floor.py --extracted build/extracted/comparator.spice`` extracts each of the block's primitives alone with Magic, with its tracks labelled with their block nets, and sums each net's capacitance inside the primitives. The whole block, flattened and relabelled the same way, reproduces the sign-off extraction to 0.000 fF. Values in fF, on this block:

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
     - 2.35
     - 11.07
     - 8.72
     - 6.93
     - 4.58, a cut of 47%
   * - drive
     - 3.10
     - 7.58
     - 4.48
     - 4.60
     - 1.49, a cut of 67%
   * - x, y
     - 3.61, 3.62
     - 7.44, 7.47
     - 3.83, 3.85
     - 4.06, 4.07
     - 0.45, a cut of 88%
   * - p, q
     - 2.91, 2.90
     - 5.68, 5.66
     - 2.77, 2.76
     - 2.865
     - none, about half within 0.2 fF
   * - clkb
     - 1.72
     - 6.05
     - 4.33
     - 2.91
     - 1.18, a cut of 73%

P's and Q's primitives alone hold about half of their old wiring: 2.913 fF and 2.898 fF against half of the 5.73 fF measured on the drawing of 54d2a90 (2.865 fF). That is within the 0.2 fF to which the primitives' figures are good, because neighbours in the block take up some fringe. Most of it is the input pair (1.97 fF), whose drain track runs the full width of the row beside the source track t.

For X and Y, half would leave 0.45 fF of top-level wiring to join two latches, a reset switch and two inverters.

clk, drive and clkb keep most of their wiring at the top level. For clk it is the met3 channels over the block's height, and for clkb and drive the links between the tail row and the island. The pair's tracks span the whole row so that the two devices see the same wiring. Shorter tracks, or the pair split into two rows, are changes to the primitives and stay for a later step.

Hand calculations
-----------------

``python3 studies/comparator_sizing/hand.py`` prints both.

1. Kickback charge of M1 at ss and 125 C. The channel draws Cox W L (vdd/2 - Vth), the drain overlap cgdo W times the swing of P (1.8 V), and the source overlap cgso W times the swing of the tail node from its level before the edge. The script reads toxe, cgdo and cgso from the combined library that sign-off loads, and the tail level from a clocked transient of the schematic. With toxe 4.148 nm (Cox 8.32 fF/um2), Vth 0.570 V at vgs = vdd/2, and cgdo = cgso = 0.236 fF/um, W = 7 um and L = 0.465 um give 8.95 fC, 2.98 fC and 0.76 fC, in all 12.69 fC or 2.537 mV on 5 pF. The tail level is 0.459 V after one period (0.716 V from the DC start). The clocked kickback bench gives 2.220 mV at ss_hot for this pair without its compensation (candidate ``i4w1.75l0.465_tw1.1h6_slim_nocomp``, ``run.py`` on the schematic), 12% under the hand figure, as it was for the 1.5/0.5 pair (2.01 mV against 2.30 mV). The hand figure leaves out the charge that the latch and the gate-bulk capacitance keep, and the bench's peak comes before the pair has drawn all of it.
2. Pair sigma of M1 from the kit's mismatch expression. The combined library draws each nfet_01v8 finger's vth0 with 3.356 mV um / sqrt(w l) times the factor (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999), 1.333 for 1.75/0.465 fingers, and has no other mismatch term. Four fingers halve the finger's 4.96 mV and the difference of two devices multiplies it by sqrt(2), 3.51 mV, against 3.72 mV for the 1.5/0.5 fingers of a051b1f. A tt_mm Monte Carlo of 400 diode-connected M1 pairs gave 3.79 mV at the current of vgs = vdd/2 (133 uA) and 3.77 mV at 20 uA, 8% above the hand figure, as for the 1.5/0.5 pair (4.02 mV against 3.72 mV), which is more than the 3.5% scatter of 400 pairs. The runs here do not explain the rest. The block's sigma over 400 samples is in section Ten seed sets.

Run time and the CI budget
--------------------------

On this block, ``signoff run signoff/comparator.toml -j 3`` took 11 min 48 s of wall time and 1710 s of CPU, and ``signoff run signoff/comparator_cmax.toml -j 2`` 7 min 46 s and 917 s of CPU (``/usr/bin/time -v``, both with the run with resistance beside them on the machine). A clean clone of main at 13d331f with shared/ beside it ran ``HOME=$(mktemp -d) CI=true bash .ci/run`` under ``taskset -c 6,7``. It was green in 25 min 34 s with 2886 s of CPU (188% of a core). pytest took 6 min 32 s for 874 tests and 2 expected failures (the listed miss), the comparator's spec check 384 s and its faults 348 s, the maximum-capacitance spec check 358 s, and the library's sign-off under half a minute. That is 43% of the 60 minutes.

With the pairs' gate tracks crossed (a051b1f), ``signoff run signoff/comparator.toml -j 3`` took 8 min 6 s of wall time and 1174 s of CPU, and CI on a clean clone of 9bbd21e under ``taskset -c 6,7`` was green in 14 min 11 s with 1595 s of CPU, before it ran the maximum-capacitance sign-off.

After the compact redraw, ``signoff run signoff/comparator.toml -j 4`` took 7 min 55 s of wall time (spec check 159 s, faults 315 s) and 1200 s of CPU, with other runs on the machine. A clean clone of main at ec061a7 with shared/ beside it ran ``HOME=$(mktemp -d) CI=true bash .ci/run`` under ``taskset -c 6,7``. It was green in 14 min 21 s with 1549 s of CPU, and pytest took 4 min 11 s for 755 tests. That is 24% of the 60 minutes that CI allows on a 2-core machine.

The first drawing's figures, on this machine (8 cores):

- One extracted offset sample of the re-tuned first drawing, 13 search transients and two at the overdrive, took 2.4 s on one core at 1.8 V (2.17 s user, 0.21 s system) and 1.9 s at 1.5 V, the yield sample (``taskset -c 7 ngspice -b run.sp`` under ``/usr/bin/time`` in a copy of ``build/signoff/comparator/spec/offset/tt_sample_1`` and ``tt_vdd_1.5_sample_1``). The block as first drawn (sizing ``i4w15_t1s5_c4_0.95_0.5``) had taken 3.7 s and 2.8 s a sample in the same way on an earlier boot of this machine. The runs here do not tell the machine's share of that difference from the netlist's.
- ``signoff run signoff/comparator.toml -j 4`` took 6 min 11 s of wall time (spec check 135 s, the four faults 235 s) and 948 s of CPU (``/usr/bin/time -v``, with other study runs on the machine). CI runs the 40 samples at three corners at both supplies (240 offset runs), and the faults add 240 more.
- A clean clone of main at 32ff638 with shared/ beside it ran ``HOME=$(mktemp -d) CI=true bash .ci/run`` under ``taskset -c 0,1``, so on two cores of this machine. It was green in 12 min 47 s with 1433 s of CPU (``/usr/bin/time -v``, 186% of a core). pytest took 4 min 7 s, the comparator's spec check 245 s and its faults 241 s, and the library's sign-off under half a minute. That is 21% of the 60 minutes.

Not run
-------

- Sign-off extracts capacitance only, and CI runs it with nominal and with maximum wiring capacitance. Wire resistance was run on the compact block before and after the re-sizing (section Wire resistance), and its offset is not mended.
- The 400-sample runs were made at 1.8 V only. The yield at 1.5 V rests on the 40 samples of CI and one set of 40 new seeds.
- The static preamplifier, because the compensated StrongARM meets every target.

Earlier work
------------

``doc/comparator_sizing_history.rst`` keeps the work in the order it was done:

- Figures and margins on the schematic: the schematic of the first drawing's sizing, ``i4w15_t1s8_c4_0.9_0.5``, against the plan's targets.
- Kickback in clocked operation: the benches moved to the evaluate after a clocked period, and the compensation re-tuned to ``i4w15_t1s5_c4_0.95_0.5``.
- Row-end dummies: the dummies in the schematic, and the figures before and after them.
- After extraction: the first drawing (23.06 x 34.545 um), with Kickback after extraction, Offset from the layout, Ten seed sets, Other figures, and Wiring and energy of the first drawing.
- The compact redraw: the three drawings of step 6, and the Re-tune on the extracted block that chose the present sizes.
- How the sizing was found: the search on the schematic, and the table of every candidate.
