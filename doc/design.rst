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
corner is named. Each one names the bench of the sign-off configuration that
printed it (``signoff sim signoff/cattail.toml BENCH --corner tt``).

Input stage
-----------

The pair M1/M2 is 150 um by 0.6 um, about 1.7 uA/um at 0.26 mA per device.
Its body is the substrate, so at 1.65 V input the pair sees about 0.75 V of
body bias and a VGS of 0.90 V (bench ``bias_point``). The main tail M3
(320 um by 1 um) sinks about 1.02 mA, and the compensation branch returns
about 0.50 mA of it, so the pair carries 518 uA (``bias_point``) and 517 uA
in the whole circuit (``track``, row ``pair_current``).

The replica pair M1b/M2b is a quarter of the main pair. Its drains meet in
the sense node, which a PMOS diode M6b with cascode M8b loads. The injector
M7b is eight times M6b and returns its current through the cascode M9b into
the main tail node. M10b, a current source from vbp, takes a fixed 115 uA of
the replica current, so M6b carries only 63 uA and the injected DC is
505 uA, while every change of the replica current still reaches the main
tail with a gain of 8. The replica tail M3b (56 um by 1 um) sits on its own
line vbnr and sinks 177 uA, which is 1.4 times a quarter of the pair
current.

The compensation works on the main tail node. When the common mode moves,
the main tail current changes through the output conductance of M3 and the
charging of the tail node, and the replica tail changes in the same way at
its own scale. With a gain of 8 the injected change is 8 x 177 uA / 1.02 mA,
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

The PMOS folding sources (150 um by 0.5 um) carry 0.49 mA each, the PMOS
cascodes are short (0.4 um) to keep the folding pole high, and the NMOS
cascoded mirror runs at about 8 uA/um. The buffer has no output capacitor
beyond its estimated wire load, because the dummy load of the switch keeps
the load the same in both phases.

The bias cell mirrors iref into 40 uA diodes for vbp, vbn, vbnr, vbnc and
vbpc. Every diode has the length and density of the devices that it biases,
so the ratio of each mirror holds at every corner. Each line has 1.4 pF of
cap_cmim decoupling.

Bootstrapped switch
-------------------

The sampling switch Ms is 20 um by 0.6 um. A boost capacitor of 21 um by
21 um is charged to VDD in hold and placed between the buffer output and the
gate of Ms in track. Its size sets the boosted VGS. It must stay at or below
3.3 V at 3.6 V during power-up, when the buffer output is still near 0 V and
the boosted VGS is close to its full share of VDD. It must also stay above
0.8 of the supply at the top of the input range at 3.0 V.

The gate is discharged through Mprotect and Mdischarge, each 3 um by 0.6 um.
A faster discharge couples a large kick into the buffer output through the
gate capacitance of Ms and Mfollow while Ms is still on. The kick at the
instant Ms opens depends on the input, and in the first cut it took 1.1% off
the held signal (see the failures notes).

Two NOR gates with delay inverters give non-overlapping phases. The dummy
switch, a CMOS pair at the rated lengths, closes onto a cap_cmim of 1.2 pF
only after the sampling switch has opened, and opens before it closes again.

Held output distortion
----------------------

The held output carries far more distortion than the buffer. At tt the
buffer output in track has an HD3 of -123.2 dBc (``track``), while each side
of the held output shows HD2 of -65.9 dBc and HD3 of -78.2 dBc, and the
differential held output an HD3 of -78.1 dBc (``sample``). The switch alone
does not explain it. The ``switch`` bench drives both switches and their hold
capacitors from the input sources through 100 ohm, in place of the buffers,
and gives per side HD2 of -70.8 dBc and HD3 of -88.0 dBc, differential HD3
of -88.3 dBc.

The held distortion does not depend on the input frequency. Copies of the
``sample`` and ``switch`` run decks with the input at 3 cycles in 128 samples
(0.47 MHz in place of 4.84 MHz) were run by hand at tt and are not kept. The
whole circuit gave per side HD2 of -67.4 dBc and HD3 of -77.9 dBc, and the
switch from 100 ohm gave HD2 of -83.0 dBc and HD3 of -89.1 dBc. The per-side
figures were read from the waveform files of these runs, since the sample
measurement prints the differential spectrum only.

We read this as a static error set at the instant the switch opens. As the
boosted gate falls, the gate charge of Ms and Mfollow kicks the buffer output
and the hold node. The charge depends on the input through the body effect on
the threshold of Ms, whose source and bulk sit at the input level and at VSS.
The turn-off lasts well under a nanosecond. A 100 ohm source absorbs the kick
within about 0.1 ns, but the buffer's loop (unity-gain frequency near
300 MHz) cannot, so at that instant the buffer output behaves as its load
capacitance alone and part of the kick stays on the hold capacitor. Each
side then holds a signal-dependent error with strong HD2, which cancels in
the difference, and HD3 near -78 dBc, which does not.

A model of the held output must therefore take the switch's nonlinearity from
a run in which the buffer drives the switch, or from a source whose impedance
matches the buffer's output impedance over the turn-off, and not from the
switch driven through 100 ohm, which gives about 10 dB less HD3.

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
       supply, 0.5 um for such PMOS, 1 um for the tails
     - Voltage rating of the process specification (sections 2.4 and 2.5),
       and tails long enough for output resistance. Cascodes that never see
       the full supply, and M5b, the held-off copy of one, are 0.4 um.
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
  plan, and gives 22.9 dB of HD3 improvement over the plain copy
  (``compare``).
- The switch is 20 um by 0.6 um as planned, but its gate discharge is slowed
  on purpose, which costs some SFDR at the sampling instant.

Bench run times
---------------

Times are wall-clock for one run of each bench at tt, with seven or eight
such runs sharing the eight cores of this machine, one ngspice thread each.
Each was measured around ``signoff sim signoff/cattail.toml BENCH --corner tt
--samples 0``. The loop time is read from the start and end of its log.

.. list-table::
   :header-rows: 1

   * - bench
     - budget
     - measured
   * - track
     - 1 min
     - 105 s
   * - sample
     - 6 min
     - 293 s
   * - step
     - 1 min
     - 82 s
   * - loop
     - 2 min
     - about 370 s
   * - power
     - 1 min
     - 113 s
   * - floor
     - 3 min
     - 401 s
   * - compare
     - 2 min
     - 187 s
   * - bias_point
     - none
     - 1 s

Every bench but sample runs over its budget. The boosted switch has edges of
a few hundred picoseconds, so each transient needs a maximum step of 0.05 ns
over the whole run. Loop runs two transients of 3.73 us (one for each
injection), and floor runs track three times, once with half the step and
reltol ten times tighter. We keep these settings because the whole CI run
still fits its 30 minutes (1320 s on a clean clone).

The sign-off notes that the loop bench reaches its operating point only
through ngspice's transient fallback. Every bench ramps the supply and iref
from zero and opens its window after 1 us, so no figure is read at that
operating point.

Sources
-------

The leaf schematics in cells/ were first typed out by a short script that was
not kept. They are edited as xschem schematics from here on, and the Makefile
netlists them at build time.
