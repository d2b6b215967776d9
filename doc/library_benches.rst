Library benches
===============

The library has a binding row, ``mirror_ratio`` on mirror_n, and two stretch rows, ``pair_sigma`` on pair_n and ``mirror_sigma`` on mirror_n. Each cell has one operating-point bench in ``benches/library/``, and the mirror bench serves both mirror rows. Both decks take their models, cells and ``.param vdd`` from sign-off, so neither holds a ``.lib`` line or a subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40 24

   * - bench
     - cell and ports
     - set-up
     - figure
   * - ``pair.sp``
     - pair_n ``da db ga gb s b``
     - 20 uA into each drain, da on ga and db on gb, s and b at 0
     - ``offset_mv``, v(ga) - v(gb)
   * - ``mirror.sp``
     - mirror_n ``dref dout g s b``
     - 10 uA into dref, g on dref, dout held at v(dref) by an E source, s and b at 0
     - ``ratio_error_pct``, (I_out / I_ref / 4 - 1) x 100, with ``iref_ua`` and ``iout_ua``

The drawn mirror_n in ``views/mirror_n.spice`` leaves g apart from dref, so the bench makes that tie itself. The tests in ``tests/test_library_benches.py`` run each bench with ngspice, one thread a run, on the tt or tt_mm section of ``libs.tech/combined/sky130.lib.spice``, the library that sign-off loads. The pair runs on ``views/pair_n.spice``. The mirror's ratio cases run on ``tests/cases/library/mirror_stand_in.spice``, which has the drawn cell's ports and fingers without its dummies, and its sigma and one ratio case run on ``views/mirror_n.spice``. A figure that is missing, printed twice or not a number fails the test.

Hand figures
------------

- **Pair, one finger short.** With one of B's four fingers removed, B needs more gate voltage for the same 20 uA, so the offset goes negative, and positive with one of A's removed. The shift is at least Vt ln(4/3), 7.4 mV, the weak-inversion figure with n = 1. The test holds both orders to that and to each other within 0.1 mV.
- **Pair sigma.** In the combined library the one mismatch draw of nfet_01v8 is on vth0. Its sigma is 3.356 mV um / sqrt(w l) times the factor (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999), which is 1.348 at 1 um by 1 um. Four fingers divide the finger's sigma by 2 and the difference of two devices multiplies it by sqrt(2), so we expect 3.20 mV, the limits file's hand estimate, and 2.37 mV without the factor. ``arcus_cells.kit.vth0_sigma`` reads the slope and the factor from the library's own files. The voff and toxe slopes of ``sky130_fd_pr__nfet_01v8__mismatch.corner.spice`` in ``libs.ref`` are read only by the ``libs.tech/ngspice`` library, so no run here draws them. The test runs 40 seeds and passes within a factor of 1.5 of 3.20 mV either way, which holds the 11% scatter of 40 samples and fails a factor of 2.
- **Mirror sigma.** The output error follows the threshold difference between the reference, one unit of two 1 um by 1 um fingers, and the output, four units of eight fingers. With 4.524 mV for one finger (3.356 mV um times 1.348) the difference has a sigma of 4.524 mV x sqrt(1/2 + 1/8), 3.577 mV. The error is gm/Id times that difference. The test reads gm/Id of one reference finger from ngspice in the bench's own operating point at tt (10 uA a unit, 5 uA a finger), 9.099 /V, which gives 3.25 %, the limits file's hand estimate. The test holds this figure within 3 % of 3.26 % and the sigma of 40 seeds within a factor of 1.5 of it either way.
- **Mirror ratio.** At equal drain voltages every finger carries the reference finger's current, so N output units give an error of (N / 4 - 1) x 100. The test expects +25 % with 5 units and -25 % with 3.
- **Channel-length modulation.** With dout 0.2 V above v(dref) the error grows by about lambda x 0.2 V. The test asks for a rise above zero and under 10 %.

Results
-------

The test figures were printed by ``.venv/bin/python -m pytest -q -rP tests/test_library_benches.py``, in which 20 tests passed. Each run takes about 6 s, most of it reading the combined library. The sign-off figures come from ``signoff run signoff/library.toml``, which runs both benches on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - case
     - figure
     - run
   * - pair, A heavier and B heavier
     - -33.62 and +33.62 mV
     - pytest, tt, ``views/pair_n.spice``
   * - pair sigma, seeds 1 to 40
     - 3.79 mV, mean 0.11 mV
     - pytest, tt_mm, ``views/pair_n.spice``
   * - pair sigma, 40 samples
     - 3.42 mV
     - ``signoff run signoff/library.toml``, tt, extracted pair_n
   * - pair sigma, seeds 1000 to 1199
     - 2.99 mV, 95 % interval 2.72 to 3.32 mV, mean -0.04 mV
     - 200 runs, tt_mm, ``views/pair_n.spice``
   * - mirror, 5 and 3 output units
     - +25.000 and -25.000 %
     - pytest, tt, stand-in
   * - mirror, dout 0.2 V above v(dref)
     - 1.713 %, against 3.9e-11 % at equal drains
     - pytest, tt, stand-in
   * - mirror ratio at tt, ss_hot and ff_cold
     - worst -3.4e-11 % at ff_cold, 40 uA out
     - ``signoff run signoff/library.toml``, extracted mirror_n
   * - mirror sigma, seeds 1 to 40
     - 3.48 %, mean 0.00 %, hand 3.25 %
     - pytest, tt_mm, ``views/mirror_n.spice``
   * - mirror sigma, 40 samples
     - 2.870 %
     - ``signoff run signoff/library.toml``, tt, extracted mirror_n

The pair_sigma row has 40 samples and names no corners, so ``signoff run`` measures it at tt only. ``signoff sim signoff/library.toml pair --samples 40 --corner tt,ss_hot,ff_cold`` gave 3.40 to 3.46 mV over the three corners, the highest at ss_hot. The mirror_ratio row has no samples and runs at every corner, and the mirror_sigma row, like pair_sigma, runs at tt only. ``signoff run signoff/library.toml`` ends in SIGNOFF PASS with 8 checks passed.

The 200 pair samples were run outside the tests with the deck that ``simulate`` in ``tests/test_library_benches.py`` writes: ``benches/library/pair.sp`` on ``views/pair_n.spice``, the tt_mm section of ``libs.tech/combined/sky130.lib.spice``, ``.option seed`` from 1000 to 1199, one ngspice thread a run and three runs at once. Their sigma is 2.99 mV, with a chi-square 95 % interval of 2.72 to 3.32 mV for n = 200, and the 3.20 mV hand figure lies inside it. A sigma of 40 samples falls between 0.78 and 1.22 times the true sigma in 95 % of sets, which is 2.33 to 3.65 mV about 2.99 mV. The five 40-seed sets of the 200-sample run gave 2.75 to 3.59 mV. Sign-off's 3.42 mV lies inside that scatter. The test's 3.79 mV for seeds 1 to 40 lies just above it, where about 1 % of 40-sample sets fall, and inside the test's factor of 1.5.

The mirror's two 40-sample figures, 3.48 % on the view and 2.870 % from sign-off, are 1.07 and 0.88 times the 3.25 % hand figure, both inside the same 0.78 to 1.22 band.
