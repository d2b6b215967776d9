StrongARM comparator: datasheet
===============================

The comparator of the biopotential recording chip's 10-bit SAR ADC: a StrongARM latch with kickback compensation and output inverters, drawn in sky130 from the arcus-cells primitives with nfet_01v8 and pfet_01v8 only. Every figure of the specification below is of the extracted block (Magic's capacitance extraction) from ``signoff run signoff/comparator.toml`` on 25 December 2026 (``spec/table.md`` and ``values.csv`` of that run). Every row holds at the three corners. Two of the crossing rows, the delay at ss and -40 C and the energy at ff and 125 C, are not met and stand in ``signoff/pending``, so that run ended in SIGNOFF OPEN. How the sizes were found, with every candidate and run, is in ``doc/comparator_sizing.rst``, and the kickback analysis in ``doc/kickback_study.rst``.

Circuit
-------

The input pair M1 M2 (4 x 1.5/0.5 um each) discharges P and Q from the tail M0 (1/0.15) when clk rises. The NMOS latch M3 M4 sits on P and Q under the PMOS latch M5 M6 (2 x 1/0.15 each), and S1 to S4 (0.5/0.15 pfet) reset P, Q, X and Y to vdd while clk is low. outp is X inverted and rises when inp is above inn, and outn is Y inverted. MC1 and MC2 (4 x 0.9/0.5 nfet, gates on inp and inn, sources and drains on ``drive``) return charge to the inputs as ``drive``, the clock through two inverters, rises with the tail's fall. Row-end dummies on t, drive, P and Q are devices of the schematic. The schematic is ``designs/comparator/comparator.spice``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 26 52

   * - port
     - direction
     - pin (views/comparator.lef)
     - function
   * - clk
     - input
     - met3, left edge
     - low resets, and the rising edge evaluates (50 MHz in the benches)
   * - inp
     - input
     - met2, bottom edge, left of the axis
     - positive input, a gate of M1 and MC1
   * - inn
     - input
     - met2, bottom edge, right of the axis
     - negative input, a gate of M2 and MC2
   * - outp
     - output
     - met2, top edge, left
     - high after an evaluate where inp was above inn, low in reset
   * - outn
     - output
     - met2, top edge, right
     - high after an evaluate where inn was above inp, low in reset
   * - vdd
     - supply
     - met1, the n+ ring of the upper region
     - 1.8 V (1.5 V for the delay and yield rows)
   * - vss
     - ground
     - met1, the p+ ring of the lower region
     - 0 V, also the substrate tie

The block is 23.06 um wide and 34.545 um tall, with nothing drawn above met3. Its LEF obstructs met4 over the whole block, so that no route of the ADC runs over the latch nodes. ``designs/comparator/comparator.sym`` is an xschem symbol with these ports in the subcircuit's order (``clk inp inn outp outn vdd vss``). It netlists an instance of the subcircuit ``comparator``, which the testbench includes from the schematic or from the extracted netlist.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - condition
     - value
   * - supply
     - 1.8 V, and 1.5 V for the delay and the yield rows
   * - corners
     - tt at 27 C, ss_hot (ss at 125 C with high resistance and capacitance) and ff_cold (ff at -40 C with low resistance and capacitance)
   * - clock
     - 20 ns period, 10 ns high, 100 ps edges
   * - input common mode
     - vdd/2
   * - input source for kickback
     - inp floating on 5 pF after a sampling switch opens, inn held at vdd/2 +- 1 mV
   * - loads
     - 10 fF on outp and on outn

Specification after extraction
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 26 13 13 14 14

   * - row
     - tt / ss_hot / ff_cold
     - worst
     - limit
     - margin
     - samples
   * - kickback on 5 pF
     - 0.504 / 0.528 / 0.502 mV
     - 0.528 mV, ss_hot
     - at most 0.88 mV
     - 0.352 mV (40%)
     - nominal
   * - offset mean
     - +0.034 / -0.005 / +0.061 mV
     - +0.061 mV, ff_cold
     - within +-2 mV
     - 1.94 mV
     - 40 a corner
   * - offset sigma
     - 4.69 / 4.79 / 4.60 mV
     - 4.79 mV, ss_hot
     - at most 6 mV
     - 1.21 mV (20%)
     - 40 a corner
   * - delay at 1.5 V, 1 mV input
     - 2.253 / 2.251 / 2.276 ns
     - 2.276 ns, ff_cold
     - at most 5 ns
     - 2.72 ns (54%)
     - nominal
   * - energy a decision at 1.8 V, clock included
     - 0.4346 / 0.4628 / 0.4175 pJ
     - 0.4628 pJ, ss_hot
     - at most 0.5 pJ
     - 0.037 pJ (7%)
     - nominal
   * - of it from vdd, clock driver apart
     - 0.3565 / 0.3845 / 0.3399 pJ
     - 0.3845 pJ, ss_hot
     - none
     -
     - nominal
   * - yield at 1.5 V
     - 1 / 1 / 1
     - 1
     - at least 0.95
     - 0.05
     - 40 a corner

The energy row counts the charge that the clock source delivers into clk up to its falling ramp, as the limits file says. ``energy_vdd_pj``, printed beside it by the same bench, is the part drawn from vdd alone, for a budget that gives the clock driver its own line. The difference, 0.078 pJ at every corner, is the clock's gate and wiring load at 1.8 V.

Crossings of process and temperature
------------------------------------

The rows kickback_crossings, delay_crossings and energy_crossings repeat the kickback, delay and energy rows at -40 C and at 125 C of each process corner, with the corner's resistance and capacitance.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - row
     - tt -40 C
     - tt 125 C
     - ss -40 C
     - ss 125 C
     - ff -40 C
     - ff 125 C
   * - kickback on 5 pF, mV (at most 0.88)
     - 0.492
     - 0.527
     - 0.483
     - 0.528
     - 0.502
     - 0.524
   * - delay at 1.5 V, ns (at most 5)
     - 3.364
     - 1.774
     - **5.110**
     - 2.251
     - 2.276
     - 1.433
   * - energy at 1.8 V, pJ (at most 0.5)
     - 0.4134
     - 0.4753
     - 0.4117
     - 0.4628
     - 0.4175
     - **0.5088**

Two figures miss their rows: the delay at ss and -40 C, 5.110 ns, and the energy at ff and 125 C, 0.5088 pJ. Both stand in ``signoff/pending`` with these figures. Their causes have not been analysed yet, and the redraw of step 6 works on them. The delay is longest where it is cold and, in the next section, where the input common mode is low, which points at the input pair's overdrive at 1.5 V.

Input common mode
-----------------

The stretch rows delay_common_mode and kickback_common_mode move both inputs 100 mV below and above vdd/2 (bench parameter ``cm_shift``). The kickback stays under its row, 0.564 to 0.638 mV. The delay at 1.5 V is 1.26 to 1.56 ns with the inputs 100 mV high, and with the inputs 100 mV low it is 6.38 ns at tt and 4.60 ns at ss_hot. At ff_cold with the inputs 100 mV low the winning output reaches only 1.19 V of 1.5 V in 10 ns, so the decision bench prints no figure. A probe of the same run deck shows the falling latch node (X, for a positive input) still at 0.47 V at the end of the evaluate, with P at the same level and 10.7 uA drawn from vdd, which leaves the output inverter partly on. The cause and the common-mode range are for step 7.

The yield is the share of samples whose trip point lies within +-20 mV and whose delay at 1 mV past it is at most 10 ns. The area, 796.61 um2, is printed against the stretch row of 400 um2 and misses it. The row gates nothing.

Ten further 40-sample sets with other seeds, 400 samples a corner, gave means of -1.16 to +0.84 mV and sigmas of 3.36 to 5.23 mV, each within both rows (``doc/comparator_sizing.rst``, Ten seed sets), and a sigma of 4.26 / 4.33 / 4.18 mV over all 400. The systematic offset without mismatch is -0.388 / -0.427 / -0.357 mV, from the drawn wiring (``doc/comparator_sizing.rst``, Offset from the layout).

Kickback in the reset phase
---------------------------

When clk falls, S1 to S4 recharge P, Q, X and Y and the compensation's channels return. inp moves by 0.354 / 0.489 / 0.296 mV in the reset phase (``kick_reset_mv`` of the same run), less than in the evaluate at every corner, and it has settled to within about 0.001 mV by the next rising edge, which the kickback figure includes. A decision does not see the reset excursion, but a sampling switch that closes early in the reset phase samples it.

Plots
-----

``doc/plots/plots.py`` generated these from extracted runs (``make plots``), the histogram from the ten seed sets' trip points (``doc/plots/offset_samples.csv``).

.. image:: plots/kickback_wave.png

inp on 5 pF at ss_hot, the corner with the largest evaluate excursion (0.528 mV), both polarities of inn, with the clock below. The dip at the clock edge is the tail's fall through M1, the step up is the compensation's charge, and the level after 25 ns is the net kick, which the reset returns.

.. image:: plots/offset_histogram.png

.. image:: plots/delay_vs_input.png

Clock to output against the input difference, each polarity, at both supplies and every corner. At 0.5 mV the polarity against the systematic offset is the slower, and the delay falls by about 1 ns from 0.5 to 100 mV at 1.5 V (``doc/plots/delay_vs_input.csv``).

Not characterised
-----------------

- Offset and delay over the input common mode beyond the two points above (pending row ``build:characterisation:common_mode``), and the supplies between 1.5 V and 1.8 V.
- Noise, and the wire resistance, which the extraction leaves out.
- Metastability: the delay sweep starts at 0.5 mV.
