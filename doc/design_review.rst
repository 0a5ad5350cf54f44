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
       rating of the process specification (sections 2.4 and 2.5). During
       power-up the first cut boosted the gate from a buffer output railed
       at the supply (5.94 V from ground at tt), and Mstart saw 3.97 V on
       every cycle.
     - high
     - The boost capacitor is sized so that the boosted VGS, read against
       the lower of buffer output and hold node, stays at or below 3.3 V at
       3.6 V. Each switch cell stays in hold, with the buffer output held
       between about 0.8 and 1.6 V, until vbn is near its final value.
       Mstart has a cascode. Devices whose gate or drain swings between the
       rails are listed below as an exception at the top of the supply
       range.
     - Rows ``boost_max``, ``stress_vgs``, ``stress_vgd``, ``stress_vds``
       (3.3 V) and ``rail_stress`` (1.25 of the supply) on the sample bench
       at every corner, power-up included. The sample bench also runs at
       seven crossings outside CI (``make crossings``, see the crossings notes),
       among them ss and ff at 3.6 V with cap wcs.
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
     - Both input stage cores are drawn, and ``signoff/cattail.toml`` gives
       them their layout, so every bench of the whole circuit simulates their
       extraction in both buffers. The locked rows apply there unchanged.
     - Rows ``hd3_buffer``, ``phase_margin_track`` and ``phase_margin_hold``
       at every corner on the extracted core, and ``compensation`` at tt
       with both cores extracted.
   * - S3
     - With sfdr_error_db read as model less transistors, a model 12 dB too
       low passes a 3 dB maximum.
     - medium
     - ``measure/model_error.py`` prints the absolute difference of the two
       SFDR figures.
     - ``tests/test_model_error.py``, both orders. The model bench itself is
       not built yet and stands in the open list.

A later reading of the first cut, its netlists, benches and whole sign-off
run, added five cases (C1 to C5).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - The held HD3 (-78.1 dBc at tt) lies 45 dB above the buffer's, and each
       side carries HD2 near -66 dBc that cancels only in the difference. A
       single-ended model whose cubic comes from the buffer alone would give
       SFDR far above the transistors.
     - high
     - The mechanism is in the design notes (section Held output
       distortion). It is a static error left by the switch turn-off on a
       buffer output that cannot absorb it within the turn-off, and the
       switch driven from 100 ohm shows about 10 dB less HD3. The model must
       be differential and take the switch's term with the buffer driving.
     - The ``turnoff`` bench (no row), whose held transfer gives the
       model's switch term with the buffer driving, and rows
       ``model_sfdr`` and ``model_sfdr_2pf``, both open since the switch
       fix (failures notes, section Model SFDR after the switch fix).
   * - C2
     - The 3-sigma offset of 12.3 mV from 30 samples leaves about a 15%
       chance that the true sigma exceeds what the 15 mV row allows.
     - medium
     - The breakdown showed the folding sources' length term as the largest
       part. They are now 1 um long on their own bias line vbpf, and the
       mirror 0.8 um (design notes, section Offset).
     - Row ``offset`` at tt, and ``make offset-record`` (200 samples, with
       the 95% bound of the 3-sigma figure in the design notes).
   * - C3
     - The boost peak is a larger share of the supply at ss than at ff, so
       at ss, 3.6 V and cap wcs it could pass 3.3 V at a point no corner
       runs. The boosted VGS was read against the buffer output only.
     - medium
     - Every boost figure is read against the lower of the buffer output
       and the hold node, and the short benches run at seven crossings.
     - Rows ``boost_track``, ``boost_step`` and ``boost_max`` at every
       corner; ``make crossings`` with its record in the crossings notes.
   * - C4
     - At power-up the buffer output passed the supply and the boosted gate
       reached 5.94 V from ground while the switch tracked, and no figure
       bounded what the switch devices saw.
     - medium
     - Each switch cell holds itself in hold until vbn is near its final
       value, and Mstart has a cascode (row R5 above).
     - Rows ``stress_vgs``, ``stress_vgd``, ``stress_vds`` and
       ``rail_stress`` on the sample bench at every corner, power-up
       included.
   * - C5
     - The compensation balanced estimated wire loads of 20 fF and 2.5 fF on
       the two tail nodes, so extraction could eat into its improvement.
     - medium
     - Compare with the replica node load at 2 and 4 times and the main one
       at 2 times keeps 97 to 101% of the improvement (design notes, section
       Compensation against the node loads). The drawn cores replace the
       estimates with their extraction.
     - Row ``compensation`` at tt with both cores extracted.

Review of the modes plan
------------------------

The plan for power-down was read against the built switch and bias cells,
again by hand. Four of its cases are power-down's, and the fifth is the
time that the new benches add to CI.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - M1
     - With pd high and the reference still flowing, MR2, MR3 and MR4 take
       their gates from iref and each sinks 40 uA through the pulls on vbp,
       vbpc and vbpf, about 120 uA in all.
     - high
     - Moffi grounds iref in power-down (design notes, section Power-down).
     - Row ``sleep_current`` at every corner, read from a transient with the
       reference at 10 uA, and the planted fault that leaves Moffi out.
   * - M2
     - pd turns off both devices that drive wait, so wait keeps its low
       state, the cells keep switching on clk through sleep, and at wake the
       outputs run towards vdd before vbn is up.
     - high
     - Mrearm lifts wait in power-down, so the cell is in hold with clk
       running or stopped, and when the supply ramps with pd high.
     - Rows ``sleep_rail_stress`` and the sleep stress rows at every corner.
       ``make pd-cases`` with clk stopped high and low and with pd high
       through the supply ramp. The sleep bench fails if a track node
       pulses while pd is high.
   * - M3
     - With ready low, Mlift feeds the buffer output, which Mclamp ties to
       the diode Msink, a DC path of tens of uA in each cell.
     - high
     - clamp is a NOR of ready and pd, Mliftoff cuts Mlift, and long NMOS
       devices ground the buffer outputs, hold nodes and dummy loads.
     - Row ``sleep_current``.
   * - M4
     - Each cell made its own ready, which reached the clock NAND at any
       point of the clock period, so one side could start with a runt track
       phase.
     - medium
     - One release cell for both sides lets ready rise only while clk is
       low, and the ``ready`` port comes from it.
     - Row ``first_track`` at every corner, and ``make pd-cases`` with the
       pd edge at four places in one clock period at slow_cold and
       fast_cold.
   * - M5
     - The 2 pF sample at 31 of 128 cycles, with step, loop and the sleep
       deck, would add about 165 core-minutes to a CI that already ran 54
       to 67 minutes.
     - medium
     - Row ``settling_constant`` reads its own short bench (``side``), so
       the planted switch fault no longer reruns the model bench. The input
       stage is simulated from an extraction with parallel devices merged
       (layout notes, section Extraction
       for simulation). The loop bench runs one
       204 ns window in each phase. The 2 pF sample runs 15 of 64 cycles,
       with 31 of 128 as ``make sample-2pf-record``, and sleep and wake
       share one deck.
     - The CI time recorded in the README with its commit.

Review of the verification-cost plan
------------------------------------

The plan to cut the cost of the sign-off was read against the benches, the
configuration, the locked limits and the switch and top-level netlists, by
hand and without simulation. Each fix keeps every row, corner and mismatch
sample.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - Both phase margins from .ac with the clock held. At an operating point
       the boost capacitor holds no charge, so the gate of Ms sits at vdd at
       most and Ms sees 1.65 V of VGS at tt and 1.35 V at the slow corners,
       against about 2.8 V in the transient. The hold load's zero falls into
       the crossover, and the track margin would be that of a partly unloaded
       buffer. With clk high the release latch is also bistable at DC.
     - high
     - The track margin stays on the transient double injection at every
       corner in both modes, at a step of 0.05 ns. Only the hold margin moves
       to .ac, with clk low.
     - The loop bench's rows at every corner in both modes, and the .ac hold
       margin set beside the whole transient of 45a5c8c's loop bench at
       every corner in both modes in the design notes, section Verification
       cost (that bench stays as ``loop_transient``, which ``make
       loop-transient`` runs at tt).
   * - V2
     - Clocked time costs about 2.1 CPU-minutes a microsecond at 20 MS/s,
       against 0.6 for the 0.1 ns cap on the step, so a coarser step saves
       little, and the first list of levers still left about 370
       CPU-minutes.
     - high
     - Clock-held decks (track, step, loop, side) start from an operating
       point with clk low, with the gate of Ms at vss and the boost
       capacitor across the rails, in place of the power-up ramp and clock
       burst. Power-up stays in sample, power and sleep, whose stress rows
       read it. The sleep deck ends once wake can be read. Each lever has an
       estimate beside it.
     - The before and after runs of each bench in the design notes, section
       Verification cost, and the CPU table of the whole CI in the README.
   * - V3
     - A fault runs its row at every corner that the row names, and a new
       row also runs in the main sign-off, so a short power-down row at every
       corner would save almost nothing.
     - medium
     - Row ``sleep_current_ramp`` runs at tt only, with pd raised with the
       supply, and the planted fault aims at it. ``sleep_current`` keeps the
       whole deck at every corner.
     - The planted fault ``iref_pull_missing`` in every CI run.
   * - V4
     - The same commit took 44 and 73 minutes on two eight-core machines, so
       a budget met on the faster one can fail on the slower.
     - medium
     - The budget is stated against 45a5c8c's cost on the same machine, and
       CI prints its CPU-minutes beside its wall time.
     - The README's CPU table, with both commits run on one machine.
   * - V5
     - settling.py takes the final value from the last fifth of a segment,
       so a segment of length L reads settling up to 0.8 L. A window cut to
       today's figure fails a design that meets its row, and a side window
       cut to the clean constant lets the planted switch fault (3.66 ns) stop
       unsettled, which counts as no catch.
     - medium
     - Windows are sized by the limit: step segments of 40 ns, and the side
       deck's step window long enough for a 2.9 ns constant and its
       final-value window.
     - Rows ``settling`` and ``settling_2pf`` at every corner, and the
       planted fault ``switch_length_typo`` in every CI run.

Review of the switch plan
-------------------------

The plan to cut the switch's turn-off error was read against the built
switch, hold_extra and top-level netlists, the sample, step and model
benches and the design, model and crossings notes, by hand and without
simulation. The targets are our own; the locked limits did not change.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - T1
     - The first plan ranked the levers by the body-effect charge of Ms,
       about 3 fC over the input range, whose curvature gives HD2 near
       -86 dBc and HD3 near -117 dBc, against -71.6 and -82.1 dBc measured.
       The measured HD3 also depends on the drive (-92.2 dBc from 100 ohm).
     - high
     - The ``turnoff`` bench (one side at eleven DC levels) split the error
       before any fix: turn-off order, drive, Ms and Mfollow widths, the
       gate fall and the dummy timing, in both modes (failures notes,
       section Held SFDR set by the switch turn-off). The fix follows it:
       the top plate is held until Ms opens, a fixed load sits on the buffer
       output and a cancelling edge lands just after the opening (design
       notes, section Bootstrapped switch).
     - The stretch rows ``sfdr_target_tt``, ``sfdr_target``,
       ``sfdr_2pf_target_tt`` and ``sfdr_2pf_target`` at every corner, and
       rows ``model_sfdr`` and ``model_sfdr_2pf``, whose switch term comes
       from the ``turnoff`` deck with the buffer driving.
   * - T2
     - Closing the dummy load earlier, so that the buffer output absorbs the
       kick, puts the dummy's stale charge (up to 0.19 V away at 4.84 MHz) on
       the sample, about 80 mV.
     - high
     - Break-before-make stays. A fixed capacitor on the buffer output is
       costed in settling and buffer HD3, not in phase margin.
     - Rows ``dummy_margin`` and ``dummy_margin_2pf`` at every corner (the
       sample bench's least time from Ms opening to the dummy load closing),
       and rows ``settling``, ``settling_2pf`` and ``hd3_buffer``.
   * - T3
     - A gate fall of about 1 V/ns outlasts the non-overlap chain, so the
       dummy closes onto a conducting Ms and Mground pulls the bottom plate
       while Mfollow conducts, worst at fast_cold.
     - high
     - The gate keeps its fast fall to the opening of Ms and stops near
       1.1 V on Cfloor, below the opening at every input. Mground, Mcharge
       and the floor reset act later on holdc and dummyd. The sample bench
       prints the margin of the dummy close over the opening at every
       corner. The step bench holds clk high after its first low phase and
       has no turn-off to read.
     - Rows ``dummy_margin`` and ``dummy_margin_2pf`` at every corner,
       fast_cold and slow_cold included.
   * - T4
     - The plan had no mechanism for the 2 pF mode at 3.6 V (62.5 dB at ss,
       0 C, cap wcs against 80.4 to 89.2 dB at every 3.0 V crossing).
     - high
     - Traced to the input-dependent capacitance of hold_extra's
       transmission gate, not its resistance (failures notes, section 2 pF
       SFDR at 3.6 V). The extra capacitor is now switched at its vss end.
     - Row ``sfdr_2pf`` and the stretch rows of the 2 pF mode at every
       corner, and the sample bench in both modes at every crossing
       (crossings notes, section Held output after the switch fix).
   * - T5
     - A compensating device with the boosted VGS couples the input onto
       the hold node, up to 4.8 mV in hold, or shares the charge of a
       precharged plate with the sample.
     - medium
     - Ccancel is driven from the rails by two inverters after ckb, and is
       shown in both modes.
     - Rows ``hold_change``, ``sfdr`` and ``sfdr_2pf`` at every corner.

Devices on the full rail
------------------------

The process specification rates sg13_hv VGS to 3.3 V, and the supply reaches
3.6 V. In bootstrap_switch every device but Ms, Mfollow, Msink and the dummy
switch has a gate or drain that swings between the rails, so it sees the
full supply and exceeds 3.3 V at the top of the supply range. Edges take some
of them further. The sample bench prints the largest voltage between any two
terminals of every device of its stress list over the whole run, power-up
included. The table lists each switch device that goes over 3.3 V at some
corner.

.. sample stress table begin: written by doc/rail_table.py

From the sample bench in both modes, the larger of the two at each corner, in
the whole sign-off run of ``.ci/run`` on a clean clone of commit 26627dd
(extracted input stage, schematic switch):

============== ====== ========= ========== ==========
device         tt     slow_hot  slow_cold  fast_cold
============== ====== ========= ========== ==========
Mi1p           3.40   3.11      3.09       3.69
Mi1q           3.40   3.11      3.09       3.70
Mi1n           3.35   3.06      3.06       3.65
Mi1m           3.36   3.06      3.05       3.66
Mi2p           3.40   3.11      3.09       3.69
Mi2n           3.39   3.11      3.10       3.69
Mi3p           3.39   3.09      3.09       3.70
Mi3n           3.37   3.06      3.07       3.67
Mi4p           3.39   3.09      3.09       3.70
Mi4n           3.40   3.09      3.10       3.70
Mi5p           3.61   3.30      3.29       3.92
Mi5n           3.56   3.24      3.24       3.87
Mi6p           3.61   3.30      3.30       3.94
Mi6n           3.58   3.26      3.26       3.91
Mi7p           3.36   3.06      3.06       3.67
Mi7n           3.36   3.06      3.06       3.67
Mi8p           3.35   3.04      3.05       3.65
Mi8n           3.36   3.06      3.06       3.67
Mi9p           3.58   3.27      3.28       3.88
Mi9n           3.57   3.25      3.25       3.88
Mi10p          3.60   3.28      3.29       3.92
Mi10n          3.57   3.25      3.25       3.89
Mnor1p         3.40   3.11      3.09       3.69
Mnor1q         3.47   3.16      3.16       3.77
Mnor1n         3.39   3.11      3.09       3.69
Mnor1m         3.47   3.16      3.16       3.78
Mnor2p         3.37   3.07      3.07       3.66
Mnor2q         3.50   3.18      3.19       3.81
Mnor2n         3.39   3.10      3.10       3.68
Mnor2m         3.50   3.19      3.19       3.82
Mcharge        3.50   3.19      3.19       3.82
Mpass          3.45   3.46      3.47       3.66
Mlock          3.45   3.46      3.47       3.66
Mstart         3.39   3.11      3.08       3.67
Mstartc        3.28   3.02      3.03       3.52
Mground        3.36   3.06      3.06       3.67
Mprotect       3.45   3.36      3.35       3.78
Mdischarge     3.38   3.07      3.08       3.68
Mchargelock    3.49   3.30      3.36       3.75
Mchargeprotect 3.50   3.19      3.19       3.82
Mchargeon      3.47   3.16      3.16       3.78
Mfloorreset    3.36   3.06      3.06       3.67
Mcancel1p      3.56   3.24      3.25       3.87
Mcancel1n      3.46   3.15      3.15       3.76
Mcancel2p      3.56   3.24      3.25       3.87
Mcancel2n      3.54   3.22      3.24       3.85
Mwaitp         3.23   2.92      2.93       3.54
Mwaitn         3.30   3.00      3.00       3.60
Mw1p           3.31   3.02      3.01       3.61
Mw1n           3.39   3.10      3.08       3.68
Mw2p           3.38   3.08      3.08       3.70
Mw2n           3.38   3.08      3.08       3.69
Mlift          3.26   2.97      2.96       3.57
============== ====== ========= ========== ==========

.. sample stress table end

Figures are in volts. The NAND, inverter and NOR devices (Mi, Mnor), the
detector and its inverters (Mwaitp, Mwaitn, Mw1, Mw2), Mlift, Mground,
Mdischarge and Mfloorreset see the supply by construction, and up to 0.11 V
more on edges. Mi5, Mi6, Mi9 and Mi10 see up to 0.34 V more, the Ccancel
inverters (Mcancel1p, Mcancel1n, Mcancel2p, Mcancel2n) up to 0.27 V, and
Mnor1q, Mnor1m, Mnor2q, Mnor2m and the charge order (Mcharge, Mchargeprotect,
Mchargeon) up to 0.22 V. Mpass and Mlock see the supply in hold and the
end-of-track lift of the top plate, up to 0.47 V above the supply at
slow_cold, and Mchargelock, which shares the top plate and pgate with them,
up to 0.36 V. Mprotect sees the discharge transient of the boosted gate, up to
3.78 V at fast_cold and 0.36 V above the supply at slow_hot. The bench does
not say between which two terminals, so the figure is read against the gate
rating as the others are. Mstart goes up to 0.11 V above the supply and its
cascode Mstartc up to 0.03 V. Row ``rail_stress`` holds the largest of these
at 1.25 of the supply as a guard, not as a rating.

Mpreset and Mclamp stay under 3.3 V in the sample bench of the same run (3.09
and 3.04 V at fast_cold in the 2 pF mode), whose supply ramps over 100 ns. On a fast supply
ramp at 3.6 V they pass 3.3 V as well. This was seen in a whole-circuit
transient with a 10 ns ramp, which is not a bench of the project, and the
table gives no figure for it.

The power-down devices of the switch and bias cells and the devices of the
release cell have their gates on pd, its complement, ready or the logic
levels of the release, so they see the full supply as well. The sleep bench
reads them through power-down and wake-up (``signoff sim
signoff/cattail.toml sleep``).

.. sleep stress table begin: written by doc/rail_table.py

From the sleep bench in the whole sign-off run of ``.ci/run`` on a clean clone
of commit 26627dd (extracted input stage, schematic switch):

=========== ====== ========= ========== ==========
device      tt     slow_hot  slow_cold  fast_cold
=========== ====== ========= ========== ==========
Mi11p       3.31   3.02      3.01       3.61
Mi11n       3.33   3.04      3.03       3.63
Mi12p       3.39   3.08      3.08       3.67
Mi12n       3.39   3.08      3.08       3.67
Mnor3p      3.37   3.07      3.07       3.67
Mnor3q      3.61   3.25      3.30       3.93
Mnor3n      3.42   3.10      3.11       3.71
Mnor3m      3.42   3.10      3.11       3.71
Mw2q        3.35   3.05      3.05       3.64
Mw2m        3.33   3.04      3.03       3.63
Mliftoff    3.35   3.05      3.05       3.65
Mrearm      3.31   3.02      3.01       3.61
Mpdin       3.30   3.00      3.00       3.60
Mpdout      3.30   3.00      3.00       3.60
Mpddummy    3.30   3.00      3.00       3.60
Mpdp        3.31   3.02      3.01       3.61
Mpdn        3.33   3.04      3.03       3.63
Moffi       3.30   3.00      3.00       3.60
Moffn       3.30   3.00      3.00       3.60
Moffnr      3.30   3.00      3.00       3.60
Moffnc      3.30   3.00      3.00       3.60
Moffp       3.31   3.02      3.01       3.61
Moffpc      3.31   3.02      3.01       3.61
Moffpf      3.31   3.02      3.01       3.61
Mg1p        3.46   3.19      3.15       3.74
Mg2p        3.46   3.19      3.15       3.74
Mg3p        3.46   3.19      3.15       3.74
Mg1n        3.39   3.08      3.08       3.70
Mg2n        3.40   3.11      3.09       3.70
Mg3n        3.35   3.06      3.05       3.65
Ma1p        3.44   3.12      3.12       3.75
Ma2p        3.44   3.12      3.12       3.75
Ma3p        3.46   3.19      3.15       3.74
Ma4p        3.65   3.30      3.36       3.97
Ma1n        3.68   3.35      3.43       3.96
Ma2n        3.35   3.06      3.05       3.65
Ma3n        3.40   3.11      3.10       3.68
Ma4n        3.37   3.06      3.06       3.68
Mo1p        3.44   3.12      3.12       3.75
Mo1n        3.43   3.11      3.12       3.75
=========== ====== ========= ========== ==========

.. sleep stress table end

The pulls of the bias cell and the long pulls of the switch cell see the
supply and no more. The latch devices Ma4p and Ma1n see up to 0.43 V more on
the edges of the release, and Mnor3q up to 0.33 V, as the series NOR devices
above do. Row ``sleep_rail_stress`` holds all of them at 1.25 of the supply.

The hold_extra cell of the 2 pF mode adds devices of the same kind. Its rate
inverters (Minvp, Minvn, Mbufp, Mbufn) see the supply by construction, and
so do the bottom-plate switches (Mholdground, Mdummyground), whose gates
swing between the rails, and the ties (Mholdtie, Mdummytie) with their gate
at vss against a hold node near 1.65 V while rate is high. All have the
rated lengths. The sample bench counts them in ``rail_stress`` but does not
print them one by one, so they are not in the tables above.
