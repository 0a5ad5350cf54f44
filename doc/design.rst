cattail design notes
====================

cattail is a differential track-and-hold for the receive ADC of a wearable
ultrasound patch, built on the IHP SG13G2 sg13_hv devices. Each side has a
unity-gain folded-cascode buffer with tail current compensation, a
bootstrapped NMOS switch with a dummy load, and a 1 pF cap_cmim hold
capacitor. One cascode bias cell, fed by a 10 uA reference, biases both
buffers. While clk is high the switches conduct and the hold capacitors
follow the buffers. On the falling edge they open and hold the sample for the
ADC until clk rises again.

Figures in these notes are from the schematic at tt (3.3 V, 27 C) unless a
corner or the extracted layout is named. Each one names the bench of the
sign-off configuration that printed it (``signoff sim signoff/cattail.toml
BENCH --corner tt``, with ``--schematic`` since the core is drawn). The
bias figures of the input stage are from the schematic with the finger
counts of the drawn core, the other figures from the schematic before it
was drawn.

Input stage
-----------

The pair M1/M2 is 150 um by 0.6 um, about 1.7 uA/um at 0.26 mA per device.
Its body is the substrate, so at 1.65 V input the pair sees about 0.75 V of
body bias and a VGS of 0.90 V (bench ``bias_point``). The main tail M3
(320 um by 1 um) sinks about 1.03 mA, and the compensation branch returns
about 0.52 mA of it, so the pair carries 508 uA (``bias_point``) and 507 uA
in the whole circuit (``track``, row ``pair_current``).

The replica pair M1b/M2b is a quarter of the main pair. Its drains meet in
the sense node, which a PMOS diode M6b with cascode M8b loads. The injector
M7b is eight times M6b and returns its current through the cascode M9b into
the main tail node. M10b, a current source from vbp, takes a fixed 115 uA of
the replica current, so M6b carries only 65 uA and the injected DC is
520 uA, while every change of the replica current still reaches the main
tail with a gain of 8. The replica tail M3b (56 um by 1 um) sits on its own
line vbnr and sinks 179 uA, which is 1.4 times a quarter of the pair
current.

The compensation works on the main tail node. When the common mode moves,
the main tail current changes through the output conductance of M3 and the
charging of the tail node, and the replica tail changes in the same way at
its own scale. With a gain of 8 the injected change is 8 x 179 uA / 1.03 mA,
about 1.4 times the relative change of the main tail. This ratio is the first
cut's choice. A sweep of the gain and the replica tail against HD3 has not
been run yet. The replica node carries M5b, a held-off copy of one eighth
of the M9b drain, so that its capacitance scales with the gain.

``input_stage_plain`` keeps the same pair, replica and sense, but its
injector gate is tied to VDD and its M3 is 160 um, sized for the pair current
alone. The input load on the source is then the same as in the design, and
only the compensation is missing.

Folded cascode and bias
-----------------------

The PMOS folding sources (150 um by 1 um) carry 0.49 mA each, the PMOS
cascodes are short (0.4 um) to keep the folding pole high, and the NMOS
cascoded mirror (32 um by 0.8 um) runs at about 7 uA/um. The lengths of the
folding sources and of the mirror are set by offset (see Offset below). The
buffer has no output capacitor beyond its estimated wire load, because the
dummy load of the switch keeps the load the same in both phases.

The bias cell mirrors iref into 40 uA diodes for vbp, vbpf, vbn, vbnr, vbnc
and vbpc. Every diode has the length and density of the devices that it
biases, so the ratio of each mirror holds at every corner. For this reason
the folding sources have their own line vbpf from a 1 um diode, while vbp
keeps its 0.5 um diode for M10b of the input stage. Each line has 1.4 pF of
cap_cmim decoupling.

The triode devices MC3 and MC2 of the cascode bias stacks set the drain
voltage of the folding sources and of the mirror. They are sized so that
both stay 0.16 to 0.24 V above their saturation voltage at every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - folding source VSD
     - its VDSAT
     - mirror VDS
     - its VDSAT
   * - tt
     - 0.51 V
     - 0.32 V
     - 0.47 V
     - 0.28 V
   * - slow_hot
     - 0.57 V
     - 0.36 V
     - 0.55 V
     - 0.31 V
   * - slow_cold
     - 0.50 V
     - 0.30 V
     - 0.44 V
     - 0.26 V
   * - fast_cold
     - 0.49 V
     - 0.30 V
     - 0.43 V
     - 0.26 V

The saturation voltages are the model's VDSAT at 1.65 V input (``signoff sim
signoff/cattail.toml bias_point --corner C``).

Bootstrapped switch
-------------------

The sampling switch Ms is 20 um by 0.6 um. A boost capacitor of 21 um by
21 um is charged to VDD in hold and placed between the buffer output and the
gate of Ms in track. Its size sets the boosted VGS as a share of VDD, which
is largest at ss, where the thicker oxide loads the capacitor least, and
smallest at ff. It must stay at or below 3.3 V at ss and 3.6 V with cap wcs,
and above 0.8 of the supply at the top of the input range with cap bcs. Every
boost figure is read against the lower of buffer output and hold node,
because that node is the source of Ms. At each track start the hold node
sits up to 0.27 V below the buffer output.

Mstart pulls the gate of Mpass to the bottom plate in track. At the end of
track Ckick and Mlock lift that gate to the boosted top plate while ck is
already low, so Mstart sits under the cascode Mstartc, whose gate is at VDD.
Both are 2 um wide. Wider devices cost boost (see the failures notes).

Turn-off runs in a fixed order, so that the boost capacitor carries nothing
onto the buffer while Ms is still on:

- Ckick (8 um square) lifts the gate of Mpass to the top plate as ck falls,
  so Mpass has isolated the top plate before the gate of Ms starts to fall.
- The gate is discharged through Mprotect and Mdischarge (5 um by 0.6 um)
  into Cfloor (12 um square, about 220 fF), which stops it near 1.1 V, well
  below the opening of Ms. Mground then returns the bottom plate to vss.
- Mcharge has a gate of its own (charge_gate), held at the top plate by
  Mchargelock in track and pulled low through Mchargeprotect and Mchargeon
  only on dummyd, after Mground has brought the top plate back near VDD.
  Mfloorreset then empties Cfloor and the gate on holdc.
- Ccancel (3.5 um square, 19 fF) on the hold node steps up two inverters
  after ckb. The first inverter is weak and long (Mcancel1n 1 um by 2 um), so
  the edge lands just after Ms has opened and all of its charge stays on
  the hold node. It puts back most of the charge that Ms takes from the hold
  node as it opens, and it is driven from the rails.
- Cload (32 um square, 1.5 pF) is a fixed load on the buffer output. It cuts
  the drop of the buffer output under the gate charge of Ms from 106 mV to
  30 mV at tt. Mfollow is 2 um wide for the same reason.

In the first cut Mcharge sat on the gate of Ms. It returned the top plate to
VDD while Mfollow still tied the bottom plate to the buffer, and the bottom
plate dragged the buffer output 133 mV down while Ms conducted (failures
notes, section Held SFDR set by the switch turn-off). With the gate stopped
at 1.1 V, Mpass and Mlock see no more than the supply while the top plate
waits for Mground, where a gate at vss put up to 4.5 V across them.

A NAND of clk and ready and two NOR gates with delay inverters give
non-overlapping phases. The dummy switch, a CMOS pair at the rated lengths,
closes onto a cap_cmim of 1.2 pF only after the sampling switch has opened,
and opens before it closes again. The sample bench prints the least time
from Ms opening to the dummy load closing over its record, both sides, and
rows ``dummy_margin`` and ``dummy_margin_2pf`` hold it above zero at every
corner. The step bench holds clk high after its first low phase, so it has
no turn-off to read.

Power-up hold
-------------

The bias lines come up about 100 ns after the supply, vbp well before vbn.
In that time the folding sources pull each buffer output to the supply. Each
switch cell therefore takes vbn and vbp and stays in hold until vbn is near
its final value:

- Mwaitp (1/8 of the vbp diode) and Mwaitn (1/4 of the vbn diode) fight on
  the node wait, which Cwait lifts with the supply before any bias current
  flows. wait falls when the vbn mirror carries half its final current.
- An inverter squares wait up into biased, the cell's output to the release
  cell, which combines both sides into one ready (section Power-down). ready
  gates clk in the input NAND, so the cell runs its hold phase (boost
  capacitor charging) until release. A NOR of ready and pd gives clamp.
- While clamp is high, Mclamp ties the buffer output to the diode Msink and
  the weak Mlift lifts it from below, which keeps the output between about
  0.8 and 1.6 V. The dummy switch and Ms then see neither the supply nor
  ground across their gates. Mpreset brings the hold node to the buffer
  output, so the first track does not dump an empty hold capacitor onto it.
- The NMOS half of the dummy switch (Mdummyn) stays open until release. The
  PMOS half closes as soon as the buffer output is a threshold above vss, so
  the dummy load follows the output through the hold.

Release came about 265 ns after the start of the supply ramp at tt, in the
cut copy of the sample deck described in the failures notes, which also gave
the output window above. The sample, power and sleep benches, which ramp the
supply, open their windows at 0.5 us or later, after ready has risen at every
corner (276 ns at slow_cold). The clock-held benches start from an operating
point with clk low and never pass through the hold. So no window sees the hold
itself. In operation the added devices are off. Mclamp,
Mlift and Mpreset add junction capacitance to the buffer output and the hold
node (Mpreset is 1 um wide to keep hold leakage low). With them and the
Mstart cascode, SFDR at tt went from 78.1 to 81.6 dB, the held gain from
0.9981 to 1.0019, and settling at slow_hot from 5.47 to 5.76 ns.

Power-down
----------

pd at VDD turns off every current path of the macro, and pd at vss starts
the power-up path again. pd, like clk, is a static pin at VDD levels, and
each cell that needs its complement has its own inverter.

- In the bias cell, Moffi grounds iref and Moffn, Moffnr and Moffnc ground
  vbn, vbnr and vbnc. Moffp, Moffpc and Moffpf lift vbp, vbpc and vbpf to
  vdd. The pull on iref matters most, because MR2, MR3 and MR4 take their
  gates from iref and would otherwise sink 40 uA each through the pulls on
  the PMOS lines. The reference keeps flowing into Moffi and costs no vdd
  current.
- In each switch cell, Mrearm lifts wait to vdd, so biased falls and the
  release clears ready within a gate delay. clk then no longer reaches the
  switch, whatever it does, and the cell stays in its hold phase with the
  boost capacitor charged and not refreshed. When the supply ramps with pd
  high, Mrearm and Cwait hold wait high together.
- clamp is a NOR of ready and pd, so Mclamp and Mpreset open, and Mliftoff
  cuts Mlift. The current path of the power-up hold is then off.
- Mpdin, Mpdout and Mpddummy ground the buffer output, the hold node and the
  dummy load. They are 4 um long, so these nodes fall over tens of
  nanoseconds, well after the dummy switch has reached its hold state (see
  the failures notes).

Nothing in the release cell toggles with clk while a side is unbiased, so
a running clock draws no sleep current. Its ports:

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk``
     - input
     - the sample clock
   * - ``biasedp``, ``biasedn``
     - input
     - high when the power-up hold of that side has let go
   * - ``ready``
     - output
     - to both switch cells and the ``ready`` port of the macro

A three-input NAND of clk, biasedp and biasedn sets a static latch, which
only the falling edge of biasedp or biasedn clears. ready therefore rises
only while clk is low, and the first track phase after wake is a whole one on
both sides. When pd falls, the bias lines recover as at power-up, and ready
rises 187 to 250 ns later over the runs below. The first track phase then recharges the
hold node from vss.

The sleep bench ramps the supply as every bench does, tracks a 0.5 V
differential DC input, raises pd in the middle of the track phase at
1.0125 us and lowers it at 2.7 us, with the reference at 10 uA throughout.
Its figures are worked out by ``measure/sleep.py``:

- ``sleep_current_ua`` is the vdd current averaged from 0.4 us after pd
  rises to 0.1 us before it falls (1.2 us).
- ``wake_ns`` runs from pd falling to the falling clk edge of the first held
  sample after which every sample stays within 0.1% of the settled value.
  The settled value is the mean of the samples taken from 350 to 600 ns
  after pd falls, after the latest wake of the limit cases, and a run whose
  samples settle only inside that window fails. Each sample is read 2 ns before the
  next rising clk edge, as in the sample bench.
- ``first_track_ratio`` is the first track phase after wake over a steady
  one, the shorter of the two sides, read on the track node of each cell.
- ``average_power_mw`` is the mean over a 1 ms frame of the wake-up, a 100 us
  receive window and sleep for the rest. The active power is the mean over
  the eight clock periods before pd rises, and the wake energy the integral
  of the supply power from pd falling to the end of ``wake_ns``. The
  reference's 10 uA is not included. ``reference_power_mw`` gives what it
  adds at the supply voltage if it keeps flowing.
- The stress figures are those of the sample bench, over the whole run, and
  cover the power-down devices and the release cell as rail devices.

The limit cases are parameters of the same deck. They run outside CI with
``make -j2 pd-cases`` (15 runs on the extracted input stage, two at a time)
and ``make pd-table`` writes the tables below. clock_stopped and clock_high
stop clk in sleep at either level, pd_start holds pd high from the supply ramp,
and pd_fall moves the falling pd edge across one clock period in steps of
12.5 ns. The corner run also covers pd rising at fast_cold in the middle of a
track phase with clk running.

A run of the sleep bench is 3.31 us long: 1 us of power-up and tracking,
1.7 us of sleep and 610 ns after wake-up. It takes about 2.3 CPU-minutes at
one corner on the extracted input stage (section Verification cost). The
tables below were made with the earlier deck, which ran 1.6 us after
wake-up and took the settled value from its last 250 ns.

Every row holds at its corners and in every case (``average_power`` holds
at tt alone and the cases away from tt read it too). The wake time depends
on where the pd edge falls in the clock period, from 225 to 300 ns. The
first track phase is a whole one on both sides wherever the pd edge falls,
and the two sides start it within 0.1 ns of each other. The sleep current
reads -0.03 to 0.05 uA, which is the resolution of the transient rather than
leakage (with clk stopped low it reads below zero). The figure therefore
shows that no current path is left on, and gives no leakage figure.
The highest rated-device stress of the run is VGS of Ms in steady tracking
at fast_cold (3.087 V), as in the sample bench. The average power at tt
leaves 0.077 mW to its row, and the 0.033 mW of the reference would still
fit.

The power-down devices load the signal path with their junctions and gates,
and Mdummyn now waits for release. The locked rows at tt on the schematic
moved little (``signoff sim signoff/cattail.toml BENCH --corner tt
--schematic``, with ``--samples 0`` for track, against the schematic tt
column of the README):

.. list-table::
   :header-rows: 1

   * - row
     - before power-down
     - with power-down
   * - ``hd3_buffer``
     - -122.6 dBc
     - -122.6 dBc
   * - ``sfdr``
     - 81.71 dB
     - 82.06 dB
   * - ``function_tt``
     - 1.002
     - 1.002
   * - ``settling``
     - 2.819 ns
     - 2.824 ns
   * - ``phase_margin_track``
     - 75.88 deg
     - 75.89 deg
   * - ``phase_margin_hold``
     - 79.95 deg
     - 79.96 deg
   * - ``stress_vds``
     - 2.249 V
     - 2.348 V
   * - ``rail_stress``
     - 1.108
     - 1.108

Every other row of these benches holds at tt as well. The other corners of
the locked rows were not run with the power-down devices in place.

The planted fault of the sign-off leaves Moffi out of the bias cell. On a
patched copy, ``signoff sim signoff/cattail.toml sleep --corner tt
--schematic`` gave a sleep current of 127.8 uA and an average power of
1.60 mW, so row ``sleep_current`` catches it.

.. power-down tables begin: written by doc/pd_table.py

From ``signoff sim signoff/cattail.toml sleep`` on the extracted input stage:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - ``sleep_current_ua``
     - at most 1 uA
     - 0.01106
     - 0.01499
     - 0.00781
     - 0.01113
   * - ``wake_ns``
     - at most 1000 ns
     - 274.7
     - 274.7
     - 274.7
     - 224.7
   * - ``first_track_ratio``
     - at least 0.95
     - 1
     - 1
     - 1
     - 1
   * - ``stress_vgs_v``
     - at most 3.3 V
     - 2.907
     - 2.701
     - 2.699
     - 3.087
   * - ``stress_vgd_v``
     - at most 3.3 V
     - 2.89
     - 2.685
     - 2.684
     - 3.068
   * - ``stress_vds_v``
     - at most 3.3 V
     - 2.255
     - 2.24
     - 2.256
     - 2.229
   * - ``rail_stress_ratio``
     - at most 1.25
     - 1.114
     - 1.204
     - 1.202
     - 1.103
   * - ``ready_fall_ns``
     - none
     - 1.032
     - 1.582
     - 1.274
     - 0.74
   * - ``ready_rise_ns``
     - none
     - 225.3
     - 225.6
     - 230.7
     - 190.9
   * - ``ready_sleep_max_v``
     - none
     - 0.06274
     - 0.02715
     - 0.02225
     - 0.08054
   * - ``active_power_mw``
     - none
     - 12.22
     - 10.84
     - 10.45
     - 13.89
   * - ``wake_energy_nj``
     - none
     - 1.369
     - 1.066
     - 0.984
     - 1.086
   * - ``average_power_mw``
     - at most 1.3 mW at tt
     - 1.223
     - 1.085
     - 1.046
     - 1.39
   * - ``reference_power_mw``
     - none, not in the average
     - 0.033
     - 0.03
     - 0.03
     - 0.036

Each case is ``signoff sim signoff/cattail.toml sleep`` with the options given, on the extracted input stage:

.. list-table::
   :header-rows: 1

   * - case
     - options
     - ``sleep_current_ua``
     - ``wake_ns``
     - ``ready_rise_ns``
     - ``ready_rise_clk_ratio``
     - ``first_track_ratio``
     - ``first_track_skew_ns``
     - ``stress_vgs_v``
     - ``rail_stress_ratio``
     - rows missed
   * - clock_high
     - ``--corner fast_cold --at clock_stopped=1 --at clock_high=1``
     - 0.009989
     - 224.7
     - 190.9
     - 1.62e-05
     - 1
     - 0.04686
     - 3.087
     - 1.103
     - none
   * - clock_low
     - ``--corner fast_cold --at clock_stopped=1 --at clock_high=0``
     - -0.03288
     - 224.7
     - 190.9
     - 1.60e-05
     - 1
     - 0.04686
     - 3.087
     - 1.103
     - none
   * - ramp_high
     - ``--corner fast_cold --at pd_start=1``
     - -0.01853
     - 224.7
     - 187.3
     - 1.91e-05
     - 1
     - 0.04677
     - 3.086
     - 1.103
     - none
   * - wake_slow_cold_2.7e-6
     - ``--corner slow_cold --at pd_fall=2.7e-6``
     - 0.00781
     - 274.7
     - 230.7
     - -2.18e-05
     - 1
     - 0.08946
     - 2.699
     - 1.202
     - none
   * - wake_slow_cold_2.7125e-6
     - ``--corner slow_cold --at pd_fall=2.7125e-6``
     - 0.007881
     - 262.2
     - 230.7
     - -3.31e-05
     - 1
     - 0.08608
     - 2.699
     - 1.202
     - none
   * - wake_slow_cold_2.725e-6
     - ``--corner slow_cold --at pd_fall=2.725e-6``
     - 0.03912
     - 299.7
     - 250.4
     - -5.00e-05
     - 1
     - 0.08948
     - 2.699
     - 1.202
     - none
   * - wake_slow_cold_2.7375e-6
     - ``--corner slow_cold --at pd_fall=2.7375e-6``
     - 0.03865
     - 287.2
     - 237.9
     - -5.77e-05
     - 1
     - 0.08945
     - 2.699
     - 1.202
     - none
   * - wake_fast_cold_2.7e-6
     - ``--corner fast_cold --at pd_fall=2.7e-6``
     - 0.01113
     - 224.7
     - 190.9
     - 1.67e-05
     - 1
     - 0.04684
     - 3.087
     - 1.103
     - none
   * - wake_fast_cold_2.7125e-6
     - ``--corner fast_cold --at pd_fall=2.7125e-6``
     - 0.01118
     - 262.2
     - 212.7
     - 2.09e-05
     - 1
     - 0.04686
     - 3.085
     - 1.103
     - none
   * - wake_fast_cold_2.725e-6
     - ``--corner fast_cold --at pd_fall=2.725e-6``
     - 0.05258
     - 249.7
     - 200.2
     - 2.08e-05
     - 1
     - 0.04675
     - 3.085
     - 1.103
     - none
   * - wake_fast_cold_2.7375e-6
     - ``--corner fast_cold --at pd_fall=2.7375e-6``
     - 0.05205
     - 237.2
     - 190.9
     - 2.03e-05
     - 1
     - 0.04687
     - 3.087
     - 1.103
     - none

.. power-down tables end

Device stress
-------------

The sample bench prints the largest gate-source, gate-drain and drain-source
voltage of every device of both switch cells over the whole run, power-up
included. Ms, Mfollow, Msink and the dummy switch are held to 3.3 V (rows
``stress_vgs``, ``stress_vgd`` and ``stress_vds``). The SG13G2 Process
Specification rates sg13_hv VGS to 3.3 V for NMOS with L of 0.6 um or more
and PMOS with L of 0.5 um or more (sections 2.4 and 2.5). It gives no
gate-drain rating of its own, so the same 3.3 V is held towards the drain.
It specifies the devices at VDS of 3.3 V (Attachment A, conditions A.b2,
A.c2 and A.d2) and gives a drain-source breakdown of at least 5.3 V
(sections 2.4 and 2.5). We hold VDS to 3.3 V.

Every other device of the cell has a gate or drain that swings between the
rails by construction, so it sees the supply and exceeds 3.3 V at 3.6 V. These
devices are a listed exception (design review, R5). Edges take some of them
past the supply: Miller overshoot of the delay inverters Mi5 and Mi6, the
discharge transient across Mprotect, and the end-of-track lift across Mpass
and Mlock. Row ``rail_stress`` bounds them at 1.25 of the supply. That bound
is no rating. It catches a return of the first cut's power-up stress, which
reached 1.37 of the supply at tt and 1.55 at slow_cold.

The figures after the power-up hold, from the sample bench
(``signoff sim signoff/cattail.toml sample --corner C``, schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - ``boost_vgs_max_v``
     - at most 3.3 V
     - 2.897
     - 2.693
     - 2.690
     - 3.075
   * - ``stress_vgs_v``
     - at most 3.3 V
     - 2.897
     - 2.693
     - 2.690
     - 3.075
   * - ``stress_vgd_v``
     - at most 3.3 V
     - 2.885
     - 2.682
     - 2.679
     - 3.062
   * - ``stress_vds_v``
     - at most 3.3 V
     - 2.243
     - 2.187
     - 2.221
     - 2.262
   * - ``rail_stress_ratio``
     - at most 1.25
     - 1.108
     - 1.203
     - 1.202
     - 1.097

The largest rated figures are VGS and VGD of Ms at fast_cold, at the lowest
input, in steady tracking. The power-up no longer adds to them. The figures
of the first cut are in the failures notes, and the devices over 3.3 V in
the design review (R5).

Held output distortion
----------------------

The held output carries far more distortion than the buffer, and all of it
comes from the turn-off of the sampling switch. The ``turnoff`` bench reads
it statically: one side (buffer, switch cell, hold capacitor, hold_extra and
the ADC's 0.2 pF) clocked at the mode's rate, with the input held at eleven
DC levels from 1.40 to 1.90 V for three periods each. The held value less
the input, fitted as a cubic about 1.65 V, gives the pedestal and the HD2
and HD3 that a 0.25 V sine per side meets. On the first cut at tt the bench
gave a per-side HD3 of -82.2 dBc against -82.35 dBc from the held samples
of the sample run, so the error is static. The bench runs at reltol 1e-5,
because at 1e-4 the held values of one level scatter by 10 to 22 uV, as much
as the cubic term of a -82 dBc HD3.

Per side at tt, from ``signoff sim signoff/cattail.toml turnoff --corner tt
--at rate=R`` (extracted input stage, schematic switch and hold_extra):

.. list-table::
   :header-rows: 1

   * - figure
     - first cut, 1 pF
     - first cut, 2 pF
     - present, 1 pF
     - present, 2 pF
   * - pedestal (mV)
     - -65.5
     - -32.7
     - +1.4
     - 0.0
   * - drop of the buffer output at turn-off (mV)
     - 132
     - 129
     - 30
     - 29
   * - Ms opens after the clk edge (ns)
     - 0.80 to 0.82
     - 0.80 to 0.82
     - 0.80 to 0.83
     - 0.80 to 0.83
   * - HD2 (dBc)
     - -82.6
     - -69.6
     - -69.9
     - -75.0
   * - HD3 (dBc)
     - -82.2
     - -74.8
     - -99.8
     - -103.8

The first-cut 2 pF column ran at reltol 1e-4, with the transmission gate of
the first hold_extra. The present 2 pF column is a hand copy of the run
folder with the same cells (not kept).

Which term sets what:

- In both modes the cubic term is on the hold node at the instant Ms
  opens. What the node takes after the opening, the rest of the gate fall
  through the overlap and Mground, is linear to -112 dBc (split of the
  held error at the opening and after it, in hand copies of the run
  folder).
- In the first cut the top-plate drag set the HD3. Mcharge, on the gate of
  Ms, returned the top plate to VDD while Mfollow still tied the bottom
  plate to the buffer, so the buffer output fell 133 mV while Ms conducted,
  and the hold node kept the state of its recovery when Ms opened. Driven
  from 100 ohm in place of the buffer, the same cell gave -98.4 dBc. Held
  top plate, Cload and the cancelling edge take it to -99.8 dBc (design
  notes, section Bootstrapped switch).
- Per-side HD2 comes from the opening instant, which moves with the input
  through the threshold of Ms (Ms opens about 30 ps earlier at 1.90 V than
  at 1.40 V) while the buffer output is still falling. It cancels in the
  difference, and only the mismatch of the two sides leaves part of it.
- At the slow corners in the 1 pF mode the cubic term changes sign
  (-0.0029 per V2 at slow_hot) and the per-side HD3 is -86.7 dBc at
  slow_hot. The hold node takes about -29 mV at the opening with Cload at
  1 pF and at 1.5 pF alike, so Cload does not help there. A faster gate
  fall, a faster ckb and Mfollow at 1 um each moved it by less than 1 dB.
  This is the weakest point of the held SFDR (results table).
- In the 2 pF mode the same charge lands on twice the capacitance. At 3.6 V
  the first hold_extra added a capacitance that moved with the input and
  bent the held error (section 2 pF mode). With the extra capacitor
  switched at its vss end the mode is above 95 dB at every crossing
  (crossings notes).

- On the present switch the error is no longer static alone. The held HD3
  of the CI sample record at tt lies 53 deg from the fundamental (1 pF), and
  the held SFDR falls from 95.7 dB at 4.84 MHz to 86.0 dB at 9.53 MHz in the
  1 pF mode, and from 100.4 dB at 2.33 MHz to 93.6 dB at 4.69 MHz in the
  2 pF mode (``make model-edge``, model notes). The ``turnoff`` bench reads
  only the static part.

The real-number model takes the switch's terms from this bench at the
corner and mode of its run, read against the buffer output in track (model
notes). It misses the part that depends on frequency, and rows
``model_sfdr`` and ``model_sfdr_2pf`` are open.

2 pF mode
---------

The rate pin selects the hold capacitance. With rate low the track-and-hold
runs at 20 MS/s on 1 pF, and every locked row applies. With rate high it runs
at 10 MS/s on 2 pF, which lowers kT/C noise by 3 dB for the low-frequency
probes. Both sides carry a ``hold_extra`` cell, instanced in the top level
beside the switch cell:

- Chold, a second cap_cmim of 25.8 um square (1.00 pF, the size of the hold
  capacitor), has its top plate on the hold node. Mholdground (20 um by
  0.6 um) switches its bottom plate to vss while rate is high.
- Mholdtie (1 um by 0.6 um) ties the bottom plate to the hold node while rate
  is low, so the plate follows the hold node and keeps a DC level inside the
  rails through power-down and leakage.
- Cdummy, Mdummyground and Mdummytie do the same on the dummy node of the
  switch cell. The dummy load then stays equal to the hold load in both
  modes (1.2 pF with rate low, 2.2 pF with rate high, ADC included).
- Two inverters of 20 um PMOS and 10 um NMOS make rateb and rate_buffered.
  The switch gates then sit on strong drivers of their own, and the rate pin
  sees only the first inverter. A first cut with a 2 um and 1 um inverter and
  the NMOS gates on the pin gave 9.15 ns of 2 pF settling at tt on the
  schematic, against 8.93 ns with these (``step``).

The switch at the bottom plate has a constant VGS and carries no signal, so
the capacitance that the cell adds to the hold node does not move with the
input. A small AC deck at 1 MHz (run by hand, not kept) gives 1102.9 fF with
rate high, flat to 0.03 fF over 1.40 to 1.90 V at ss, 0 and 85 C, 3.0 and
3.6 V, and 10 to 12 fF with rate low. Mholdground is at most 132 ohm (ss,
85 C, 3.0 V), flat with input. Every device that sees the full supply from
gate to channel has the rated length, and it is counted in the
``rail_stress`` figure of the sample bench.

The first cut joined Chold to the hold node through a transmission gate
(Mholdn 27 um by 0.6 um, Mholdp 75 um by 0.5 um). Its resistance was flat
enough, but its capacitance was not. Mholdp's channel (about 170 fF of gate
oxide) sits on the hold node, and with its nwell at the supply the body
effect turns it off near the bottom of the input range at 3.6 V. At ss,
3.6 V, 0 C the gate put 179 to 325 fF on the hold node, 146 fF of that change
between 1.40 and 1.65 V. The turn-off kick of the switch, divided by that
moving capacitance, bent the held error by 2 mV and set the 2 pF SFDR to
62.5 dB there (failures notes, section 2 pF SFDR at 3.6 V).

Loads in the 1 pF mode
~~~~~~~~~~~~~~~~~~~~~~

With rate low the off gates and the clear devices stay on the hold node and
the dummy node. The table sets the 1 pF figures at tt with ``hold_extra`` in
place against the README table, which was made before the cell existed.
The schematic column comes from ``signoff sim signoff/cattail.toml sample
loop --corner tt --schematic --at rate=0``, ``... step --corner tt
--schematic`` and ``... track --corner tt --schematic --samples 0``, the
extracted column from the sample run of the next table. Track, step and loop
were not run on the extracted input stage with rate low.

.. list-table::
   :header-rows: 1

   * - figure
     - README, schematic
     - now, schematic
     - README, extracted
     - now, extracted
   * - HD3 of the worse buffer (dBc)
     - -122.6
     - -122.6
     - -122.8
     - not run
   * - SFDR (dB)
     - 81.71
     - 81.80
     - 82.05
     - 81.61
   * - settling (ns)
     - 2.819
     - 3.433
     - 2.967
     - not run
   * - phase margin, track (deg)
     - 75.88
     - 76.45
     - 73.62
     - not run
   * - phase margin, hold (deg)
     - 79.95
     - 80.46
     - 77.84
     - not run
   * - held gain
     - 1.002
     - 1.0020
     - 1.002
     - 1.0018
   * - track error (mV)
     - 1.159
     - 1.191
     - 1.159
     - not run
   * - pair current (uA)
     - 507.4
     - 507.4
     - 507.4
     - not run
   * - hold change (mV)
     - 0.00033
     - 0.00079
     - 0.00032
     - 0.00076
   * - aperture (ns)
     - 0.077
     - 0.062
     - 0.070
     - 0.055
   * - peak boosted VGS (V)
     - 2.897
     - 2.897
     - 2.897
     - 2.897
   * - rail stress over the supply
     - 1.108
     - 1.108
     - 1.108
     - 1.108

The settling figure moves more than the 3% of added load suggests. The
1 mV band is crossed where the step's tail turns over, so a small change of
the approach moves the crossing by about 0.6 ns. On commit cc2c95d, the
circuit without the cell, ``signoff sim signoff/cattail.toml step --corner tt
--schematic`` gave 2.819 ns.

Rows and figures
~~~~~~~~~~~~~~~~

Rows ``sfdr_2pf``, ``settling_2pf``, ``phase_margin_track_2pf`` and
``phase_margin_hold_2pf`` run the sample, step and loop decks with
``at = {rate = 1}``. The decks take the clock period, and the sample deck
also the record length, from the rate parameter. The sample deck writes the
sample count and the cycles into ``record.txt``, where ``sampled.py`` reads
them. The loop and step decks move their clock handovers by 50 ns at
10 MS/s, so each still falls where the pulse already has the level that
follows. The 2 pF sample run records 7 cycles in 30 samples (2.3333 MHz)
from 0.5 us, with a maximum step of 0.5 ns (section Verification cost). The
table below is of the earlier deck, which kept 7.5 us of simulated time with
15 cycles in 64 samples (2.34375 MHz); the results table in the README holds
the figures of the present deck.

On the extracted input stage, from ``signoff sim signoff/cattail.toml sample
--corner tt,slow_hot,slow_cold,fast_cold -j 2`` and ``signoff sim
signoff/cattail.toml step loop --corner tt,slow_hot,slow_cold,fast_cold --at
rate=1 -j 2``:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - SFDR (``sfdr_2pf``)
     - at least 62 dB
     - 74.84
     - 84.80
     - 81.89
     - 70.43
   * - settling (``settling_2pf``)
     - at most 20 ns
     - 8.92
     - 11.98
     - 9.99
     - 7.27
   * - phase margin, track (``phase_margin_track_2pf``)
     - at least 60 deg
     - 92.1
     - 99.5
     - 95.8
     - 87.2
   * - phase margin, hold (``phase_margin_hold_2pf``)
     - at least 60 deg
     - 94.5
     - 105.1
     - 105.0
     - 87.5
   * - unity-gain frequency, track (MHz)
     - 
     - 173
     - 156
     - 173
     - 192
   * - loop gain at 4.9 MHz (dB)
     - 
     - 30.4
     - 28.7
     - 30.0
     - 31.6
   * - held gain
     - 
     - 1.00169
     - 1.00101
     - 1.00094
     - 1.00419
   * - hold change (mV)
     - 
     - 0.084
     - 0.200
     - 0.112
     - 0.036
   * - aperture (ns)
     - 
     - -0.61
     - -0.81
     - -0.67
     - -0.50
   * - lowest boosted VGS over the step, over the supply
     - 
     - 0.838
     - 0.855
     - 0.855
     - 0.817

The stress figures with rate high equal those of the 1 pF mode to within
2 mV. The negative aperture is the lag of the hold node behind the buffer
through Ms with 2.2 pF, and it has no row in this mode.

The held HD3 is 7 to 13 dB worse than in the 1 pF mode (81.6, 96.2, 89.4
and 83.4 dB of SFDR in the same runs at rate low). The hold node in track,
read 1 ns before each falling edge of those runs and put through the FFT of
``measure/spectrum.py`` by hand, carries an HD3 of -94.5 dBc at tt and
-95.3 dBc at fast_cold with rate high. Most of the held HD3 is therefore set
at turn-off, as in the 1 pF mode (section Held output distortion). We have
not traced why the turn-off error grows with the larger capacitance.

Record of 31 cycles in 128 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sample-2pf-record`` runs the 2 pF sample deck at tt with 31 cycles in
128 samples (2.421875 MHz), about four times the record of the row, and
writes this table. It takes about four times as long as the row's run.

.. 2 pF record begin

Run by ``make sample-2pf-record`` as
``signoff sim signoff/cattail.toml sample --corner tt --at rate=1 --at samples=128 --at cycles=31``,
with 31 cycles in 128 samples, on the extracted input stage at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - SFDR
     - 74.75 dB
   * - HD3
     - -74.75 dBc
   * - gain
     - 1.00166
   * - hold change
     - 0.0880 mV
   * - aperture
     - -0.607 ns
   * - peak boosted VGS
     - 2.898 V
   * - largest rated VGS
     - 2.898 V
   * - largest rated VGD
     - 2.885 V
   * - largest rated VDS
     - 2.253 V
   * - rail stress over the supply
     - 1.108

.. 2 pF record end

Noise
~~~~~

The noise bench takes the same rate parameter. With rate high it adds
``hold_extra`` in its 2 pF state to the hold node and integrates the buffer
noise to 5 MHz in place of 10 MHz. At tt on the extracted input stage, from
``signoff sim signoff/cattail.toml noise --corner tt --at rate=0,1``:

.. list-table::
   :header-rows: 1

   * - figure
     - 1 pF
     - 2 pF
   * - hold node capacitance (pF)
     - 1.203
     - 2.205
   * - buffer, input-referred, 10 kHz to Nyquist (uV rms)
     - 18.3
     - 14.1
   * - kT/C of the hold node (uV rms)
     - 58.7
     - 43.4
   * - differential total (uV rms)
     - 87.0
     - 64.5
   * - SNR at 1 Vpp differential (dB)
     - 72.2
     - 74.8
   * - hold node in track, 10 kHz to 10 GHz, per side (uV rms)
     - 111.7
     - 85.6
   * - SNR with it (dB)
     - 67.0
     - 69.3

The whole band that sampling folds gives 69.3 dB in the 2 pF mode, 2.3 dB
above the 1 pF mode, against the 3 dB of kT/C alone. ``make datasheet`` now
runs the 2 pF case as well and writes it as a column of the datasheet's
noise table. That target was not run here. Both columns were run before the
1.5 pF load on each buffer output was added, and the noise bench has not been
run again since.

Idle plates
~~~~~~~~~~~

Row ``plate_excursion`` holds how far any of the four extra plates goes
outside the rails over the sample run with rate low, power-up included, to
0.1 V. With the ties, each bottom plate follows its node in the 1 pF mode.
In the whole CI run of 8059673 (extracted input stage) the plates stayed
between 0 V and 1.951 V (tt), 1.949 V (slow_hot), 1.947 V (slow_cold) and
1.956 V (fast_cold), and ``plate_excursion_v`` read 0 V at every corner. The
bench prints the extremes over the whole run and does not say when they
fall.

Mode contract
~~~~~~~~~~~~~

- rate is a static input at VDD levels. The system changes it while pd is
  high, and the first wake-up then runs in the new mode.
- A change while active is allowed at a rising clk edge, with clk moving to
  the rate of the new mode at the same edge. The samples are spoiled until
  one full track phase has passed. The second held sample after the change
  is within 0.1% of the settled value of the new mode (row ``rate_change``).
- When rate rises, the bottom plates of the extra capacitors go from the
  level of their node to vss, and the first track phase then charges about
  1 pF per side from vss to the input level. When rate falls, the ties join
  each bottom plate to its node again.
- A change during hold spoils the held sample. With rate rising, the plate
  at vss shares charge with the held node at once.

The rate change bench runs both changes at tt with 0.5 V differential held at
the input, 20 MS/s to 10 MS/s at 1.5 us and back at 2.6 us. The errors
against the mean of four settled samples of the new mode, from ``signoff sim
signoff/cattail.toml rate_change --corner tt`` on the extracted input stage:

.. list-table::
   :header-rows: 1

   * - change
     - settled value
     - first sample
     - second sample
   * - 1 pF to 2 pF
     - 501.13 mV
     - 0.0035%
     - 0.00002%
   * - 2 pF to 1 pF
     - 501.20 mV
     - 0.0024%
     - 0.00022%

Row ``rate_change`` reads the larger second-sample error, 0.00022% against
0.1%. The first sample after each change is already within 0.004%, so the
plates recharge well within the first track phase of 50 ns at this input.

Run times
~~~~~~~~~

Wall-clock times at tt on the extracted input stage, two runs of our own at
a time on a machine shared with other work, of the decks as they stood before
the changes of section Verification cost (the README's section Verification
gives the CPU time of each bench as it is now):

.. list-table::
   :header-rows: 1

   * - run
     - time
   * - sample, 1 pF
     - 1012 s
   * - sample, 2 pF, 15 cycles in 64 samples
     - 821 s
   * - sample, 2 pF, 31 cycles in 128 samples (``make sample-2pf-record``)
     - 1790 s
   * - step, 2 pF
     - 187 s
   * - loop, 2 pF
     - 1100 s
   * - rate_change
     - 506 s
   * - noise, each mode
     - under 15 s

The 2 pF sample run costs no more than the 1 pF one. Together the three
2 pF rows add one sample, one step and one loop run at each corner to the
sign-off, and ``rate_change`` one run at tt.

Core layout
-----------

``layout/input_stage.tcl`` draws ``input_stage`` and ``input_stage_plain``
in Magic from the kit's sg13_hv device generator and straight straps
(``make layout`` writes both GDS files to build/layout/). Each device is
built from units of one finger width and length, and every row of units
ends in dummies whose gate, source and drain are tied to the rail.

- The pair and its replica share two rows of two-finger units,
  ``A B A B a b B A B A`` over ``B A B A b a A B A B`` (A for M1, B for M2,
  a and b for M1b and M2b), so the replica sits at the centroid of the pair.
- M3 and M3b form one array of single 8 um fingers in three rows of 16, 15
  and 16 (9, 9 and 9 in the plain stage), point-symmetric about its centre,
  because their ratio sets the compensation.
- The NWell holds M6b and M7b as one row of nine units with M6b in the
  middle (1:8), followed by the two units of M10b. The cascodes M8b and M9b
  take the row below in the same order, with M5b at its end.
- Gates are strapped in metal1 above or below each row, sources and drains
  in metal2 across the rows, and metal3 lines join the rows.
- A substrate ring with strips above and below the pair rows, and an NWell
  ring with a strip between its two rows, keep every device well inside the
  20 um of LU.a and LU.b.

The layout notes give our own measurement of LU.b and of the spacing beside
wide metal lines on both cells.

The plain stage is drawn by the same code. Its M3 has 20 fingers, the gate
strap of M7b runs to the VDD dummies, and dummies take the places of M10b
and M5b, because the plain schematic has neither.

For the common units the finger counts changed, with W and L kept: M3 has
40 fingers (20 in the plain stage), M3b 7 and M9b 16. The estimated wire
loads C1 and C2 are gone from the schematics. The tail finger width moves
the bias point, as recorded in the failures notes. With the new counts the
schematic gives an HD3 of -121.9 dBc (``track``) and 21.7 dB of HD3
improvement over the plain copy (``compare``) at tt, against -123.2 dBc and
22.9 dB before.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - vdd
     - metal1
     - NWell ring
   * - vss
     - metal1
     - substrate ring
   * - inp, inn, d1, d2, vbn, vbnr
     - metal3
     - vertical lines over the rows
   * - vbp
     - metal1
     - gate strap of M10b (a lone metal2 pad in the plain stage)
   * - vbpc
     - metal1
     - gate strap of the cascode row

The sign-off of each cell (``signoff run signoff/input_stage.toml`` and
``signoff/input_stage_plain.toml``) runs the kit's KLayout deck, LVS with
Magic and netgen, a capacitance extraction and the stage bench
(``benches/stage.sp``) on the extraction. The bench moves the input common
mode of a unity-gain buffer from 1.4 V to 1.9 V over 4 us and reads the pair
current through 0 V sources in the drain lines. The run of ``input_stage``
also plants a fault in a copy of the script, the replica drains strapped to
d1, which LVS catches. Both runs end with SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - cell
     - DRC errors
     - LVS
     - area
     - wiring
   * - input_stage
     - 0
     - 12 devices and 10 ports match
     - 3080 um2
     - 361 fF
   * - input_stage_plain
     - 0
     - 10 devices and 10 ports match
     - 2895 um2
     - 267 fF

The schematic column comes from ``signoff sim signoff/input_stage.toml
stage --corner C --schematic``, the extracted one from the sign-off runs.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - schematic
     - extracted
     - limit
   * - pair_current_change
     - tt
     - 1.784%
     - 1.783%
     - at most 2%
   * -
     - slow_hot
     - 1.799%
     - 1.798%
     -
   * -
     - fast_cold
     - 1.828%
     - 1.827%
     -
   * - plain_pair_current
     - tt
     - 513.9 uA
     - 513.9 uA
     - 450 to 550 uA
   * -
     - slow_hot
     - 502.2 uA
     - 502.2 uA
     -
   * -
     - fast_cold
     - 534.9 uA
     - 534.9 uA
     -

The compensation holds the slow change of the pair current only a little
better than the plain stage (2.00 to 2.09% on the schematic), so most of its
benefit comes at the signal frequency, where the compare bench measures it.

In ``signoff/cattail.toml`` both cells carry their layout and our own
extraction with the fingers of each device merged (layout notes, section
Extraction for simulation), so every bench of the whole circuit simulates
the extraction, and the compare bench sets the extracted design against the
extracted plain stage. The README gives every
row on the extracted core beside the schematic. The binding rows it moves
most are the phase margins, by about 2 deg at fast_cold (69.6 deg in track
and 72.7 deg in hold against 71.7 and 74.6 deg on the schematic).

Devices inside a drawn cell are renumbered in its extraction, so no bench
may probe them by name. The track bench reads the pair current in
folded_cascode instead, as the folding sources' current less that of their
cascodes. ``bias_point`` and ``offset_breakdown`` still name devices of
``input_stage`` and must be run with ``--schematic``. No row uses either.

Offset
------

The differential offset is the difference of the two buffer offsets. The bias
cell feeds both buffers, so its mismatch shifts both outputs alike and leaves
the difference unchanged to first order.

The kit's mismatch library (the _mismatch sections of the sg13_hv models)
draws for every instance a threshold shift of 7 mV um (NMOS) or 4.5 mV um
(PMOS) and a mobility factor of 0.5% um or 0.4% um, each over the root of the
gate area. It also draws W and L with a fixed 3 nm sigma each, whatever the
width or finger count. A wide device therefore keeps a length term that no
width removes, and length is the lever. In the pair and the folding sources
this term is larger than 3 nm over L alone would give, because the threshold
also rolls off with length. The pair's offset moves by 270 mV per um of its
length at 0.6 um, where its gm/ID of 12.7 would give about 130 mV/um.

Note that the model draws the length of each instance on its own, so a device
split into n separate instances shows a length term smaller by the root of n.
We do not count on this, because it follows how the netlist is split and not
the silicon.

The ``offset`` bench holds the two buffers and the bias cell with a 1.4 pF
load on each output, ramps the supply as the other benches do and reads the
differential offset from 1.15 to 1.2 us. The cells are instantiated in the
order of the track-and-hold, so a seed draws the same mismatch for them as
in ``track``. On the 30 seeds of the track run of the present design the two
benches agree within 0.01 uV, and a sample takes about a second against
about two minutes. The bench has no row, so CI does not run it.

Breakdown
~~~~~~~~~

The ``offset_breakdown`` bench (``signoff sim signoff/cattail.toml
offset_breakdown --corner tt --schematic``, since it moves devices by their schematic names) runs the offset bench at tt without mismatch
with one device of buffer p moved at a time: a source of plus and minus 2 mV
in series with its gate, its length moved by 30 nm and its width by 1%. Each
central difference is scaled by the kit's sigma of that parameter, with the
width standing in for the mobility factor. Buffer p stands for both buffers.
The bias cell is moved in the same way and gives no offset.

.. list-table:: Sigma of the differential offset by device group, schematic, tt
   :header-rows: 1

   * - device group
     - first cut
     - share
     - as built
     - share
   * - input pair M1, M2
     - 2.20 mV
     - 31.6%
     - 2.19 mV
     - 61.1%
   * - folding sources MP1, MP2
     - 2.69 mV
     - 47.2%
     - 1.15 mV
     - 16.8%
   * - NMOS mirror MN1, MN2
     - 1.79 mV
     - 21.0%
     - 1.31 mV
     - 21.8%
   * - PMOS cascodes MP3, MP4
     - 0.17 mV
     - 0.2%
     - 0.13 mV
     - 0.2%
   * - NMOS cascodes MN3, MN4
     - 0.07 mV
     - below 0.1%
     - 0.05 mV
     - below 0.1%
   * - tail M3 and compensation branch
     - 0.03 mV
     - below 0.1%
     - 0.02 mV
     - below 0.1%
   * - bias cell
     - below 0.01 mV
     - below 0.1%
     - below 0.01 mV
     - below 0.1%
   * - all
     - 3.92 mV
     - 100%
     - 2.80 mV
     - 100%

The sum over the groups agrees with the mismatch runs of the offset bench
over 200 seeds (``signoff sim signoff/cattail.toml offset --corner tt
--samples 200``):

.. list-table::
   :header-rows: 1

   * - design
     - sum of the groups
     - 200 samples
   * - first cut
     - 3.92 mV
     - 4.01 mV
   * - as built
     - 2.80 mV
     - 2.89 mV

In the first cut the folding sources (150 um by 0.5 um) carried almost half
of the offset, and their length term alone was 2.5 mV. The architecture's
budget of 0.76 mV per buffer for them, and of 0.63 mV for the pair, counted
the threshold term only. We lengthened the folding sources to 1 um and the
mirror to 0.8 um (see the design failures, section "Offset 3 sigma over
10 mV"). A mirror of 1 um
gave a little less offset but cost 4.7 deg of phase margin at fast_cold,
against 2.6 deg at 0.8 um, because the mirror pole falls with its gate area.

The pair now carries about 60% of the offset, split evenly between its
threshold and length terms. It belongs to the input stage and is left as it
is. A run of the breakdown bench on an uncommitted copy with the pair at
250 um by 1 um gave 1.04 mV for the pair and 2.13 mV in all, at 2.8 times
its gate area on the input and on the feedback node. No other figure of
that copy was run.

Mismatch figures
~~~~~~~~~~~~~~~~

The row ``offset`` judges the 30 fixed seeds of the track bench
(``signoff sim signoff/cattail.toml track --corner tt --samples 30``). The
first cut's figures are those of its whole sign-off run, and the offset
bench gives the same on the same seeds. The present figures are from the
track run itself.

.. list-table::
   :header-rows: 1

   * - design
     - mean
     - 3 sigma
     - mean minus and plus 3 sigma
   * - first cut
     - -0.61 mV
     - 12.33 mV
     - -12.93 to 11.72 mV
   * - as built
     - 0.68 mV
     - 8.93 mV
     - -8.25 to 9.61 mV

With 30 samples sigma is known only to about 25%. The larger run below is
made by ``make offset-record``, which runs the offset bench over 200 fixed
seeds and writes the mean, the sigma and the 95% upper bound of 3 sigma
(chi-square on 199 degrees of freedom) into this table.

The mismatch runs of the whole circuit in CI simulate the extracted core.
Signoff's own extraction gave every finger its own instance (16 for each
device of the pair), so the kit drew the length of each finger on its own,
and the pair's length term came out about four times smaller than on the
schematic (-7.54 to 6.54 mV on 30 samples). Our merged extraction has one
instance for each device, as the schematic has. The track bench on it, with
``signoff sim signoff/cattail.toml track --corner tt --samples 30``, gives a
mean of -0.32 mV and a sigma of 2.80 mV, so -8.71 to 8.07 mV for row
``offset``, and a worst HD3 of -108.4 dBc (sample 22) for row
``hd3_mismatch``. We design by the schematic figures.

.. offset record begin

Run by ``make offset-record`` as
``signoff sim signoff/cattail.toml offset --corner tt --samples 200``, on the schematic at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - samples
     - 200 (seeds 1 to 200)
   * - mean
     - 0.18 mV
   * - sigma
     - 2.89 mV
   * - 3 sigma
     - 8.66 mV
   * - 3 sigma, 95% upper bound
     - 9.44 mV
   * - lowest and highest sample
     - -7.37 and 7.56 mV

.. offset record end

Compensation against the node loads
-----------------------------------

The compensation balances the charging currents of the main tail node and
the replica tail node through the gain of 8. The schematic carries estimated
wire loads of 20 fF on tail (C1) and 2.5 fF on tailr (C2), while the kit's
junction areas of the two nodes are about 142 and 33 um2, a ratio of 4.3 to 1
rather than 8. Before the core is drawn we ran ``compare`` (``signoff sim
signoff/cattail.toml compare --corner tt``) with each wire load changed in an
uncommitted copy of the input stage. The plain copy was left as it is, so its
HD3 is -100.2 dBc in every case.

.. list-table:: Compensation with the wire loads changed, schematic, tt
   :header-rows: 1

   * - case
     - C1
     - C2
     - HD3 of the design
     - compensation
     - share of the as-built figure
   * - as built
     - 20 fF
     - 2.5 fF
     - -121.86 dBc
     - 21.66 dB
     - 100%
   * - C2 twice
     - 20 fF
     - 5 fF
     - -121.67 dBc
     - 21.47 dB
     - 99%
   * - C2 four times
     - 20 fF
     - 10 fF
     - -121.31 dBc
     - 21.11 dB
     - 97%
   * - C1 twice
     - 40 fF
     - 2.5 fF
     - -122.02 dBc
     - 21.82 dB
     - 101%

The first cut gave 22.9 dB. Of that, the lengthened folding sources and
mirror took 1.2 dB, and the cases above keep 92% to 95%. Over this range the
compensation loses about 0.07 dB per fF added to tailr, and an extra 20 fF on
tail does not hurt it. The wire loads are small against the device
capacitance of the two nodes, so the layout need not hold their ratio
closely, and 15 dB stands between these cases and the 6 dB row. Loads beyond
four times C2 and twice C1 were not run. The extracted compare row remains
the check of the drawn core.

Changes from the published design
---------------------------------

The published design is in 0.35 um bulk CMOS with a 3.3 V supply. We carry
it to sg13_hv as follows.

.. list-table::
   :header-rows: 1

   * - item
     - published
     - cattail
     - reason
   * - device type
     - 3.3 V bulk CMOS
     - sg13_hv thick-oxide MOS, NMOS pair with its body at VSS
     - The kit's only 3.3 V MOS. There is no isolated NMOS, so the pair sees
       body effect, and a PMOS pair would leave too little headroom for its
       tail at 1.9 V input and 3.0 V.
   * - lengths
     - not given
     - 0.6 um for the pair and every NMOS whose gate swings the full
       supply, 0.5 um for such PMOS, 1 um for the tails and the folding
       sources, 0.8 um for the mirror
     - Voltage rating of the process specification (sections 2.4 and 2.5),
       tails long enough for output resistance, and folding sources and
       mirror long enough for offset. Cascodes that never see the full
       supply, and M5b, the held-off copy of one, are 0.4 um.
   * - replica ratio
     - 1/4
     - pair 1/4, replica tail 0.175 of the main tail, injection gain 8
       from the sense diode, with a fixed current from vbp into the sense
       node
     - The fixed current keeps the injected DC near half the main tail. The
       gain of 8 then carries 1.4 times the relative tail change. No sweep
       of this ratio has been run yet.
   * - headroom
     - 3.3 V
     - 3.0 V at ss and 0 C
     - The specification's supply range. The lowest main tail VDS over the
       track window is printed as ``tail_vds_min_v`` (0.54 V at tt).
   * - load
     - on-chip hold circuit
     - bootstrapped switch, 1 pF hold, 0.2 pF ADC and a switched dummy load
     - A single-stage buffer would otherwise lose most of its load when the
       switch opens.

Departures from the architecture budgets
----------------------------------------

- The architecture asks for quarter-scale held-off copies of the M7b drain and
  of the extra width of M3 on the replica node, with G = 4. We use a gain of 8
  with a fixed current into the sense node, and the replica node carries an
  eighth-scale copy of the M9b drain. The replica tail is 0.175 of the main
  tail, not a quarter. The branch draws about 0.68 mA from the supply (replica
  tail and injector, ``bias_point``), a little more than the 0.63 mA of the
  plan, and gives the HD3 improvement over the plain copy that the row
  ``compensation`` holds (``compare``, figures in the README). The first
  cut gave 22.9 dB, before the folding sources and the mirror were
  lengthened.
- The offset budget of the architecture (pair 0.63 mV, folding sources
  0.76 mV, mirror 1.4 mV sigma per buffer) counts the threshold term only.
  With the kit's 3 nm length draw the first cut's buffer came to 1.56, 1.90
  and 1.27 mV (``offset_breakdown``). The resized buffer gives 1.55, 0.81
  and 0.92 mV, and the 3 sigma differential offset is 8.9 mV on the 30
  seeds of ``track``, against 7.3 mV in the budget.
- The switch is 20 um by 0.6 um as planned, but its gate discharge is slowed
  on purpose, which costs some SFDR at the sampling instant.
- The switch cell takes vbn and vbp for its power-up hold, and Mstart has a
  cascode. Neither is in the plan.

Loop bench
----------

The loop bench breaks each buffer's loop at M2's gate. It starts from the
operating point with clk low and takes the hold margin from two .ac runs
there, series voltage and shunt current, at 100 points from 4.9 to 490 MHz.
The track margin comes from two transients that inject eleven tones from 4.9
to 490 MHz, all multiples of 4.9 MHz, first as a series voltage and then as
a shunt current. clk rises after one low phase, and the track window opens
at 150 ns and takes one period of 4.9 MHz (204 ns), which holds whole cycles
of every tone. Each transient ends at 360 ns. Section Verification cost
gives the reasons and the figures against the earlier forms below.

Before that, the bench read both margins from transients. Its hold window
opened at 1.0 us, 125 ns after the first clock burst, and its track window at
1.5 us, and each transient ended at 1.71 us. It used to read five periods (1.02 us) in each phase, with hold
from 0.875 to 2.05 us and track from 2.35 us, in two transients of 3.73 us.
A single period read from different places of that run moved the phase
margins by less than 0.003 deg and the gain at 4.9 MHz by 0.03 dB, so the
windows were cut to one period. The maximum step stays at 0.05 ns, because
``measure/loopgain.py`` asks for 32 points in a period of the highest tone
(0.064 ns at 490 MHz).

Those transients started with uic from every node at zero. The supply, iref
and the clock start at zero, so this is the operating point at t = 0 in all
but the input nodes, which the first step sets. Before, ngspice's gmin and
source stepping both failed on that point and it was found only through the
transient fallback, which signoff notes. With uic the log holds no operating
point and the note is gone. The figures of the two benches, from
``signoff sim signoff/cattail.toml loop --corner tt --samples 0`` on the
merged extraction of the input stage (layout notes, section Extraction for
simulation), agree within 0.002 deg and 0.015 dB:

.. list-table::
   :header-rows: 1

   * - figure
     - 1.02 us windows, operating point
     - 204 ns windows, uic
   * - ``pm_track_deg``
     - 73.625 deg
     - 73.623 deg
   * - ``pm_hold_deg``
     - 77.843 deg
     - 77.843 deg
   * - ``ugf_track_mhz``
     - 281.76 MHz
     - 281.76 MHz
   * - ``ugf_hold_mhz``
     - 259.26 MHz
     - 259.26 MHz
   * - ``gain_4m9_db``
     - 35.415 dB
     - 35.402 dB
   * - run time
     - 372 s
     - 189 s

The short windows were also run at slow_cold, where the bias comes up last,
and at fast_cold, where the margins are lowest (``signoff sim
signoff/cattail.toml loop --corner slow_cold,fast_cold --samples 0 -j 2``).
They gave 75.48 and 84.94 deg at slow_cold and 69.64 and 72.65 deg at
fast_cold in track and hold, the same as the long windows on signoff's
extraction in the datasheet (75.48 and 84.94 deg, 69.64 and 72.66 deg).

Bench run times
---------------

The table gives the wall-clock time of one run of each bench at tt on the
merged extraction of the input stage (layout notes, section Extraction for
simulation), measured around ``signoff sim signoff/cattail.toml BENCH
--corner tt --samples 0``. One ngspice thread runs for each simulation, and
at most two ran at once, on eight cores that other work shared. Track and
loop ran beside each other, step and power beside sample, switch beside
sample, noise beside offset, and the rest alone. Floor runs its three
variants with ``--jobs 3`` in the configuration, which would exceed two
simulations at once, so it was timed with ``--jobs 2`` in a copy of the
configuration.

.. list-table::
   :header-rows: 1

   * - bench
     - rows
     - time at tt
   * - track
     - hd3_buffer, boost_track, track_error, pair_current, offset,
       hd3_mismatch
     - 59 s, and 994 s for 30 samples with ``-j 2``
   * - sample
     - sfdr, function, the stress rows, hold_change, aperture
     - 306 s
   * - step
     - settling, boost_step
     - 80 s
   * - loop
     - phase_margin_track, phase_margin_hold
     - 189 s
   * - power
     - power
     - 120 s
   * - floor
     - hd3_tight
     - 199 s (``--jobs 2``)
   * - compare
     - compensation
     - 69 s
   * - model
     - model_sfdr
     - 346 s
   * - side
     - settling_constant
     - 40 s
   * - switch
     - none
     - 205 s
   * - noise
     - none
     - 4 s
   * - offset
     - none
     - 3 s

The boosted switch has edges of a few hundred picoseconds, so each
transient needs a small maximum step. The track bench uses 0.1 ns, which a
copy of its deck showed to move HD3 by 0.09 dB against 0.05 ns, and the
floor bench keeps checking that step with half of it and reltol ten times
tighter.

Signoff's own extraction holds one device for every finger (155 in
input_stage against 12 on the schematic), and every bench ran two to three
times longer on it (layout notes). The planted switch fault now reruns the
side bench (33 s) in place of the model bench. ``bias_point`` and
``offset_breakdown`` name devices of the input stage and run only with
``--schematic``, and ``hd3_sweep`` runs outside CI, so none of them was timed
here. ``python3 -m pytest -q tests`` took 40 s.

Verification cost
-----------------

CI is cut at 120 minutes and may run on two cores, so the sign-off is
budgeted at 200 CPU-minutes for the whole ``.ci/run``. We cut the cost of a
bench and never its coverage: every row keeps its corners, and the mismatch
run keeps its 30 samples. Each change is run at tt and at the corner where
its row is tightest, before and after, on the same machine, and it is kept
only if no figure moves by more than the tolerance below.

.. list-table::
   :header-rows: 1

   * - figure
     - tolerance
   * - SFDR, and HD3 above -100 dBc
     - 0.5 dB
   * - HD3 below -100 dBc
     - 1 dB
   * - settling, wake time, currents
     - 2%
   * - phase margin
     - 0.5 deg
   * - offset
     - 0.1 mV

The estimates below were made by hand before the bench work. They start
from the CPU-minutes of one whole run of 45a5c8c on another eight-core
machine (the before column) and from its split of cost: at 20 MS/s a
simulated microsecond of clocked time costs about 2.1 CPU-minutes, and the
0.1 ns cap on the time step about 0.6 of them.

.. list-table::
   :header-rows: 1

   * - bench
     - lever
     - before
     - estimate
   * - track, 34 runs
     - operating point with clk low in place of power-up and burst (2.25 us
       to about 1.1 us), then the shortest window that keeps offset, pair
       current and HD3
     - 109
     - 45
   * - sample, 8 runs
     - 96 samples of 23 cycles and fewer in the 2 pF mode (7.5 us to about
       5.4 us), shorter start-up, coarser step where the figures allow
     - 132
     - 80
   * - loop, 8 runs
     - operating point with clk low, track segment alone in the transient,
       hold margin from .ac (2 x 1.71 us to about 2 x 0.4 us)
     - 75
     - 20
   * - sleep, 4 runs
     - end once wake can be read (4.3 us to about 3.2 us)
     - 36
     - 27
   * - step, 8 runs
     - operating point with clk low, segments sized by the 20 ns row
       (1.4 us to about 0.25 us)
     - 30
     - 7
   * - model, 1 run
     - the sample run's new settings, side deck from an operating point
     - 21
     - 15
   * - floor, power, rate_change, compare, side, 5 runs
     - floor and compare follow track, side from an operating point
     - 29
     - 20
   * - power-down fault, 5 runs
     - a short row at tt with pd raised with the supply, in place of the
       whole sleep deck at four corners
     - 42
     - 8
   * - other faults, 8 runs
     - follow track and side
     - 22
     - 10

With every lever the benches come to about 230 CPU-minutes by this
estimate, so no lever can be left out.

Loop and step
~~~~~~~~~~~~~

Both decks now start from the operating point with clk low. There the gate
of Ms sits at vss and the boost capacitor is across the rails, as at the end
of a hold phase, so one low phase of clk (25 ns, or 50 ns in the 2 pF mode)
charges it and the power-up ramp and clock burst are gone. This point
converges only with ``.option rshunt=1e9``, a 1 Gohm shunt on every node,
and then through dynamic gmin stepping. At tt a shunt of 1e11 failed every
stepping method and the transient fallback as well. Each transient stops at
10 ns, while clk is still low, sets rshunt to 1e20 and resumes, because the
shunts would otherwise drain the boost capacitor by about 0.11 V/us in
track.

- The step deck takes clk high after the first low phase, steps the input
  up at 100 ns and down at 140 ns, and ends at 180 ns in place of 1.4 us.
  ``measure/settling.py`` reads the final value from the last fifth of a
  segment, so a segment of 40 ns shows settling up to 32 ns, well past the
  20 ns row. No segment may be shorter than 30 ns.
- The loop deck takes the hold margin from two .ac runs with clk low,
  series voltage and shunt current, at 100 points from 4.9 to 490 MHz that
  fall on each tone. ``measure/loopgain.py --hold-ac`` reads them.
- The track margin stays on the transient double injection, because an
  operating point with clk high gives the boost capacitor no charge, and Ms
  would see at most vdd less the input. The two transients now run 360 ns
  at a maximum step of 0.05 ns, with the track window from 150 to 354 ns.
  The hold segment and the second burst are gone.

The old loop deck is kept as bench ``loop_transient``, and
``make loop-transient`` runs it at tt in both modes into build/loop-transient.
Its deck and post command are those of the loop bench at 45a5c8c, so its
figures at every corner are the before column below. At tt the target gave
the same margins and boost VGS to the last printed digit.

Every run below logs each operating point with the two lines that follow,
four times in a loop run and once in a step run. No log holds
"Transient op", so signoff printed no fallback note.

.. code-block:: text

   Note: Starting dynamic gmin stepping
   Note: Dynamic gmin stepping completed

Results
^^^^^^^

The before figures and CPU come from the whole sign-off of 45a5c8c
(``signoff run signoff/cattail.toml``) on this machine, with the CPU of the
ngspice processes of each run folder. The after runs are
``signoff sim signoff/cattail.toml loop --corner C -j 1 --at rate=R`` and the
same for ``step``, timed as a whole command, so their CPU includes the start
of signoff itself. All runs use the merged extraction of the input stage and
the schematics of the other cells.

.. list-table:: Loop and step benches with the shunts lifted, margins in deg, boost VGS in V, settling in ns, CPU in s
   :header-rows: 1

   * - run
     - figure
     - before
     - after
     - CPU before
     - after
   * - loop tt
     - ``pm_track_deg``, ``pm_hold_deg``, ``boost_vgs_v``
     - 74.235, 78.386, 2.782
     - 74.236, 78.386, 2.781
     - 235
     - 35
   * - loop fast_cold, rate=1
     - ``pm_track_deg``, ``pm_hold_deg``, ``boost_vgs_v``
     - 87.212, 87.495, 2.959
     - 87.213, 87.469, 2.959
     - 166
     - 35
   * - step tt
     - ``settle_ns``, ``boost_vgs_ratio``
     - 3.876, 0.8383
     - 3.876, 0.8382
     - 65
     - 9
   * - step slow_hot, rate=1
     - ``settle_ns``, ``boost_vgs_ratio``
     - 11.987, 0.8551
     - 11.988, 0.8552
     - 64
     - 9

Settling is tightest at slow_hot in both modes and the track margin at
fast_cold. The hold margin from .ac lies within 0.03 deg of the transient's
at these two runs.

A first form kept the shunts on through the transients. Its runs at every
corner in both modes (loop) and at tt, slow_hot and fast_cold (step) kept
every margin within 0.15 deg and every settling time within 0.4% of its
before figure, but ``boost_vgs_v`` read 29 to 41 mV low and
``boost_vgs_ratio`` 0.004 to 0.005 low, with the minimum late in the
window. From the same operating point a copy with eight clock periods before
clk went high read the same boost VGS just after the edge as the copy with
one low phase, so one low phase charges the boost capacitor fully, and the
loss came from the shunts alone. The hold margins from .ac of that form,
which the lift does not touch, are set beside the transient's below.

.. list-table:: Hold margin in deg, .ac with clk low against the whole transient of 45a5c8c
   :header-rows: 1

   * - corner
     - rate=0 transient
     - .ac
     - rate=1 transient
     - .ac
   * - tt
     - 78.386
     - 78.386
     - 94.501
     - 94.510
   * - slow_hot
     - 86.374
     - 86.365
     - 105.144
     - 105.165
   * - slow_cold
     - 85.554
     - 85.534
     - 105.005
     - 105.003
   * - fast_cold
     - 73.155
     - 73.074
     - 87.495
     - 87.469

The eight loop runs took 359 CPU-seconds in place of 1631 in that form, and
the step runs 9 to 14 s in place of 60 to 75 s.

Sample, model and side
~~~~~~~~~~~~~~~~~~~~~~

We cut the sample bench by its record, its start-up and its time step,
and the model and side benches follow it. Every figure below is from the
extracted input stage, with the rest of the circuit from schematic. The
before column is the whole sign-off of 45a5c8c (``.ci/run``) on the same
machine.

The cut was first made in both modes and checked, as planned, at tt and
fast_cold, where the SFDR rows are tightest. The whole sign-off that followed
showed the 1 pF SFDR at slow_hot 0.87 dB below its before figure, more than
the 0.5 dB that it may move, so the 1 pF mode went back to its earlier record
(subsection The 1 pF record below). As the benches stand:

- With rate high the record holds 7 cycles in 30 samples (2.333 MHz) in
  place of 15 in 64. It opens at the first rising clk edge after 0.5 us in
  place of 1 us, and the run stops one period after its last sample (3.5 us
  in place of 7.5 us). The maximum step is 0.5 ns in place of 0.1 ns.
- With rate low the record is that of 45a5c8c: 31 cycles in 128 samples
  (4.844 MHz) from 1 us, at a step of at most 0.1 ns, to 7.5 us.
- The deck writes the start of its record into ``record.txt`` beside the
  sample count and the cycles, and ``measure/sampled.py`` reads it there, so
  one post line serves both modes. The supply still ramps from zero in both,
  so the stress rows keep the power-up.
- The switch deck and the sample run of the model bench take the 1 pF
  record, as before. The side deck's sine runs at its frequency.

The tables that follow up to the subsection The 1 pF record were made with
the first cut, which held 15 cycles in 62 samples (4.839 MHz) from 0.5 us at
a step of 0.2 ns with rate low, and the switch and model benches on that
record.
- The side deck starts from an operating point with clk low, in which the
  gate of Ms is at vss and the boost capacitor is across the rails. clk runs
  for six periods and stays high from 275 ns, and the 50 mV step comes
  350 ns later. The whole deck runs to 1.76 us in place of 2.34 us, and the
  side bench stops at the end of the step, at 725 ns in place of 1.3 us.

Release before the record
^^^^^^^^^^^^^^^^^^^^^^^^^

The sample deck prints ``ready_rise_ns``, the last instant at which ready is
below half the supply. It must come before 0.5 us.

.. list-table::
   :header-rows: 1

   * - corner
     - rate low (ns)
     - rate high (ns)
   * - tt
     - 248.9
     - 250.8
   * - fast_cold
     - 230.1
     - 250.7
   * - slow_cold
     - 275.9
     - 

slow_cold is the slowest corner for release (section Power-down gives 231 ns
at slow_cold against 191 to 226 ns elsewhere after pd falls), so the record
opens at least 224 ns after release. In the before runs at tt and fast_cold,
the held samples from 0.35 us on stay as close to the steady state fitted to
the record (within 13 uV) as the samples inside the record do (within
22 uV).

Sample figures
^^^^^^^^^^^^^^

SFDR against the maximum step, with the new records:

.. list-table::
   :header-rows: 1

   * - mode and corner
     - before (dB)
     - 0.1 ns
     - 0.2 ns
     - 0.5 ns
   * - 1 pF, tt
     - 82.45
     - 82.27
     - 82.52
     - 81.94
   * - 1 pF, fast_cold
     - 82.61
     - 83.14
     - 82.73
     - 82.91
   * - 2 pF, tt
     - 74.92
     - 74.68
     - 74.80
     - 74.85
   * - 2 pF, fast_cold
     - 70.36
     - 70.24
     - 70.36
     - 70.33

The 1 pF SFDR is set by an HD3 near -82 dBc. The simulator leaves an error
of about 5 uV rms on each held sample, which we read as the residual of a
fit of nine harmonics to the record, and this gives that HD3 a spread of
about 0.2 dB (one sigma) with either record length. A change of 0.5 dB
between two runs is therefore about two sigma, and two runs land at the
edge of it (0.52 dB at fast_cold with 0.1 ns, 0.51 dB at tt with 0.5 ns).
We keep 0.2 ns with rate low, where both corners stay within 0.12 dB. A
record of 23 cycles in 96 samples at fast_cold and 0.1 ns gave 82.95 dB,
no closer, so the shorter record stays. The 2 pF HD3 is near -70 to
-75 dBc and moves by at most 0.24 dB at any step.

The other figures at the kept settings:

.. list-table::
   :header-rows: 1

   * - figure
     - 1 pF, tt
     - 1 pF, fast_cold
     - 2 pF, tt
     - 2 pF, fast_cold
   * - gain
     - 1.00179 to 1.00179
     - 1.00509 to 1.00509
     - 1.00170 to 1.00170
     - 1.00421 to 1.00421
   * - hold change (uV)
     - 0.77 to 0.74
     - 0.73 to 0.73
     - 88.3 to 86.5
     - 37.5 to 34.1
   * - aperture (ns)
     - 0.0546 to 0.0546
     - 0.0287 to 0.0288
     - -0.6076 to -0.6076
     - -0.4985 to -0.4985
   * - largest rated VGS (V)
     - 2.8975 to 2.8973
     - 3.0757 to 3.0757
     - 2.8992 to 2.8994
     - 3.0766 to 3.0760
   * - largest rated VGD (V)
     - 2.8856 to 2.8855
     - 3.0630 to 3.0630
     - 2.8865 to 2.8867
     - 3.0630 to 3.0626
   * - largest rated VDS (V)
     - 2.2547 to 2.2547
     - 2.2296 to 2.2296
     - 2.2560 to 2.2552
     - 2.2437 to 2.2423
   * - rail stress over the supply
     - 1.1084 to 1.1084
     - 1.1029 to 1.1029
     - 1.1081 to 1.1080
     - 1.1029 to 1.1029

The peak boosted VGS equals the largest rated VGS in every run. The plate
excursion stays at 38 and 43 uV with rate low, and no peak voltage of any
single device moves by more than 1.6 mV. At slow_cold with rate low and
0.1 ns, SFDR went from 89.14 to 89.51 dB and every other figure moved as
little.

Model, side and switch
^^^^^^^^^^^^^^^^^^^^^^

The model bench at tt:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - model SFDR (dB)
     - 79.72
     - 79.65
   * - transistor SFDR (dB)
     - 82.45
     - 82.52
   * - SFDR error (row ``model_sfdr``, dB)
     - 2.73
     - 2.88
   * - buffer offset (mV)
     - -0.291
     - -0.322
   * - buffer gain error
     - -5.22e-4
     - -5.34e-4
   * - buffer quadratic (1/V)
     - -8.40e-4
     - -8.39e-4
   * - buffer cubic (1/V2)
     - -1.55e-4
     - -1.57e-4
   * - switch offset (mV)
     - -66.76
     - -66.65
   * - switch gain error
     - 2.272e-3
     - 2.274e-3
   * - switch quadratic (1/V)
     - 1.781e-3
     - -1.814e-3
   * - switch cubic (1/V2)
     - 6.80e-3
     - 6.85e-3
   * - tau (ns)
     - 0.3862
     - 0.3918

The switch quadratic changes sign because the HD2 of each side lies within
2 degrees of quadrature with the fundamental (-88.1 degrees before, -90.5
after), where the sign taken from its in-phase part is arbitrary. Its
magnitude moves by 1.9%. The switch offset subtracts that term, and the mean
of the held samples is the same to 1 uV, so the 0.11 mV step of the offset
comes from the sign alone. The model's held difference cancels the
quadratic, and its SFDR moved by 0.07 dB. The margin of row ``model_sfdr``
is now 0.12 dB, less than the spread of the transistor SFDR above.

The side bench at tt reads 0.3918 ns against 0.3862 ns (1.4%). With the
planted switch fault it reads 3.738 ns against 3.663 ns and still fails row
``settling_constant``. A deck that went into track straight from the
operating point read 0.3847 ns, but only 3.300 ns with the fault, so the six
clock periods and the 350 ns of track before the step are kept.

No row reads the switch bench itself. The model bench runs its deck with the
fitted buffer network in place of the 100 ohm sources to get the switch
terms above. On its own at tt, the switch bench gave an SFDR of 91.76 dB
against 91.61 dB, with gain (0.99953) and aperture (0.5934 ns) unchanged.

CPU time
^^^^^^^^

The after runs are timed as user plus system time of ``signoff sim``,
ngspice included. The before runs are read from the CPU record of the
whole sign-off, except the switch bench, which the sign-off leaves out and
which was timed the same way on 45a5c8c. The model bench runs two
simulations at a time.

.. list-table::
   :header-rows: 1

   * - run
     - before (s)
     - after (s)
   * - sample, 1 pF, tt
     - 398
     - 155
   * - sample, 1 pF, fast_cold
     - 412
     - 157
   * - sample, 2 pF, tt
     - 305
     - 75
   * - sample, 2 pF, fast_cold
     - 286
     - 76
   * - model, tt
     - 695
     - 282
   * - side, tt
     - 36
     - 19
   * - side with the planted switch fault, tt
     - 29
     - 19
   * - switch, tt (no row)
     - 227
     - 107

The eight sample runs of the sign-off took 47.6 CPU-minutes before. The
slow corners were not run at the kept settings, and slow_cold at 0.1 ns
took 229 s with rate low. If they cost 20% more than tt, the eight runs come
to about 17 CPU-minutes.

The runs were made with the commands below, at each corner, each mode and
each step compared, and the fault run in a copy of the tree with
``tests/faults/switch_length_typo.patch`` applied and ``make netlists``:

.. code-block:: text

   signoff sim signoff/cattail.toml sample --corner tt --at rate=0 --at tmax=0.2n
   signoff sim signoff/cattail.toml sample --corner fast_cold --at rate=1 --at tmax=0.5n
   signoff sim signoff/cattail.toml sample --corner fast_cold --at samples=96 --at cycles=23
   signoff sim signoff/cattail.toml model --corner tt
   signoff sim signoff/cattail.toml side --corner tt
   signoff sim signoff/cattail.toml switch --corner tt

The 1 pF record
^^^^^^^^^^^^^^^

The whole sign-off of 8aafdf1 (``.ci/run`` on a clean clone, this machine)
compared with that of 45a5c8c row by row (``doc/run_compare.py``) moved every
figure by less than its tolerance but one: the 1 pF SFDR at slow_hot, an HD3
of -96 dBc, read 95.37 dB against 96.25 dB. It is not the row's tightest
corner (82.4 dB at tt against 62 dB), but a figure that moves further than its
tolerance is not taken. We ran the sample bench at slow_hot and the other
corners in three more forms:

.. list-table:: 1 pF SFDR in dB
   :header-rows: 1

   * - record, start, step
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - 31 in 128, 1 us, 0.1 ns (45a5c8c)
     - 82.445
     - 96.246
     - 89.140
     - 82.610
   * - 15 in 62, 0.5 us, 0.2 ns (8aafdf1)
     - 82.524
     - 95.374
     - 88.968
     - 82.732
   * - 15 in 62, 0.5 us, 0.1 ns
     - 82.27
     - 96.196
     - 89.51
     - 83.14
   * - 31 in 128, 0.5 us, 0.2 ns
     - 82.275
     - 96.887
     - 89.108
     - 82.566
   * - 31 in 128, 1 us, 0.1 ns, as now
     - 82.445
     - 96.246
     - 89.140
     - 82.610

The tt, slow_cold and fast_cold figures of the 0.1 ns short record are those
of the tables above. Each form moves at least one corner by more than
0.5 dB: 0.87 and 0.64 dB at slow_hot, and 0.53 dB at fast_cold. The fit of
nine harmonics to the held samples leaves 4.2 uV rms at slow_hot and 4.9 uV
at tt in the 45a5c8c records, and 4.3 uV at slow_hot in that of 8aafdf1. If
that residue were white, it would put an error of about 0.5 uV (128 samples)
or 0.8 uV (62 samples) on each quadrature part of a harmonic, against the
7.9 uV of an HD3 of -96 dBc: 0.6 to 0.9 dB, as much as we saw. We read it so:
at slow_hot any change of the deck moves that figure by about this much. The 1 pF mode therefore keeps the record, start and step
of 45a5c8c, and gives the same figures to the last digit at all four corners
(``signoff sim signoff/cattail.toml sample --corner
tt,slow_hot,slow_cold,fast_cold --at rate=0``). The 2 pF mode keeps its cut:
its SFDR moved by 0.21 dB at most at any corner in the whole run.

The model bench follows: its sample and switch runs take the 1 pF record
again, and its side deck the sine of that record. ``signoff sim
signoff/cattail.toml model --corner tt`` then gave a model SFDR of 79.72 dB
against 82.445 dB of the transistors, an error of 2.726 dB against 2.729 dB
before (row ``model_sfdr``, at most 3 dB). The buffer terms are those of the
side deck from its operating point (offset -0.322 mV, cubic -1.57e-4), the
switch terms those of 45a5c8c to the last printed digit, and ``tau`` the
0.39175 ns of the side bench.

``make sample-1pf-record``, which ran 31 cycles in 128 samples at tt from
0.5 us and 0.2 ns beside the short record, is gone with it, since the row's
own run is that record again.

Track, sleep and the power-down fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The track bench now starts from an operating point with clk low in place of
the supply ramp and the clock burst. The supply and the reference are DC, the
gate of Ms sits at vss and the boost capacitor is charged across the rails.
clk rises at 25 ns and stays high. Offset and pair current are read from 50
to 75 ns, the sine starts at 75 ns, and HD3 is read over one period after one
period of settling, so the run ends at 0.51 us in place of 2.25 us. The floor
and compare benches and the HD3 sweep rewrite the same deck and follow it.

- With ``rshunt`` at 1 Gohm the operating point converges by dynamic gmin
  stepping. It did so at all four corners, and ngspice fell back to its
  transient operating point at none of them. The control section stops the
  run at 10 ns, while clk is still low, sets ``rshunt`` to 1e20 and resumes.
- The lift takes effect in the resumed run. In a copy of the tt deck run with
  and without it, the boost node of the p side was 49.9 mV lower at 483 ns
  without the lift (about 0.11 V a microsecond), and the lowest boost VGS
  read 2.749 V against 2.794 V. With the lift, the boosted VGS at the same
  input phase moves by less than 1 mV over the window.
- The hold nodes start at 1.65 V (``.ic``). From vss, the first track edge
  pulled the buffer output down to about 0.5 V and left the boost capacitor
  overcharged, and the lowest boost VGS read 2.794 V at tt against 2.771 V
  from the clocked start. With the hold nodes at the input common mode it
  reads 2.771 V.
- The floor variants settle two periods before their window, and their runs
  end at 0.72 us. After one period the start still leaves a tail of about
  0.1 uV on the buffer outputs. That tail lifted HD3 at half amplitude from
  -138.2 dBc to -135.9 dBc. At full amplitude HD3 lies 15 dB higher, and the
  tail moved the track and compare figures by 0.2 dB at most.

The sleep bench now ends 610 ns after pd falls in place of 1.6 us after it,
so a run is 3.31 us long in place of 4.3 us. The settled value is the mean of
the held samples from 350 to 600 ns after pd falls. This window starts after
the latest wake of the limit cases (300 ns), and ``measure/sleep.py`` fails a
run whose samples settle only inside it. Power-up stays in the deck, so the
stress rows still cover it.

The planted power-down fault now fails row ``sleep_current_ramp``. That row
runs the sleep deck at tt with pd high from the supply ramp and stops at
1.5 us, so the sleep current is read over 1.05 us. The fault therefore
reruns one short run in place of the sleep deck at four corners. Row
``sleep_current`` keeps the whole deck at every corner.

Every figure below is from ``signoff sim signoff/cattail.toml`` on the
extracted input stage, with the other cells from their schematics. The
before column is the whole sign-off of 45a5c8c (``.ci/run``) on the same
machine. The tolerances are those of the table above.

.. list-table:: Track figures, ``track --corner CORNER --samples 0``
   :header-rows: 1

   * - figure
     - corner
     - before
     - after
   * - ``hd3_dbc``
     - tt
     - -123.12 dBc
     - -122.93 dBc
   * - ``hd3_dbc``
     - slow_hot
     - -95.07 dBc
     - -95.06 dBc
   * - ``pair_current_ua``
     - tt
     - 507.41 uA
     - 507.42 uA
   * - ``pair_current_ua``
     - fast_cold
     - 510.23 uA
     - 510.24 uA
   * - ``track_error_mv``
     - tt
     - 1.1916 mV
     - 1.1917 mV
   * - ``track_error_mv``
     - slow_hot
     - 1.9060 mV
     - 1.9062 mV
   * - ``boost_vgs_ratio``
     - tt
     - 0.83971
     - 0.83961
   * - ``boost_vgs_ratio``
     - fast_cold
     - 0.81879
     - 0.81865
   * - ``tail_vds_min_v``
     - tt
     - 0.54282 V
     - 0.54282 V
   * - ``tail_vds_min_v``
     - slow_cold
     - 0.48382 V
     - 0.48382 V

At the other corners HD3 moved by 0.2 dB or less and every other figure by
0.1% or less. The nominal offset is below 1e-9 mV at every corner, before and
after.

.. list-table:: Mismatch, ``track --corner tt --samples 30 -j 3``
   :header-rows: 1

   * - figure
     - before
     - after
   * - offset, mean minus and plus 3 sigma
     - -6.193 to 7.412 mV
     - -6.193 to 7.411 mV
   * - worst HD3 (sample 22)
     - -107.80 dBc
     - -107.80 dBc

On the same seeds, no sample's offset moved by more than 0.001 mV, and the
largest change of HD3 was 0.20 dB (sample 25, at -125 dBc). One period of
HD3 therefore meets the tolerance, and the window was not lengthened.

.. list-table:: Floor and compare at tt
   :header-rows: 1

   * - figure
     - before
     - after
   * - ``compare.hd3_comp_dbc``
     - -123.12 dBc
     - -122.93 dBc
   * - ``compare.hd3_plain_dbc``
     - -99.95 dBc
     - -99.95 dBc
   * - ``compare.hd3_gain_db``
     - 23.17 dB
     - 22.97 dB
   * - ``floor.hd3_dbc``, one period of settling
     - -123.12 dBc
     - -122.93 dBc
   * - ``floor.hd3_tight_dbc``, one period of settling
     - -123.01 dBc
     - -122.83 dBc
   * - ``floor.hd3_tight_delta_db``, one period of settling
     - 0.114 dB
     - 0.093 dB
   * - ``floor.hd3_half_dbc``, one period of settling
     - -138.24 dBc
     - -135.93 dBc
   * - ``floor.hd3_half_dbc``, two periods of settling
     - -138.24 dBc
     - -137.57 dBc
   * - ``floor.hd3_dbc``, two periods of settling
     - -123.12 dBc
     - -123.09 dBc
   * - ``floor.hd3_tight_dbc``, two periods of settling
     - -123.01 dBc
     - -122.96 dBc
   * - ``floor.hd3_tight_delta_db``, two periods of settling
     - 0.114 dB
     - 0.134 dB

The floor rows with one period of settling come from ``floor --corner tt``,
timed with ``--jobs 2`` in a copy of the configuration. The floor bench as
it stands, with two periods of settling, gave the last four rows with
``signoff sim signoff/cattail.toml floor --corner tt``. HD3 at half amplitude
lies below -100 dBc, so its 0.67 dB is within the tolerance of 1 dB.

.. list-table:: Sleep figures, ``sleep --corner CORNER``
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - slow_hot before
     - slow_hot after
   * - ``sleep_current_ua``
     - 0.011257
     - 0.011257
     - 0.014796
     - 0.014796
   * - ``wake_ns``
     - 274.65
     - 274.65
     - 274.65
     - 274.65
   * - ``first_track_ratio``
     - 0.999996
     - 0.999996
     - 1.000006
     - 1.000008
   * - ``average_power_mw``
     - 1.2234
     - 1.2234
     - 1.0848
     - 1.0848
   * - ``stress_vgs_v``
     - 2.9068
     - 2.9068
     - 2.7012
     - 2.7012
   * - ``stress_vgd_v``
     - 2.8902
     - 2.8902
     - 2.6853
     - 2.6853
   * - ``stress_vds_v``
     - 2.2547
     - 2.2547
     - 2.2400
     - 2.2400
   * - ``rail_stress_ratio``
     - 1.1140
     - 1.1140
     - 1.2039
     - 1.2039

slow_hot draws the most sleep current, and it wakes as late as tt and
slow_cold. The latest-waking limit case still reads on the shorter deck.
``sleep --corner slow_cold --at pd_fall=2.725e-6 -j 1`` gave a wake of
299.65 ns, ready rising 250.42 ns after pd falls, a first track ratio of
1.000001 and every row met, against 299.7 ns, 250.4 ns and 1 in the
power-down tables (section Power-down). Its sleep current of 0.0385 uA
against 0.0391 uA there is at the resolution of the transient.

The short row reads 0.0016 uA on the unchanged circuit (from the run of
``sleep --corner tt``, which runs it as well). On a copy with the
``iref_pull_missing`` fault applied and its netlists rebuilt with ``make
netlists``, ``sleep --corner tt --at pd_start=1 --at stop=1.5e-6 -j 1``
read 127.8 uA, so the fault misses the 1 uA row by two orders of magnitude.

CPU time is user plus system time. Before, it is the sum over each run
folder in the process record of the whole sign-off. After, it is measured
around each command. A sleep command at a corner also runs the short row
there.

.. list-table::
   :header-rows: 1

   * - run
     - before
     - after
   * - track, tt
     - 62 s
     - 18 s
   * - track, slow_hot
     - 58 s
     - 12 s
   * - track, slow_cold
     - 67 s
     - 13 s
   * - track, fast_cold
     - 64 s
     - 17 s
   * - track, 30 samples at tt
     - 2229 s
     - 291 s, with the nominal run
   * - floor, tt, one period of settling
     - 292 s
     - 49 s
   * - floor, tt, two periods of settling
     - 292 s
     - 62 s
   * - compare, tt
     - 135 s
     - 27 s
   * - sleep, tt
     - 171 s
     - 165 s, with the short row
   * - sleep, slow_hot
     - 166 s
     - 159 s, with the short row
   * - power-down fault
     - 581 s, sleep at four corners
     - 30 s, the short row at tt

The short row alone took 30 s on the patched copy, so the whole sleep deck
now takes about 135 s at tt against 171 s.

The whole run
~~~~~~~~~~~~~

The before and after of the whole sign-off come from two runs of ``.ci/run``
on clean clones with an empty HOME, one after the other on the same idle
eight-core machine: 45a5c8c, and 6c17706 with every change above. The
45a5c8c run was wrapped in a shell that ran the same CPU watcher
(``.ci/cpu_watch.py``) and read bash's ``times`` after it, since its own
``.ci/run`` prints neither. The README (section Verification) gives the
CPU-minutes of each bench.

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - CPU-minutes
     - verdict
   * - 45a5c8c
     - 2262 s
     - 236.4
     - SIGNOFF PASS on all three configurations
   * - 6c17706
     - 995 s
     - 101.5
     - SIGNOFF PASS on all three configurations

The after run costs 43% of the before run. The estimate at the head of this
section came to about 230 CPU-minutes from a before column of about 500 on
another machine. On this machine the before run took 236 CPU-minutes, and
every lever but the 1 pF sample record and its model and switch runs is in.
The sample bench (42.4, both modes) and the model bench (15.1) now take 57
of the 101.5 CPU-minutes.

The table below, written by ``doc/run_compare.py`` from the values.csv of
the two runs, sets every figure of every row side by side. The largest moves
are 0.21 dB of SFDR (2 pF, slow_hot), 0.20 dB of HD3 (buffer at tt, at
-123 dBc; one mismatch sample at -125 dBc), 0.20 dB of compensation, 1.4% of
the settling constant (0.3918 against 0.3862 ns, the side deck from its
operating point), and 0.0003 mV of offset. The 1 pF sample, stress, sleep and
wake figures are unchanged, because their decks are. Row
``sleep_current_ramp`` is new, so it has no before figure.

.. include:: verification_figures.rst

Sources
-------

The leaf schematics in cells/ were first typed out by a short script that was
not kept. They are edited as xschem schematics from here on, and the Makefile
netlists them at build time.
