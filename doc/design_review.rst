Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand, without circuit simulation. A second
reading of the plan and the specification added three cases (S1 to S3). The
table keeps each fault that held for the plan, its fix and the run or test
that covers it. Rows, benches and tests named here are those of the sign-off
configuration and of ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A bench that ramps the supply with clk already high never charges the
       boost capacitor, so the switch stays off and track, step and the
       track half of loop measure a floating hold node.
     - high
     - Every bench runs clk at 20 MS/s from t = 0. Benches that hold clk
       high do so from a rising edge at least 300 ns before their window,
       and print the lowest boosted VGS (``boost_vgs_v``) and the largest
       hold-node error (``track_error_mv``).
     - Rows ``boost_track``, ``boost_step`` (at least 0.8 of the supply) and
       ``track_error`` (10 mV) at every corner. The datasheet note on the
       first low clock phase is not written yet, because the datasheet is
       not built.
   * - R2
     - A single series voltage injection at M2's gate reads
       Tv = T(1 + r) + r with r near 0.4, and shows 63 to 72 deg for a loop
       whose true margin is 55.5 deg.
     - high
     - The loop bench uses Middlebrook's double injection in a transient
       and combines T = (Tv Ti - 1)/(Tv + Ti + 2). The single-injection
       margins are printed beside the combined one.
     - ``tests/cases/two_pole_loop.sp`` with r = 0.4, run through
       ``measure/loopgain.py`` in ``tests/test_loopgain.py``. The combined
       margin comes out at 55.29 deg against 55.30 deg analytic, the
       voltage-only one at 70.5 deg.
   * - R3
     - The loop gain budget at 4.9 MHz assumed 3 mS per device and left the
       gate of M2 and the boost plates out of the load, so slow_hot gave
       about 27 dB and about -64 dBc.
     - high
     - I0 = 0.5 mA with the pair at 150 um by 0.6 um, and the load lines
       carry the gate and switch plates.
     - Loop at every corner prints ``ugf_track_mhz`` and ``gain_4m9_db``.
       Track at every corner prints ``hd3_dbc`` and ``tail_vds_min_v``.
   * - R4
     - No fixed output capacitor meets both phase margin rows and the loop
       gain within the power budget.
     - high
     - Each switch cell connects a dummy cap_cmim equal to the hold load
       onto the buffer output while the sampling switch is open, through
       its own non-overlapping phase. The buffer has no output capacitor
       beyond its estimated wire load.
     - Loop at every corner, rows ``phase_margin_track`` and
       ``phase_margin_hold``.
   * - R5
     - At 3.6 V the boosted switch and its clock path exceed the 3.3 V gate
       rating of the process specification (sections 2.4 and 2.5).
     - high
     - The boost capacitor is sized so that the boosted VGS stays at or
       below 3.3 V at 3.6 V. Devices whose gate swings between the rails
       cannot be brought under 3.3 V inside the switch cell and are listed
       below as an exception at the top of the supply range.
     - Row ``boost_max`` on the sample bench at every corner, power-up
       included. One crossing run (ff, 3.6 V, cap wcs, res bcs, 0 C) was made
       by hand from a copy of the sign-off's sample deck with the model
       sections changed, and gave a peak of 3.27 V. That deck is not kept, so
       the crossings stay in the open list.
   * - R6
     - A replica tail of another length on the shared vbn line moves the
       tail ratio by about 22% at ss and ff.
     - medium
     - M3b has its own line vbnr from a diode of its own length and
       density in the bias cell.
     - Row ``pair_current`` (450 to 550 uA) at every corner.
   * - R7
     - Without the main node's extra capacitance on the replica node, the
       injection gain for cancelled charging currents comes out at 6 to 8.
     - medium
     - The replica node carries a held-off copy of the injector cascode
       drain (M5b). The first cut uses an injection gain of 8 with a fixed
       current into the sense node, as the design notes describe.
     - Compare at tt (row ``compensation``) and power at tt (row
       ``power``).
   * - R8
     - The input node's HD3 cannot show that an output figure rests on the
       simulator's numerical floor.
     - medium
     - The floor bench runs track at half amplitude and with reltol ten
       times tighter and half the maximum step.
     - Row ``hd3_tight`` (1 dB) at tt, and ``hd3_half_slope_db`` printed.
   * - S1
     - A switch that never opens, or opens 15 ns late, passes every row,
       because the sample bench reads each sample 2 ns before clk rises and
       the buffer output is itself a clean sine.
     - high
     - The sample bench also reads each held value 5 ns after clk falls and
       finds the sampling instant of the fundamental from the phase of the
       held samples against the input.
     - Rows ``hold_change`` (5 mV) and ``aperture`` (-1 to 3 ns from the
       falling edge) at every corner. ``tests/test_sampled.py`` has a
       switch that never opens and a sample taken early.
   * - S2
     - No row holds HD3 and phase margin on the extracted layout, so wiring
       capacitance on the tail nodes could cost several dB of HD3 unseen.
     - high
     - Not built yet. The drawn input_stage will get a configuration of kind
       analog that runs track and loop on its extraction in both buffers at
       all four corners, with HD3 at most -66 dBc and both margins at least
       60 deg.
     - Open list, until the layout exists.
   * - S3
     - With sfdr_error_db read as model less transistors, a model 12 dB too
       low passes a 3 dB maximum.
     - medium
     - ``measure/model_error.py`` prints the absolute difference of the two
       SFDR figures.
     - ``tests/test_model_error.py``, both orders. The model bench itself is
       not built yet and stands in the open list.

Devices on the full rail
------------------------

The process specification rates sg13_hv VGS to 3.3 V, and the supply reaches
3.6 V. In bootstrap_switch the clock inverters and NOR gates (Mi1 to Mi10,
Mnor1, Mnor2), the bootstrap devices Mcharge, Mlock, Mpass, Mstart,
Mdischarge, Mprotect and Mground, and the dummy-switch devices Mdummyn and
Mdummyp have a gate that swings between the rails, so they can see the full
supply from gate to channel. They are an exception at the top of the supply
range. The sampling switch Ms and Mfollow see the boosted VGS, which the
``boost_max`` row holds to 3.3 V.
