Library benches
===============

The library has two stretch rows, ``pair_sigma`` on pair_n and ``mirror_ratio`` on mirror_n, and one operating-point bench for each in ``benches/library/``. Both decks take their models, cells and ``.param vdd`` from sign-off, so neither holds a ``.lib`` line or a subcircuit.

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

The drawn mirror_n in ``views/mirror_n.spice`` leaves g apart from dref, so the bench makes that tie itself. The tests in ``tests/test_library_benches.py`` run each bench with ngspice, one thread a run, on the tt or tt_mm section of ``libs.tech/combined/sky130.lib.spice``, the library that sign-off loads. The pair runs on ``views/pair_n.spice`` and the mirror on ``tests/cases/library/mirror_stand_in.spice``, which has the drawn cell's ports and fingers without its dummies. A figure that is missing, printed twice or not a number fails the test.

Hand figures
------------

- **Pair, one finger short.** With one of B's four fingers removed, B needs more gate voltage for the same 20 uA, so the offset goes negative, and positive with one of A's removed. The shift is at least Vt ln(4/3), 7.4 mV, the weak-inversion figure with n = 1. The test holds both orders to that and to each other within 0.1 mV.
- **Pair sigma.** In the combined library the one mismatch draw of nfet_01v8 is on vth0. Its sigma is 3.356 mV um / sqrt(w l) times the factor (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999), which is 1.348 at 1 um by 1 um. Four fingers divide the finger's sigma by 2 and the difference of two devices multiplies it by sqrt(2), so we expect 3.20 mV, the limits file's hand estimate, and 2.37 mV without the factor. ``arcus_cells.kit.vth0_sigma`` reads the slope and the factor from the library's own files. The voff and toxe slopes of ``sky130_fd_pr__nfet_01v8__mismatch.corner.spice`` in ``libs.ref`` are read only by the ``libs.tech/ngspice`` library, so no run here draws them. The test runs 40 seeds and passes within a factor of 1.5 of 3.20 mV either way, which holds the 11% scatter of 40 samples and fails a factor of 2.
- **Mirror ratio.** At equal drain voltages every finger carries the reference finger's current, so N output units give an error of (N / 4 - 1) x 100. The test expects +25 % with 5 units and -25 % with 3.
- **Channel-length modulation.** With dout 0.2 V above v(dref) the error grows by about lambda x 0.2 V. The test asks for a rise above zero and under 10 %.

Results
-------

The test figures were printed by ``.venv/bin/python -m pytest -q -rP tests/test_library_benches.py``, in which 18 tests passed. Each run takes about 6 s, most of it reading the combined library. The sign-off figures come from ``signoff run signoff/library.toml``, which runs both benches on the extracted cells.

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
   * - mirror, 5 and 3 output units
     - +25.000 and -25.000 %
     - pytest, tt, stand-in
   * - mirror, dout 0.2 V above v(dref)
     - 1.713 %, against 3.9e-11 % at equal drains
     - pytest, tt, stand-in
   * - mirror ratio at tt, ss_hot and ff_cold
     - under 4e-11 % in magnitude, 40 uA out
     - ``signoff run signoff/library.toml``, extracted mirror_n

The pair_sigma row has 40 samples and names no corners, so ``signoff run`` measures it at tt only. ``signoff sim signoff/library.toml pair --samples 40 --corner tt,ss_hot,ff_cold`` gave 3.40 to 3.46 mV over the three corners, the highest at ss_hot. The mirror row has no samples and runs at every corner.

Both 40-sample sigmas lie above the 3.20 mV hand figure, by 18 % and 7 %. With 40 samples the estimate of a sigma has a spread of about 11 %.
