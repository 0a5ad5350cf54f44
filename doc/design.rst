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
offset_breakdown --corner tt``) runs the offset bench at tt without mismatch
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
  plan, and gives 21.7 dB of HD3 improvement over the plain copy
  (``compare``). The first cut gave 22.9 dB, before the folding sources
  and the mirror were lengthened.
- The offset budget of the architecture (pair 0.63 mV, folding sources
  0.76 mV, mirror 1.4 mV sigma per buffer) counts the threshold term only.
  With the kit's 3 nm length draw the first cut's buffer came to 1.56, 1.90
  and 1.27 mV (``offset_breakdown``). The resized buffer gives 1.55, 0.81
  and 0.92 mV, and the 3 sigma differential offset is 8.9 mV on the 30
  seeds of ``track``, against 7.3 mV in the budget.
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
   * - offset
     - none
     - 1 s a sample
   * - offset_breakdown
     - none
     - 226 s

Every bench but sample runs over its budget. The boosted switch has edges of
a few hundred picoseconds, so each transient needs a maximum step of 0.05 ns
over the whole run. Loop runs two transients of 3.73 us (one for each
injection), and floor runs track three times, once with half the step and
reltol ten times tighter. We keep these settings because the whole CI run
still fits its 30 minutes (1320 s on a clean clone).

The offset and offset_breakdown times were measured on the same machine
while it ran other work, with at most two ngspice runs of our own. Neither
bench has a row, so neither adds to the CI time.

The sign-off notes that the loop bench reaches its operating point only
through ngspice's transient fallback. Every bench ramps the supply and iref
from zero and opens its window after 1 us, so no figure is read at that
operating point.

Sources
-------

The leaf schematics in cells/ were first typed out by a short script that was
not kept. They are edited as xschem schematics from here on, and the Makefile
netlists them at build time.
