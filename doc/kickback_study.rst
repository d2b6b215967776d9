Kickback study
==============

This study runs the kickback analysis of "Kickback: when the comparator kicks back into its input, and when you really have to worry" (sections 2 to 4) again on sky130 and on our comparator. The reference takes a 4/0.18 um input device in a 180 nm process, reads Cgd from the simulator, derives the smallest sampling capacitance Cs that keeps the kick under 0.5 LSB, and checks its ADC's 5 pF. Here the comparator is ``i4w15_t1s8_c4_0.9_0.5``, the sizing chosen for the first drawing (``doc/comparator_sizing_history.rst``, After extraction), whose input device M1 is four fingers of 1.5/0.5 um, and a copy of it without the compensation MC1 and MC2 (candidate ``i4w15_t1s8_nocomp``). Every run is on the schematic unless it says extracted, in clocked operation: the measured evaluate starts at 24 ns, after one full clock period at 50 MHz. 0.5 LSB is 0.879 mV at 1.8 V full scale and 10 bits.

The scripts and decks are under ``studies/kickback/`` and run through ``signoff sim studies/kickback/study.toml``. ``tests/test_kickback_study.py`` holds their measurements to cases just past each bound, to both orders of each pick, and to missing or garbled input.

What Cgd is
-----------

``python3 studies/kickback/cgd.py`` runs ``studies/kickback/cgd_op.sp``, the kickback bench's stimulus with one finger of M1's operating-point variables saved through the evaluate, at every corner. Its post script ``studies/kickback/cgd_post.py`` takes two instants: in saturation, the sample with the largest gate overdrive while vds is more than twice vdsat, and in triode, the first sample after it with vds under half of vdsat. At each instant's bias a second simulation holds gate, source and bulk on DC sources and puts 1 V of AC at 1 MHz on the drain, and the gate current gives the gate-drain capacitance. The same deck with a 1 fF capacitor in place of the finger reads 1.000 fF, which fixes its sign and scale. The overlap estimate is the combined library's cgdo times the finger's 1.5 um.

.. include:: kickback_cgd.rst

The operating point's ``cgd`` is BSIM4's intrinsic transcapacitance, the derivative of the gate charge with respect to the drain voltage, with its sign. It is a different quantity from the capacitance that an AC source on the drain sees: -0.04 fF in saturation at tt and -1.76 fF in triode. The overlap is reported apart as ``cgdo``, 0.369 fF, which holds the fringe term ``cf`` as well as the overlap proper. The physical gate-drain capacitance is ``cgdo - cgd``, and the AC run gives 0.413 and 2.143 fF, within 0.013 fF (0.6%) of it at tt and within 1.2% at every corner and instant. The library's estimate cgdo W, 0.367 fF at tt, leaves out the fringe term and lies within 1% of the operating point's ``cgdo``.

As the reference finds in its section 2, the overlap alone is right only while the device is saturated. For the whole of M1, four fingers, the drain sees 1.65 fF in saturation at tt, 1.13 times the overlap, and 8.57 fF in triode, 5.8 times it, when M1's vds has fallen to 0.09 V. The evaluate passes from one to the other within 0.32 ns (24.35 to 24.67 ns at tt).

The effective kick capacitance
------------------------------

``python3 studies/kickback/cs.py`` runs ``studies/kickback/kick_cs.sp``, the kickback bench with the sampling capacitance as the parameter cs, which also prints the fall of M1's drain P in the evaluate (``dv_drain_v``). At 5 pF, C_eff = Cs dV_kick / dV_drain, with dV_kick the bench's kick figure:

- without compensation: 5.14 fF at tt, 5.58 fF at ss_hot, 4.92 fF at ff_cold, for a 1.80 V fall of P;
- with compensation: 1.18, 1.37 and 1.06 fF.

C_eff is the charge returned to the input per volt of drain fall. It is not a gate-drain capacitance, and most of it is channel charge that M1 draws as the tail falls and the device turns on. Hand calculation 1 of ``doc/comparator_sizing.rst`` (``python3 studies/comparator_sizing/hand.py``) puts 11.47 fC of M1's channel and overlap charge on the input at ss and 125 C. Of that, 8.28 fC is channel charge and 3.19 fC overlap charge (2.55 fC at the drain, 0.64 fC at the source). Over the 1.8 V fall of the drain, the whole 11.47 fC is 6.37 fF, and the bench's 5.58 fF at ss_hot lies 12% under it. Because dV_drain is close to 1.8 V, this is the same comparison as the bench's uncompensated kick against the hand figure, and the cause is the same: the latch and the gate-bulk capacitance keep part of the charge. The compensation cuts C_eff by a factor of 4.1 at ss_hot.

The smallest sampling capacitance
---------------------------------

Cs_min = C_eff (dV_drain / 0.879 mV - 1) at each corner, and a second kickback run at Cs_min checks it. Both come from the same command:

.. include:: kickback_cs.rst

The runs at Cs_min kick 0.873 to 0.882 mV, within 0.7% of 0.5 LSB at every corner, so the effective-capacitance model holds for this comparator over the range from 2 to 11 pF. The largest Cs_min is that of ss_hot: 2.80 pF with the compensation and 11.4 pF without.

The reference's table, run again in the second table above, tells the same story with other numbers. Its latch needed 3.4 pF, and the ADC's 5 pF passed at 0.34 LSB. Our uncompensated comparator needs 11.4 pF, and on 5 pF it kicks 2.01 mV at ss_hot, 1.14 LSB, which fails. The compensation brings it to 0.49 mV, 0.28 LSB, on the same 5 pF, and 0.72 mV at 3.4 pF. At 100 fF both are far out of reach (19.5 and 82.1 mV at ss_hot), as in the reference. The 5 pF CDAC therefore holds kickback under 0.5 LSB only with the compensation. The margin at the worst corner was 44% on that sizing's schematic (0.492 mV at ss_hot). The compact block of step 6, re-sized for the maximum wiring capacitance to ``i4w1.75l0.465_tw1.1h6_c4_0.7_0.5_slim``, keeps 30% at the corners (0.617 mV at ss_hot, table below) and 18% over the crossings (0.723 mV at ff and 125 C).

On the extracted block
----------------------

The compact block of step 6 (sizing ``i4w1.75l0.465_tw1.1h6_c4_0.7_0.5_slim``), with ``signoff sim signoff/comparator.toml kickback --schematic`` against ``signoff run signoff/comparator.toml`` on its extraction, at 5 pF in clocked operation:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - schematic kick_mv
     - extracted kick_mv
     - move
     - extracted kick_reset_mv
   * - tt
     - 0.931
     - 0.580
     - -0.351
     - 0.758
   * - ss_hot
     - 1.032
     - 0.617
     - -0.415
     - 0.859
   * - ff_cold
     - 0.874
     - 0.554
     - -0.320
     - 0.693

The extracted block kicks less than its schematic at every corner, because its sizes were tuned on the extraction (``doc/comparator_sizing_history.rst``, Re-tune on the extracted block, and ``doc/comparator_sizing.rst``, Maximum wiring capacitance). On the schematic the dip at the clock edge sets the kick (1.031 mV down against 0.028 mV up at ss_hot), because the pair draws its charge before the drive's edge returns any. In the drawing each input couples 0.48 fF to clk and 1.10 fF to drive, which return charge from the clock's own edge on. The schematic with only the inputs' extracted capacitors added kicks 0.622 mV at ss_hot, with the clk-input pairs alone 0.858 mV, and with every extracted capacitor but the inputs' 1.024 mV (copies of the ss_hot run deck). The schematic alone misses 0.88 mV at tt and ss_hot, so this sizing is held to its extracted figures, which sign-off judges. With the kit's maximum wiring capacitance the kick is 0.605 mV at most (``signoff/comparator_cmax.toml``). The sizing of a051b1f had moved -0.080 to -0.145 mV from its schematic (0.730 / 0.817 / 0.677 mV), and the first drawing's re-tuned sizing +0.036 to +0.119 mV (0.504 / 0.528 / 0.502 mV extracted). The reset-phase excursion, which a decision does not see, is above the evaluate's kick at every corner on this block (section Kickback in the reset phase of ``doc/comparator.rst``) and settles before the next edge.

Not run
-------

- Cgd and Cs_min were run on the schematic only. The extracted block was run at 5 pF.
- The study does not run the reference's sections 5 to 7 (settling of the reference buffer, its corners, and the three cures).
