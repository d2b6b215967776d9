StrongARM comparator: datasheet
===============================

The comparator of the biopotential recording chip's 10-bit SAR ADC: a StrongARM latch with kickback compensation and output inverters, drawn in sky130 from the arcus-cells primitives with nfet_01v8 and pfet_01v8 only. Every figure of the specification below is of the extracted compact block of step 6, re-sized for the kit's maximum wiring capacitance (Magic's capacitance extraction), from ``signoff run signoff/comparator.toml -j 3`` on 26 December 2026 (``spec/table.md`` and ``values.csv`` of that run), which ended in SIGNOFF PASS. Every binding row holds at the three corners and at -40 C and 125 C of each process corner with nominal wiring capacitance. With the kit's maximum wiring capacitance every binding row holds as well, the delay at ss and -40 C at 4.770 ns and the energy at ff and 125 C at 0.4717 pJ (``signoff run signoff/comparator_cmax.toml -j 2``, section With maximum wiring capacitance). The sizes and their margins are in ``doc/comparator_sizing.rst``, and how they were found, with every candidate and run, in ``doc/comparator_sizing_history.rst``. The kickback analysis is in ``doc/kickback_study.rst``.

Circuit
-------

The input pair M1 M2 (4 x 1.75/0.465 um each) discharges P and Q from the tail M0 (1.1/0.15) when clk rises. The NMOS latch M3 M4 (2 x 1/0.15 each) sits on P and Q under the PMOS latch M5 M6 (2 x 0.5/0.15 each), and S1 to S4 (0.42/0.15 pfet) reset P, Q, X and Y to vdd while clk is low. outp is X inverted and rises when inp is above inn, and outn is Y inverted. MC1 and MC2 (4 x 0.7/0.5 nfet, gates on inp and inn, sources and drains on ``drive``) return charge to the inputs as ``drive``, the clock through two inverters (MB1 and MB2, each drawn as two halves), rises with the tail's fall. Row-end dummies on t, drive, P and Q are devices of the schematic. The schematic is ``designs/comparator/comparator.spice``.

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
     - met3, bottom edge, on the axis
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
     - met1, the n+ rings of the upper region and of the island at the bottom
     - 1.8 V (1.5 V for the delay and yield rows)
   * - vss
     - ground
     - met1, the p+ ring of the NMOS region
     - 0 V, also the substrate tie

The block is 11.66 um wide and 32.73 um tall (381.63 um2), with nothing drawn above met3. From the bottom: an island in its own n-well holds the PMOS halves of the two drive inverters, the NMOS region holds the compensation pair, the tail beside the NMOS halves of the drive inverters, the input pair, and the NMOS latch beside the output inverters' NMOS devices, and the PMOS region holds the PMOS latch beside the output inverters' PMOS devices and one row of the four reset switches. Every device is on the vertical axis or mirrored about it, and the right half's routes are the left half's mirror image, with the nets of the two sides exchanged. The clock climbs the axis from its pin at the bottom to the tail and the island, and a met3 channel each side carries it up to the reset switches. Its LEF obstructs li1 to met4 over the whole block, so that no route of the ADC runs over the latch nodes, and leaves only met5 open above it. On met1 to met3 each pin is left open with a band of 0.28 um (met1, met2) or 0.4 um (met3) around it, wide enough for a router to land on the pin but too narrow for another net: the vdd and vss rings on met1, reached from the block's sides (25.1% of the block's met1), inp, inn, outp and outn on met2 at the bottom and top edges (0.68% of met2), and clk on met3 at the bottom edge (0.27% of met3). No via can land on the rings from above, so the supplies are joined on met1 at the block's sides. In OpenROAD, on the LEF of the drawing of a051b1f (1.23 um taller, with the same pins and bands), with the block in a die 1 um larger on each side and a net from each pin to an IO pin at the die edge, nothing was routed over the block outside the pin bands and detailed routing ended with no violation. With 0.5 um of margin the change of layer down to the met1 rings found no room outside the block and detailed routing left 14 to 71 violations, so the ADC's floorplan keeps at least 1 um around the block. ``designs/comparator/comparator.sym`` is an xschem symbol with these ports in the subcircuit's order (``clk inp inn outp outn vdd vss``). It netlists an instance of the subcircuit ``comparator``, which the testbench includes from the schematic or from the extracted netlist.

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
     - tt at 27 C, ss_hot (ss at 125 C with high resistance and capacitance) and ff_cold (ff at -40 C with low resistance and capacitance) (the kit's resistor and capacitor models; the wiring is extracted at nominal)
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
     - 0.580 / 0.617 / 0.554 mV
     - 0.617 mV, ss_hot
     - at most 0.88 mV
     - 0.263 mV (30%)
     - nominal
   * - offset mean
     - +0.344 / +0.398 / +0.305 mV
     - +0.398 mV, ss_hot
     - within +-2 mV
     - 1.60 mV
     - 40 a corner
   * - offset sigma
     - 3.52 / 3.65 / 3.40 mV
     - 3.65 mV, ss_hot
     - at most 6 mV
     - 2.35 mV (39%)
     - 40 a corner
   * - delay at 1.5 V, 1 mV input
     - 1.919 / 1.941 / 1.877 ns
     - 1.941 ns, ss_hot
     - at most 5 ns
     - 3.06 ns (61%)
     - nominal
   * - energy a decision at 1.8 V, clock included
     - 0.3866 / 0.4093 / 0.3715 pJ
     - 0.4093 pJ, ss_hot
     - at most 0.5 pJ
     - 0.091 pJ (18%)
     - nominal
   * - of it from vdd, clock driver apart
     - 0.3294 / 0.3520 / 0.3144 pJ
     - 0.3520 pJ, ss_hot
     - none
     -
     - nominal
   * - yield at 1.5 V
     - 1 / 1 / 1
     - 1
     - at least 0.95
     - 0.05
     - 40 a corner

The energy row counts the charge that the clock source delivers into clk up to its falling ramp, as the limits file says. ``energy_vdd_pj``, printed beside it by the same bench, is the part drawn from vdd alone, for a budget that gives the clock driver its own line. The difference, 0.057 pJ at every corner, is the clock's gate and wiring load at 1.8 V. ``doc/comparator_sizing.rst`` (Wiring and energy by net) splits the energy by group and by net.

Crossings of process and temperature
------------------------------------

The rows kickback_crossings, delay_crossings and energy_crossings repeat the kickback, delay and energy rows at -40 C and at 125 C of each process corner, on the nominal wiring extraction.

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
     - 0.563
     - 0.669
     - 0.554
     - 0.617
     - 0.554
     - 0.723
   * - delay at 1.5 V, ns (at most 5)
     - 2.767
     - 1.507
     - 4.171
     - 1.941
     - 1.877
     - 1.188
   * - energy at 1.8 V, pJ (at most 0.5)
     - 0.3706
     - 0.4142
     - 0.3706
     - 0.4093
     - 0.3715
     - 0.4253

Every crossing is met. The least margins are the delay at ss and -40 C (17%), where the input pair's current at vdd/2 is lowest, and the energy at ff and 125 C (15%), where the leakage of the minimum-length devices adds to the switched charge. The design targets that were not reached are listed in ``doc/comparator_sizing.rst`` (Design targets not reached).

With maximum wiring capacitance
-------------------------------

Sign-off extracts the wiring once, with Magic's nominal style, and simulates that netlist at every corner. ``signoff/comparator_cmax.toml`` runs the same benches against the same rows on the block extracted with the kit's style for the maximum corner, ``ngspice(hrhc)``, which ``make cmax`` writes with ``designs/comparator/extract_cmax.py``. It gives every signal net 1.19 to 1.34 times its nominal wiring (102.95 fF against 84.73 fF in all). ``signoff run signoff/comparator_cmax.toml -j 2`` on this drawing ended in SIGNOFF PASS:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - row
     - tt / ss_hot / ff_cold
     - worst, crossings included
     - limit
   * - kickback on 5 pF (mV)
     - 0.578 / 0.605 / 0.551
     - 0.605, ss_hot
     - at most 0.88
   * - offset mean, 40 samples (mV)
     - +0.544 / +0.613 / +0.469
     - +0.613, ss_hot
     - within +-2
   * - offset sigma, 40 samples (mV)
     - 3.53 / 3.67 / 3.40
     - 3.67, ss_hot
     - at most 6
   * - delay at 1.5 V (ns)
     - 2.162 / 2.176 / 2.119
     - 4.770, ss at -40 C (5% margin)
     - at most 5
   * - energy at 1.8 V (pJ)
     - 0.4292 / 0.4530 / 0.4137
     - 0.4717, ff at 125 C (6% margin)
     - at most 0.5
   * - yield at 1.5 V
     - 1 / 1 / 1
     - 1
     - at least 0.95

The crossings give 0.551 to 0.605 mV of kick, 1.334 to 4.770 ns of delay and 0.4117 to 0.4717 pJ. Both pairs of rows with least margin grow with the switched wiring of p, q, x and y and of clk, clkb and drive, by 0.60 ns and 0.046 pJ over the nominal extraction.

With wire resistance
--------------------

Sign-off uses Magic's capacitance extraction. ``signoff run signoff/comparator_rc.toml --only spec,pex,lvs -j 3`` extracts the same drawing with wire resistance as well (``parasitics = "rc"``) and runs the same benches. It took 45 min 20 s of wall time and 7901 s of CPU, and every binding row held (``doc/comparator_sizing.rst``, Wire resistance). CI does not run it. Worst figures of the three extractions:

.. list-table::
   :header-rows: 1
   :widths: 25 19 19 19 18

   * - row
     - capacitance only
     - maximum capacitance
     - with wire resistance
     - limit
   * - kickback on 5 pF, corners and crossings
     - 0.723 mV, ff at 125 C
     - 0.605 mV, ss_hot
     - 0.723 mV, ff at 125 C
     - at most 0.88 mV
   * - offset mean
     - +0.398 mV, ss_hot
     - +0.613 mV, ss_hot
     - -0.469 mV, ff_cold
     - within +-2 mV
   * - offset sigma
     - 3.65 mV, ss_hot
     - 3.67 mV, ss_hot
     - 3.59 mV, ss_hot
     - at most 6 mV
   * - delay at 1.5 V, corners
     - 1.941 ns, ss_hot
     - 2.176 ns, ss_hot
     - 2.206 ns, tt
     - at most 5 ns
   * - delay at 1.5 V, crossings
     - 4.171 ns, ss at -40 C
     - 4.770 ns, ss at -40 C
     - 4.658 ns, ss at -40 C
     - at most 5 ns
   * - energy at 1.8 V, corners
     - 0.4093 pJ, ss_hot
     - 0.4530 pJ, ss_hot
     - 0.4079 pJ, ss_hot
     - at most 0.5 pJ
   * - energy at 1.8 V, crossings
     - 0.4253 pJ, ff at 125 C
     - 0.4717 pJ, ff at 125 C
     - 0.4455 pJ, ff at 125 C
     - at most 0.5 pJ
   * - yield at 1.5 V
     - 1
     - 1
     - 1
     - at least 0.95

The resistance moves the trip point without mismatch by -0.64 to -0.75 mV (clocked trip search of ``studies/comparator_sizing/extracted_rc.toml``, -0.763 / -0.692 / -0.821 mV at tt / ss_hot / ff_cold against -0.075 / -0.075 / -0.074 mV). That stays inside the decision bench's 1 mV input at every corner. Most of the shift is the tail node t's feed in the one-row input pair (``doc/comparator_sizing.rst``, Wire resistance), which step 6b redraws. The resistance also slows the edges, so the kick falls at the corners and the delay at slow and cold rises.

Input common mode
-----------------

The stretch rows delay_common_mode and kickback_common_mode move both inputs 100 mV below and above vdd/2 (bench parameter ``cm_shift``). The kickback stays under its row, 0.450 to 0.850 mV, the largest with the inputs 100 mV high at ss_hot. The delay at 1.5 V is 1.08 to 1.41 ns with the inputs 100 mV high. With the inputs 100 mV low it is 5.129 ns at tt, 3.769 ns at ss_hot and 7.418 ns at ff_cold, which misses the stretch row at tt and ff_cold. With the maximum wiring capacitance the kick reaches 0.745 mV, and the delay with the inputs 100 mV low 5.800 / 4.240 / 8.438 ns. The cause has not been analysed, and step 7 measures the common-mode range.

The yield is the share of samples whose trip point lies within +-20 mV and whose delay at 1 mV past it is at most 10 ns. The area, 381.63 um2, meets the stretch row of 400 um2.

Ten further 40-sample sets with other seeds, 400 samples a corner, gave means of -0.73 to +1.14 mV and sigmas of 2.58 to 4.69 mV, each within both rows (``doc/comparator_sizing.rst``, Ten seed sets), and a sigma of 3.85 / 3.94 / 3.76 mV over all 400. A further set of new seeds at 1.5 V kept every sample within the yield window. The systematic offset without mismatch is -0.075 / -0.075 / -0.074 mV on a clocked evaluate of the extracted block (``doc/comparator_sizing.rst``, Systematic offset).

Kickback in the reset phase
---------------------------

When clk falls, S1 to S4 recharge P, Q, X and Y and the compensation's channels return. inp moves by 0.758 / 0.859 / 0.693 mV in the reset phase (``kick_reset_mv`` of the same run), more than in the evaluate at every corner, because the input pair's wider and shorter fingers couple the rise of P and Q more strongly than the 1.5/0.5 fingers of a051b1f did. On the maximum-capacitance netlist of a051b1f at ss_hot the excursion is 0.516 mV as drawn and 0.734 mV with only the pair's sizes changed in the netlist. It has settled to within about 0.001 mV by the next rising edge, which the kickback figure includes. A decision does not see the reset excursion, but a sampling switch that closes early in the reset phase samples it.

Plots
-----

``doc/plots/plots.py`` generated these from extracted runs of the drawing of 229ff1a, before the gate crossing and before the re-sizing for the maximum wiring capacitance (``make plots``), the histogram from the ten seed sets' trip points (``doc/plots/offset_samples.csv``) of that drawing. They were not drawn again for this sizing.

.. image:: plots/kickback_wave.png

inp on 5 pF at ss_hot, the corner with the largest evaluate excursion (0.672 mV on the drawing of 229ff1a, which the plots show; 0.617 mV on this drawing), both polarities of inn, with the clock below. The dip at the clock edge is the tail's fall through M1, the step up is the compensation's charge, and the level after 25 ns is the net kick, which the reset returns.

.. image:: plots/offset_histogram.png

.. image:: plots/delay_vs_input.png

Clock to output against the input difference, each polarity, at both supplies and every corner. At 0.5 mV the polarity against the systematic offset is the slower, and the delay falls by 0.8 to 1.1 ns from 0.5 to 100 mV at 1.5 V (``doc/plots/delay_vs_input.csv``).

Not characterised
-----------------

- Offset and delay over the input common mode beyond the two points above (pending row ``build:characterisation:common_mode``), and the supplies between 1.5 V and 1.8 V.
- Noise.
- Wire resistance in sign-off, which runs on the capacitance extraction, nominal and maximum. The run with resistance is above (With wire resistance), and CI does not run it.
- Metastability: the delay sweep starts at 0.5 mV.
