Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the
schematic, printed by the named bench of the sign-off configuration.

Held gain 1.1% low at tt
------------------------

The first cut gave a held gain of 0.98899 at tt (``sample``), below the
0.99 of row ``function_tt``. The buffer output in the track bench has an
amplitude of 0.2498 V for a 0.25 V source (read from the waveform that the
bench writes), so the loss is in the switch.

Cause: a copy of the sample bench that saved the switch nodes (not kept) around two
falling edges showed the buffer output kicked up by about 40 mV and then
down by about 120 mV within 0.5 ns of the falling clk edge, while Ms was
still conducting. The kick up comes from Ckick through Mstart into the
bottom plate, which Mfollow ties to the buffer output. The kick down comes
from the boosted gate falling 4.6 V in about 0.15 ns through the gate
capacitance of Ms and Mfollow. Ms opens at an instant that moves with the
input through the body effect of its threshold, so the part of the kick that
the hold node keeps depends on the input and reads as a gain error.

Attempts, each a full sample run at tt unless stated:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - gain
   * - 1
     - first cut: Ms 20 um, boost capacitor 24 um square, Mdischarge and
       Mprotect 6 um, Ckick 8 um square
     - 0.98899 (fast_cold 0.98732)
   * - 2
     - Ms halved to 10 um, dummy switch at the rated lengths
     - 0.98845, so charge injection of Ms is not the cause
   * - 3
     - as 2, boost capacitor 14 um square
     - 0.98941
   * - 4
     - as 3, Mdischarge and Mprotect 1.5 um
     - 0.99134
   * - 5
     - as 4, Ckick 5 um square
     - 0.99519
   * - 6
     - Ms back at 20 um, boost capacitor 17 um square, as 5 otherwise
     - 0.99848
   * - 7
     - boost capacitor 20 um square, Mdischarge and Mprotect 1.5 um
     - 1.0012 (fast_cold 1.0130, slow_cold 0.99777)
   * - 8
     - as 7 with Mdischarge and Mprotect 3 um
     - 0.99764 (fast_cold 1.0026, slow_cold 0.99674)
   * - 9
     - as 8 with the boost capacitor at 21 um square (whole sign-off run over
       the four corners)
     - 0.99813 (fast_cold 1.0036, slow_cold 0.99684)

Fix: attempt 9, the slower gate discharge and the smaller Ckick of attempt 8
with the boost capacitor at 21 um square for the boost rows below. The slower
discharge costs SFDR at tt (from 83.8 dB to 78.4 dB in attempt 8), which
still leaves 16 dB to the 62 dB row.

Boosted VGS over 3.3 V at fast_cold
-----------------------------------

The first cut gave a peak boosted VGS of 3.3009 V at fast_cold
(``sample``, row ``boost_max``). The peak falls during power-up, when the
buffer output is still near 0 V and the boosted VGS is close to the full
share of VDD that the boost capacitor gives.

Fix: the boost capacitor was made smaller relative to its parasitic load.
With 21 um square the share is about 0.9, so the power-up peak stays below
3.3 V at 3.6 V while the in-track VGS stays above 0.8 of the supply.

Dummy switch below its rated length
-----------------------------------

The first cut drew the dummy switch at 0.45 um (NMOS) and 0.4 um (PMOS),
although both gates swing the full supply. Reading the schematic against
the rating of the process specification found it. Fix: 0.6 um and 0.5 um,
widened to keep the on-resistance near that of Ms.

Pair current moved by the tail finger width
-------------------------------------------

The first common unit of M3 and M3b for the layout was a 4 um finger (M3 80
fingers, M3b 14). With it the pair current at 1.65 V fell from 518 uA to
495 uA at tt (``bias_point``, schematic).

Cause: the sg13_hv_nmos model gives a 4 um finger a few percent more current
than the 10 um and 14 um fingers it replaced at the same bias. The main tail
rose by 4% and the replica tail by 5%. The injector mirrors the replica
current less the fixed 115 uA of M10b with a gain of 8, so its current rose
by 13% and took the pair current down.

Fix: an 8 um single finger, which divides both tails (M3 40 fingers, M3b 7,
M3 of the plain stage 20). ``bias_point`` then gives 508 uA, and the row
``pair_current`` 507 uA (``track``, tt, schematic).

Switch devices over the rating at power-up
------------------------------------------

The sample bench, with the device stress figures added, gave on the first cut
(``signoff sim signoff/cattail.toml sample --corner C``, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - boost_vgs_max_v
     - stress_vgs_v
     - stress_vgd_v
     - stress_vds_v
     - rail_stress_v
   * - tt
     - 3.019
     - 3.498
     - 3.410
     - 3.650
     - 4.529
   * - slow_hot
     - 2.804
     - 3.037
     - 3.085
     - 3.330
     - 4.619
   * - slow_cold
     - 2.797
     - 3.099
     - 3.012
     - 2.947
     - 4.650
   * - fast_cold
     - 3.211
     - 3.772
     - 3.678
     - 3.840
     - 3.952

Cause: the bias lines come up about 100 ns after the supply, vbp well before
vbn. While vbp is up and the tails are still off, the folding sources pull
each buffer output to the supply. The switch kept clocking, so the first
track phases boosted its gate from a railed buffer output (5.94 V from ground
at 215 ns at tt), and the dummy switch kicked the output to 3.41 V. Ms,
Mfollow and the dummy switch then saw the supply or more, and Mprotect 4.53 V
drain-source. A second cause, present in steady state at every corner, was
Mstart: at the end of track Ckick and Mlock lift pgate to the boosted top
plate while ck is already low. That put 3.97 V across its gate and drain
at tt on every cycle after power-up, and 4.44 V during power-up.

Attempts. Steps 1 to 4 were judged on a copy of the sample deck cut to
1.2 us that saved every node (not kept), run through ``signoff sim`` at the
named corners. The stress figures of those steps come from a script that
reads its waveforms (not kept).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - a detector on vbp and vbn holds clkb high until vbn is near its final
       value, and Mclamp pulls the buffer output to ground meanwhile
     - boosted VGS peak 2.94 V at tt, but Mdummyn sees the whole supply
       (3.30 V tt, 3.60 V fast_cold) because its source sits at 0 V while its
       gate is high
   * - 2
     - Mclamp into the diode Msink, with a weak lift Mlift, so the buffer
       output stays between 0.8 and 1.6 V until release
     - Mdummyn 2.46 V (tt) and 2.76 V (fast_cold), but Mdummyp 3.27 V at
       fast_cold at the first track, when the empty hold capacitor pulls the
       buffer output down
   * - 3
     - as 2 with Mpreset, which brings the hold node to the buffer output
       before release
     - every device held to 3.3 V stays under it (Ms 3.11 V at fast_cold)
   * - 4
     - as 3 with the cascode Mstartc in series with Mstart, both 4 um
     - Mstart 3.01 V at tt, but boost_step at fast_cold falls from 0.820 to
       0.807, and the sample bench at tt gives 72.6 dB SFDR and a gain of
       1.0026
   * - 5
     - as 4 with Mstart and Mstartc 2 um
     - boost_step 0.817 at fast_cold, SFDR 81.6 dB and gain 1.0019 at tt,
       83.7 dB and 1.0055 at fast_cold (sample and step benches)

A wider Mprotect (6 um) with a narrower Mdischarge (2 um) was also tried on
the cut deck at slow_cold. It took Mprotect off the top of the stress list,
but the added drain capacitance on the boosted gate lowered the boost at the
end of track from 0.848 to 0.839 of the supply, so it was not kept.

Fix: attempt 5. The full runs after the fix are in the design notes.

Offset 3 sigma over 10 mV
-------------------------

The first cut gave a 3 sigma offset of 12.3 mV about a mean of -0.6 mV on the
30 seeds of the track bench (``signoff sim signoff/cattail.toml track
--corner tt --samples 30``). That meets the 15 mV of row ``offset``, but with
30 samples there is about a 15% chance that the true sigma exceeds the
4.8 mV that the row allows, so we aimed for 10 mV.

Cause: the kit draws the length of every instance with a fixed 3 nm sigma,
which no width removes. The folding sources (150 um by 0.5 um) carried 47%
of the variance, most of it from that length term (``offset_breakdown``).

Attempts, each on the schematic at tt. The 30-seed figures of attempt 1 are
from the offset bench, which matches the track bench on the same seeds, and
those of attempt 2 from the track run itself. Sigma over 200 seeds is from
``signoff sim signoff/cattail.toml offset --corner tt --samples 200``, and
the phase margin from ``loop`` at fast_cold.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - offset, 30 seeds
     - sigma, 200 seeds
     - phase margin in track, fast_cold
   * - first cut
     - none
     - -12.93 to 11.72 mV (3 sigma 12.33 mV)
     - 4.01 mV
     - 73.5 deg
   * - 1
     - folding sources 150 um by 1 um on their own line vbpf from a 1 um
       diode, mirror 32 um by 1 um, MC3 1.4 um and MC2 0.7 um wide to keep
       the drain voltages above VDSAT
     - -7.65 to 9.04 mV (3 sigma 8.34 mV)
     - 2.74 mV
     - 68.8 deg
   * - 2
     - as 1 with the mirror at 0.8 um
     - -8.25 to 9.61 mV (3 sigma 8.93 mV)
     - 2.89 mV
     - 70.9 deg

Fix: attempt 2. It keeps most of the offset gain of attempt 1 and gives back
half of its phase margin loss, which the mirror pole caused. The sizes of
both attempts were chosen from per-device sensitivities, the method of the
breakdown bench, before they were run. Every bench that the buffer touches
was then run at every corner, and every row is met.

Model SFDR 11 dB off with the switch driven through 100 ohm
-----------------------------------------------------------

The first model bench took the switch terms from the switch bench as it
stands, each switch driven from its source through 100 ohm. The model gave
an SFDR of 93.04 dB at tt against 82.06 dB of the transistors, an error of
10.98 dB against the 3 dB of row ``model_sfdr``. Every figure here is from
``signoff sim signoff/cattail.toml model --corner tt`` on the extracted input
stage, the first two attempts with the drive option named below added to the
bench's command in a copy of the configuration.

Cause: the held HD3 comes from the turn-off kick of Ms and Mfollow on the node
that drives the switch (design notes, section Held output distortion). A
100 ohm source takes the kick away far faster than the buffer, whose output
impedance rises like an inductor above about 100 MHz and peaks at 2.1 kohm
near 0.9 GHz (output run of the model bench). The switch run from 100 ohm
gave a differential HD3 of -92.2 dBc on the present circuit, against
-82.1 dBc for the whole circuit.

Attempts, each with the transistor sample run of the same bench at 82.06 dB:

.. list-table::
   :header-rows: 1

   * - attempt
     - switch drive
     - model SFDR
     - error
   * - 1
     - 100 ohm (``--drive source``)
     - 93.04 dB
     - 10.98 dB
   * - 2
     - 1/gm of the buffer (323.2 ohm, the output run at 100 kHz) with the
       node capacitance (335 fF, the output run at 10 GHz) (``--drive rc``)
     - 85.04 dB
     - 2.98 dB
   * - 3
     - 323.2 ohm in series with 108.1 nH, beside 310.5 fF, fitted to the
       output admittance of the buffer up to 3 GHz (``--drive rlc``)
     - 79.70 dB
     - 2.35 dB

The three drives were first run by hand on copies of the side and switch
decks (not kept), with the buffer terms read from two cycles of the sine in
place of four. They gave 93.04, 85.18 and 79.70 dB, so attempt 2 missed by
0.12 dB there. Reading the harmonics by their part in phase with the
fundamental alone, in place of the magnitudes that the bench keeps (model
notes, section Block runs), gave 93.6 dB for the 100 ohm drive.

Fix: attempt 3, the default of ``benches/model.py``. Attempt 2 meets the row
as well, but by 0.02 dB, which is less than the change that the length of the
buffer record made. Its network also leaves out the inductive rise that the
output run shows. Attempt 3 adds one value, the inductor, which carries the
loop gain that falls over the turn-off, and meets the row by 0.65 dB. The
model now reads 2.35 dB worse than the transistors, because the switch run
from the fitted network gives a held HD3 of -79.5 dBc against the -82.1 dBc
of the whole circuit, while the drive of attempt 2 reads 2.98 dB better.

Merged extraction settled slower than signoff's own
---------------------------------------------------

The first merged extraction of the input stage (layout notes, section
Extraction for simulation) gave a settling constant of 0.601 ns at tt in
the side bench (``signoff sim signoff/cattail.toml side --corner tt``),
against 0.386 ns on signoff's extraction with one instance per finger and
0.384 ns on the schematic. Devices, wiring capacitance and the junction
area of every signal net were the same in both netlists. The hold node and
the buffer output kept about 1.3 per mille of the step at 3.5 ns, against
0.1 per mille on signoff's extraction. The difference held with reltol ten
times tighter, with the dummies taken out, with every merged device split
back into single fingers and with half of each device's fingers turned
round, each a hand run of the side deck.

Cause: signoff gives every extracted MOS device ``pre_layout=0``. The kit's
sg13_hv models otherwise add their own overlap length and fringe capacitance
on top of the extracted wiring, which slowed a part of the step response.

Fix: ``layout/extract.tcl`` adds ``pre_layout=0`` to every device. The side
bench then gave 0.38573 ns on both extractions.

Dummy switch over the rating in power-down
------------------------------------------

The first cut of power-down grounded the buffer output and the hold node
through NMOS devices 0.6 um long and left the dummy switch as it was. The
sleep bench gave ``stress_vgs_v`` of 3.304 V at tt, over the 3.3 V of row
``sleep_stress_vgs`` (``signoff sim signoff/cattail.toml sleep --corner tt
--schematic``, as are the figures below).

Cause: in power-down the cell sits in its hold phase, so the dummy switch was
closed with the gate of Mdummyn at vdd while its channel sat at vss. The
normal operation and the power-up hold keep that channel between about 0.8
and 1.9 V, and the rating rests on it.

Attempts:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - ``stress_vgs_v`` at tt
   * - 1
     - first cut, Mpdin 2 um by 0.6 um and Mpdout 1 um by 0.6 um
     - 3.304 V (Mdummyn)
   * - 2
     - Mdummyn driven by a NOR of holdb and the inverse of ready, so it
       stays open until release, and Mpddummy (1 um by 0.6 um) grounds the
       dummy load
     - 3.103 V (Mdummyp)
   * - 3
     - as 2, with Mpdin, Mpdout and Mpddummy 1 um by 4 um
     - 2.907 V (Ms, in steady tracking)

We read attempt 2 as a race. pd rises during a track phase, when the gate
of Mdummyp is at vdd, and holdb falls only at the end of the non-overlap
chain after ready. The short pulls took the buffer output and the dummy load
towards vss before that. Fix: attempt 3. The long pulls let these nodes fall
over tens of nanoseconds, so the dummy switch reaches its hold state first,
and the peak of Mdummyp fell from 3.103 V to 2.132 V.

Sample bench reading pins by their inner names
----------------------------------------------

When the switch cell gained its dummy and ready pins, the sample bench still
read ``v(xdut.xcore.xswp.dummy)`` and ``v(xdut.xcore.xswp.ready)`` for its
stress figures. Those vectors do not exist once the nodes are pins, so the
bench would fail on its stress lines. The sample bench was not run on that
commit.

Cause: ngspice names a pin of a subcircuit by the node that the instance
connects to it, and only inner nodes by their path (shown with a small
resistor deck run by hand, not kept).

Fix: the bench reads the dummy nodes as ``xdut.xcore.dummyp`` and
``xdut.xcore.dummyn``, and ready as the top-level ``ready`` and
``xdut.xcore.readyn``.

Model bench lost the stress includes of the sample deck
-------------------------------------------------------

The first clean-clone CI run with the modes (commit 2775e52) stopped the
model bench at tt with an ngspice error. The sample deck now includes
``stress_nodes.inc`` and ``stress.inc``, which it names beside itself, and the
model bench writes its own copy of that deck into its run folder, where
neither file is. The rows of every plain deck passed in that run.

Cause: the model bench made only the includes of ``cells/`` absolute.

Fix: it names every include by its full path, a file of the project's cells
or one beside the deck, and fails with the name of a file it cannot find.
``signoff sim signoff/cattail.toml model --corner tt --samples 0`` then gave
an SFDR error of 2.73 dB (row ``model_sfdr``, at most 3 dB).


Operating point with clk low did not converge
---------------------------------------------

When the clock-held decks were first started from an operating point with
clk low in place of the power-up ramp (design notes, section Verification
cost), ngspice found no operating point at tt: with ``.option rshunt=1e11``
every stepping method failed, and its transient fallback failed too. These
were runs of the loop and step decks on the extracted input stage (design
notes, section Verification cost, subsection Loop and step).

Cause, as we read it and not traced in the solver: with the switches open,
the boost capacitor, the hold capacitors and the plates behind the open
switches have no DC path of their own, and the release latch has more than
one solution at DC.

Fix: ``.option rshunt=1e9``, 1 Gohm from every node to ground. The point then
converges by dynamic gmin stepping at all four corners, and no log of the
loop, step, track or side runs holds "Transient op".

Node shunts drained the boost capacitor
---------------------------------------

With the 1 Gohm shunts left in for the whole transient, the boost node of the
p side of the track deck at tt was 49.9 mV lower at 483 ns than without them
(about 0.11 V a microsecond), and the lowest boost VGS read 2.749 V against
2.794 V, in two copies of the deck on the extracted input stage (design notes,
subsection Track, sleep and the power-down fault).

Cause: each shunt is a DC path that the real circuit does not have, and the
boost capacitor holds its charge only through the whole of track.

Fix: the control section of each deck stops at 10 ns, while clk is still
low, sets ``rshunt`` to 1e20 and resumes. The boosted VGS at one input phase
then moves by less than 1 mV over the window.

Track deck from empty hold nodes
--------------------------------

The first track deck from the operating point left the hold nodes at vss.
The first track edge pulled the buffer output down to about 0.5 V and left
the boost capacitor overcharged, and the lowest boost VGS read 2.794 V at tt
against 2.771 V from the clocked start of 45a5c8c (track bench at tt on the
extracted input stage, same subsection).

Cause: the empty hold capacitors charge from the buffer through Ms at the
first track edge, and the boost capacitor, whose lower plate follows the
input side of Ms, took that disturbance with it.

Fix: ``.ic`` puts the hold nodes at the input common mode, 1.65 V, and the
lowest boost VGS reads 2.771 V.

Side deck too short for the planted switch fault
------------------------------------------------

A side deck that went into its long track straight from the operating point
read a settling constant of 0.3847 ns at tt against 0.3862 ns before, but
only 3.300 ns with the planted fault ``switch_length_typo`` against the
3.663 ns of the earlier deck (``signoff sim signoff/cattail.toml side
--corner tt`` on the extracted input stage, the fault in a patched copy;
design notes, subsection Sample, model and side).

Cause: not traced. The clean figure moved by 0.4% and the faulted one by
10%, so with the slow switch of the fault the state at the step depends more
on how the deck starts.

Fix: the deck clocks six periods and tracks for 350 ns before the step. It
reads 0.3918 ns clean and 3.738 ns with the fault, which still fails row
``settling_constant`` (at most 2.9 ns).

1 pF SFDR at slow_hot moved with the shorter sample record
----------------------------------------------------------

The shorter sample record (15 cycles in 62 samples from 0.5 us at a step of
0.2 ns) was checked at tt and fast_cold, where the SFDR rows are tightest,
and moved them by 0.08 and 0.12 dB. The whole sign-off of 8aafdf1 (extracted input stage) then read
95.37 dB at slow_hot against 96.25 dB on 45a5c8c, a move of 0.87 dB where
0.5 dB is allowed.

Cause: at slow_hot the SFDR is an HD3 of -96 dBc, 7.9 uV, and the held
samples carry about 4.3 uV rms that no harmonic of the record explains (the
residue of the simulator), so the figure moves by most of a dB with any change
of the deck.

Attempts (1 pF SFDR at slow_hot against 96.25 dB, design notes, section
Verification cost, subsection The 1 pF record):

1. 15 in 62 from 0.5 us at 0.2 ns: 95.37 dB.
2. 15 in 62 from 0.5 us at 0.1 ns: 96.20 dB, but fast_cold moved by 0.53 dB.
3. 31 in 128 from 0.5 us at 0.2 ns: 96.89 dB, a move of 0.64 dB.

Fix: the 1 pF mode keeps the record, start and step of 45a5c8c and gives the
same figures at every corner; the 2 pF mode keeps its shorter record.

Model bench read its buffer terms off the wrong sine
----------------------------------------------------

When the 1 pF record went back to 31 cycles in 128 samples, the model bench
at tt gave a model SFDR of 63.4 dB and an error of 19.0 dB (row
``model_sfdr``, at most 3 dB), with a buffer cubic term 300 times too large
(``signoff sim signoff/cattail.toml model --corner tt``, extracted input
stage).

Cause: the side deck set its sine to 15 cycles in 62 samples in its own
``.param`` line, while ``benches/model.py`` read four periods at the
frequency of 31 in 128. The window then held 3.996 periods, and the fit of
the buffer polynomial took the leak for distortion.

Fix: the side deck's sine is at 31 in 128 again, and ``benches/model.py``
fails where the input over its window is not a sine of its frequency to
0.1% rms (``tests/test_model_bench.py``).

2 pF SFDR at 3.6 V
------------------

With the supply at 3.6 V the 2 pF mode lost up to 18 dB of held SFDR against
its neighbours at 3.0 V: 62.5 dB at ss, 0 C, cap wcs (row ``sfdr_2pf`` at
least 62), 66.7 dB at ss, 85 C and 72.8 dB at ff, 0 C, against 80.4 to
89.2 dB at every crossing at 3.0 V (``sample`` at the crossings, 45a5c8c,
extracted input stage, schematic switch and hold_extra).

Cause: the ``turnoff`` bench at the same points gave a per-side HD3 within
0.4 dB of each SFDR, so the loss is a static error of one side. A DC deck of
the transmission gate that joined the extra capacitor (run by hand, not
kept) gave 115 to 130 ohm over 1.40 to 1.90 V at ss, 0 C, 3.6 V, and a flat
157 to 159 ohm at ss, 85 C, 3.6 V, where the loss was still 18 dB. The
resistance did not follow the loss. The capacitance did: the gate's PMOS
channel, on the hold node with its nwell at the supply, turned off near the
bottom of the input range, and the gate's load moved by 146 fF between 1.40
and 1.65 V at ss, 0 C, 3.6 V. The 34 mV that the turn-off kick leaves on the
hold node, over that change of 2.5 pF, is 2.0 mV, against a 2.1 mV bend of
the held error.

Attempts (one side, ``turnoff --at rate=1``, per-side HD3, then the 2 pF
sample bench at ss, 3.6 V, 0 C, cap wcs. Attempts 1 and 2 are hand copies of the
turnoff run folder, not kept):

1. A fixed 124 ohm (the gate's mean) in place of the gate, gate devices
   removed: -84.7 dBc, SFDR 87.50 dB.
2. The same resistor with the gate devices left on the hold node as
   capacitors: -63.6 dBc, so the resistance alone recovers nothing.
3. The extra capacitor switched at its vss end (Mholdground 20 um by 0.6 um,
   Mholdtie 1 um by 0.6 um): -84.0 dBc, SFDR 87.09 dB.

Fix: attempt 3 is the cell (design notes, section 2 pF mode). With the
switch as it then stood, the 2 pF sample gave 85.56 dB at tt, 85.93 dB at
fast_cold, 88.62 dB at ss, 85 C, 3.6 V and 88.96 dB at ss, 0 C, 3.0 V, cap
bcs; the 1 pF mode gave 81.92 dB at tt against 81.61 dB before. The plates
stay between 0 and 1.98 V over the 1 pF sample run, power-up included.

Held SFDR set by the switch turn-off
------------------------------------

The held SFDR stood at 82.45 dB at tt in the 1 pF mode and 74.92 dB in the
2 pF mode, against targets of our own of 90 dB at tt and 80 dB at every
corner, while the buffer's HD3 in track was -122.9 dBc (``sample`` and
``track``, 6c17706, extracted input stage, schematic switch).

Cause: the ``turnoff`` bench (one side at eleven DC levels, schematic
switch) showed the sequence of the architecture's section Switch turn-off.
As the gate fell, Mcharge (gate on boost) returned the top plate to VDD
while Mfollow still tied the bottom plate to the buffer, so the bottom plate
fell 1.1 V and dragged the buffer output 133 mV down. Ms, on the same gate,
opened 0.80 to 0.82 ns after the clk edge with the hold node 54 mV below the
input, and the held value ended 65.4 mV low. Current probes in a hand copy
of that run (not kept) showed that once the top plate is held, the kick is
still about 125 mV, from the gate charge of Ms itself (about 100 fC before
it opens). The top-plate drag made the held error nonlinear more than it
made the kick large.

Splits at tt, one side, per-side HD3 of the held transfer (hand copies of the
``turnoff`` run folder at reltol 1e-4, not kept):

.. list-table::
   :header-rows: 1

   * - change
     - 1 pF
     - 2 pF
   * - cell as it stood
     - -83.6 dBc
     - -74.8 dBc
   * - buffer replaced by the 100 ohm source
     - -98.4 dBc
     -
   * - Mcharge on its own gate, pulled low by holdc
     - -85.5 dBc
     -
   * - the same with Ckick 8 um, so Mpass isolates top before the gate falls
     - -101.9 dBc
     - -77.2 dBc
   * - Ms 10 um, or Mfollow 2 um
     - -85.0 and -89.2 dBc
     -
   * - gate fall slower (discharge 1.5 um) or faster (6 um)
     - -79.7 and -87.0 dBc
     -
   * - dummy load held open
     - -82.5 dBc
     -

Attempts at the fix (``turnoff`` runs through ``signoff sim``, reltol 1e-4,
then ``sample`` at tt):

1. Turn-off order with Ckick 8 um and a 19 fF Ccancel on the hold node,
   driven two inverters after ckb: -93.9 dBc (1 pF) and -89.5 dBc (2 pF)
   per side, sample 82.35 dB and 84.05 dB. Rejected, because with top held
   at the input plus the boost while the gate reached vss, Mpass and Mlock
   saw up to 4.5 V, and ``rail_stress`` read 1.36 against 1.25.
2. As 1, with the gate discharged into Cfloor (12 um square), which stops
   it near 1.1 V until the top plate is back, and Mprotect and Mdischarge
   at 5 um: -84.2 dBc and -84.8 dBc per side, sample 83.53 dB (1 pF) and
   84.42 dB (2 pF), 78.82 dB at fast_cold in the 2 pF mode. The clamp slows
   the last part of the fall. ``rail_stress`` 1.107.
3. As 2, with the extra capacitor of hold_extra switched at its bottom plate
   (section 2 pF SFDR at 3.6 V): ``turnoff`` at reltol 1e-5 gave -85.9 dBc
   (1 pF) and -90.8 dBc (2 pF), sample 88.65 dB in the 2 pF mode at tt.
4. As 3, with Cload (32 um square, 1.5 pF) on the buffer output, Mfollow
   2 um, and the first inverter of the cancellation chain weak and long
   (Mcancel1n 1 um by 2 um) so that the Ccancel edge lands just after Ms
   opens: ``turnoff`` -99.8 dBc (1 pF) and -103.8 dBc (2 pF) at tt, -86.7 dBc
   at slow_hot in the 1 pF mode. Cload alone at 0.5 and 1 pF gave -87.8 and
   -89.7 dBc. At slow_hot, Cload at 1 pF, Mprotect and Mdischarge at 7 um,
   Mfollow at 1 um and a faster ckb each stayed within 1 dB.

5. As 4 with Ckick back at 5 um (not taken, see below): ``turnoff``
   -96.2 dBc (1 pF) and -98.4 dBc (2 pF) at tt, -100.0 dBc at slow_hot and
   -117.4 dBc at slow_cold in the 1 pF mode, -92.7 dBc at fast_cold. The
   sample bench gave 93.22 dB at tt in the 1 pF mode. At slow_hot with 8 um,
   Ckick pulls the gate of Mpass far below the bottom plate at each track
   start, and at 3.0 V with a high input Mstart and Mstartc are nearly off,
   so that gate is still recovering and drawing charge from the buffer when
   the track phase ends. The 2 pF mode and slow_hot of this cell have no
   sample run yet.

Fix: attempt 4 is the cell. The whole CI run of 73cb3e9 (clean clone,
extracted input stage, schematic switch) gave a held SFDR of 95.70 dB at tt
and 80.58 dB at slow_hot, the lowest corner, in the 1 pF mode, and 100.40 dB
at tt and 91.11 dB at slow_hot in the 2 pF mode. The targets are rows now.
Attempt 5 would lift slow_hot well clear of its 80 dB at a cost of about
2.5 dB at tt, and it is the next step once its sample runs at every corner
in both modes are done. The fixed load also lowered the phase margins of
the 2 pF mode at fast_cold from 88.6 and 88.8 to 82.9 and 83.3 deg, where the
architecture's lever table expected them to rise with load. Cload's share of
that was not separated from the other changes.

Model SFDR after the switch fix
-------------------------------

The whole CI run of 73cb3e9 missed row ``model_sfdr`` at 4.23 dB (model
99.93 dB against 95.70 dB of the transistors at tt, at most 3 dB) and row
``model_sfdr_2pf`` at 3.18 dB (103.58 against 100.40 dB). Before the switch
fix the model was within 0.11 and 0.16 dB.

Cause, as far as traced: the model's switch term is the static held transfer
of the ``turnoff`` bench. Its cubic gives a per-side HD3 near -99 dBc, while
the transistors hold about -96 dBc. The gap is about what a part in
quadrature with the fundamental would add, such as an opening instant that
moves with the input (Ms opens about 30 ps earlier at 1.90 V than at
1.40 V), which a static curve cannot hold. The held samples of that CI run's
sample record at tt, read by hand with the project's spectrum code, put the
per-side HD3 at -95.7 dBc and 53 deg from the fundamental in the 1 pF mode:
-100.1 dBc in phase, which the model holds, and -97.6 dBc in quadrature,
which it does not. The 2 pF mode gives -100.4 dBc at 47 deg. A term for the
opening instant was not yet built or run.

Attempts:

1. The static switch term of the ``turnoff`` bench at the bench's corner and
   mode: 4.23 dB (1 pF) and 3.18 dB (2 pF).

Both rows stay in ``signoff/pending``. ``make model-edge`` on 8059673 shows
the same gap growing with frequency: 9.76 dB at 9.53 MHz in the 1 pF mode
(model 95.78 dB, transistors 86.02 dB) and 8.79 dB at 4.69 MHz in the 2 pF
mode (model notes, section Top of the band). The next attempt is the term
for an input-dependent opening instant that the architecture's section
Switch turn-off names, fitted to the opening instants of the ``turnoff``
levels.

Loop operating point at slow_hot by the transient fallback
-----------------------------------------------------------

Since the switch fix, signoff prints for bench ``loop`` that an operating
point converged only by ngspice's transient fallback. The run logs of the
whole CI run of 8059673 show it in the AC hold runs at slow_hot in both
modes: dynamic gmin stepping, true gmin stepping and source stepping fail,
and the transient operating point then finishes. The hold margins that
follow (83.0 deg in the 1 pF mode and 91.3 deg in the 2 pF mode) lie in line
with the other corners, but a latch or a floating node of the new switch
devices may sit in a state of the fallback's choosing there. The cause was
not traced and nothing is fixed yet. The track margin comes from the
transient and is not affected.
