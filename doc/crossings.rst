Crossings
=========

The four corners of CI hold the supply, temperature and passives together
with the process. The specification's ranges (3.0 to 3.6 V, 0 to 85 C, and
the kit's bcs and wcs passives) allow more points than that. We ran the short
bench of each block once at seven of them:

- track for the buffer and the bias,
- step for the switch in track,
- sample for the boost, the device stress and the held output,
- loop for both phase margins.

The crossings stand in ``crossings/crossings.toml``, which includes the
sign-off configuration, so every bench and row is the same as in CI. It lies
outside ``signoff/``, so CI never runs it. Each figure below is from the
schematic, printed by ``make -j3 crossings`` on commit 6519f3e, which runs
``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0``
once for each bench and crossing. The whole set took about 33 minutes with
three runs at a time. The mismatch rows and the rows held at tt alone are
not judged at the crossings.

That commit predates the drawn input stage and the longer folding sources and
mirror of the offset work, so these crossings ran on the schematic input stage
and the first-cut folded cascode. They have not been run again since.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - res and cap
     - case
   * - fast_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - fast and hot at the low supply
   * - slow_cold_low_cbcs
     - ss
     - 3.0 V
     - 0 C
     - bcs
     - least boost at ss
   * - slow_cold_high_cwcs
     - ss
     - 3.6 V
     - 0 C
     - wcs
     - most boost, cold
   * - slow_hot_high_cwcs
     - ss
     - 3.6 V
     - 85 C
     - wcs
     - most boost, hot
   * - fast_cold_high_cwcs
     - ff
     - 3.6 V
     - 0 C
     - wcs
     - most boost at ff
   * - sf_hot_low
     - sf
     - 3.0 V
     - 85 C
     - typical
     - mixed skew
   * - fs_hot_low
     - fs
     - 3.0 V
     - 85 C
     - typical
     - mixed skew

Results
-------

Every row met its limit at every crossing, and no block stopped working. The
tightest cases are:

- ``boost_max`` and ``stress_vgs``: 3.224 V at slow_hot_high_cwcs and
  3.220 V at slow_cold_high_cwcs, against 3.3 V. Before the power-up hold the
  peak came from power-up and reached about 0.93 of the supply at ss, which
  would be about 3.33 V at 3.6 V. The steady share is about 0.895.
- ``boost_step``: 0.814 at fast_hot_low, and ``boost_track`` 0.816 there,
  against 0.8. ff with cap bcs gives the smallest share.
- ``rail_stress``: 1.192 at sf_hot_low against the guard of 1.25.

In each table a limit names its row. Figures without a row are printed by the
bench and stand here for completeness.

The figures ``peak_*_v`` of the sample bench are the largest voltage between
any two terminals of each switch device over the sample run, power-up
included, in volts. Ms, Mfollow, Msink and the dummy switch (Mdummyn,
Mdummyp) are held to 3.3 V by the stress rows. The others are the listed
devices on the rails (design review, R5).

.. crossings tables begin: written by crossings/table.py
.. crossings tables end
