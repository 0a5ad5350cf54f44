cattail core layout notes
=========================

The input stage cores ``input_stage`` and ``input_stage_plain`` are drawn in
Magic by ``layout/input_stage.tcl`` from the kit's sg13_hv device generator,
and ``make layout`` writes them as GDS to build/layout/. Every device is
built from units of one finger width and length in common-centroid rows
that end in dummies. A substrate ring around the tail array and the pair
rows, with a strip between the two, holds the NMOS rows, and an NWell ring
with a strip between its two rows holds the PMOS rows. The design notes (section
Core layout) give the unit patterns, the straps and the ports, together with
the DRC, LVS and extraction results of both cells.

.. figure:: input_stage_layout.png

   ``input_stage`` as drawn, plotted from its GDS by ``make layout-plot``.

Each cell is signed off with the kit's KLayout deck. Two of the kit's rules
are measured again by a script of our own, ``layout/rules.py``:

- LU.b (latch-up) asks that every part of N+ Activ outside NWell lies
  within a set distance of a substrate tie (SG13G2 Layout Rules, Rev. 0.4,
  section 7.2.2).
- M1.e and M1.f on Metal1 (section 5.16), Mn.e and Mn.f on Metal2 to Metal5
  (section 5.17) and TM2.bR on TopMetal2 (section 5.25) set the spacing
  beside a wide line. Each class counts a neighbour only where it runs
  parallel to the wide line for longer than the class run.

Measured figures
----------------

The figures come from the drawn GDS, not from an extraction. They were
printed by ``make layout-rules``, which runs ``$PYTHON_EXE layout/rules.py
build/layout/input_stage.gds build/layout/input_stage_plain.gds`` after
``make layout``. Both cells meet every rule.

.. list-table::
   :header-rows: 1

   * - rule
     - class
     - input_stage
     - input_stage_plain
     - rule value
   * - LU.b
     - N+ Activ outside NWell, largest distance to a substrate tie
     - 14.220 um
     - 14.220 um
     - at most 20 um
   * - M1.e
     - Metal1 wider than 0.3 um, run over 1 um
     - 0.320 um
     - 0.300 um
     - at least 0.22 um
   * - M1.f
     - Metal1 wider than 10 um, run over 10 um
     - no line in that class
     - no line in that class
     - at least 0.6 um
   * - M2.e
     - Metal2 wider than 0.39 um, run over 1 um
     - 0.600 um
     - 0.600 um
     - at least 0.24 um
   * - M2.f
     - Metal2 wider than 10 um, run over 10 um
     - no line in that class
     - no line in that class
     - at least 0.6 um
   * - M3.e
     - Metal3 wider than 0.39 um, run over 1 um
     - 1.250 um
     - 1.250 um
     - at least 0.24 um
   * - M3.f
     - Metal3 wider than 10 um, run over 10 um
     - no line in that class
     - no line in that class
     - at least 0.6 um
   * - M4.e to M5.f
     - Metal4 and Metal5
     - not drawn
     - not drawn
     - as M2.e and M2.f
   * - TM2.bR
     - TopMetal2 wider than 5 um, run over 50 um
     - not drawn
     - not drawn
     - at least 5 um

The farthest N+ Activ lies on the centre line of the middle tail row, 14.22
um from the bottom of the substrate ring and from the strip above the tail
array. The
smallest Metal1 space of ``input_stage`` lies in the pair rows, between the
outer source-drain column of a pair unit and the metal1 block of the dummy
beside it. In ``input_stage_plain`` it lies between the metal1 blocks of
neighbouring dummies in the mirror and cascode rows, where dummies take the
places of M10b and M5b. The
Metal2 figure is the gap between the 0.6 um straps of the cascode row, and
the Metal3 figure is the gap between the 1 um tail line and the lines beside
it.

How the script measures
-----------------------

The script flattens each top cell of each GDS and derives its layers as the
layout rules do (section 4.2, Special Layer Configuration):

- PWell is everything outside NWell and PWell:block, plus PWell:drawing.
- N+ Activ is Activ outside pSD and nSD:block, plus Activ under
  nSD:drawing, taken inside PWell.
- A substrate tie is Activ and pSD inside PWell. P+ Activ inside NWell is no
  tie.

For LU.b the ties are grown by a convex polygon whose corners are lattice
points just inside a circle, and a bisection over whole database units finds
the smallest radius at which they cover all N+ Activ. Because the polygon
lies inside its circle, the figure is never below the exact farthest
distance. It exceeds it by less than 2 nm, and by nothing where the distance
runs along an axis. Note that the farthest point can lie inside an edge or
in the middle of an area, which a check of corners alone would miss.

For the spacing classes a line is wide where it survives shrinking and
growing by half the class width, as in the kit's deck, so it must be wider
than the class width. TopMetal2 under IND is never wide (section 5.25, note
1). Every space of the metal up to ten rule values is taken, and it counts
where one of its edges runs along a wide part for longer than the class run.
The run is the length over which the two edges face each other, so a run
over 1 um means at least 1.001 um in the 1 nm grid. Distances are Euclidean,
in whole database units.

A class without a wide line prints "no line in that class", and one whose
wide lines have no neighbour within ten rule values prints "no neighbour
within" that distance. The script exits with 1 where a rule is broken and
with 2 where a GDS is missing or cannot be read.

Differences from the kit's deck
-------------------------------

- LU.b: the deck grows the ties by 20 um in steps of 0.5 um with octagonal
  corners, and flags an N+ area only where no part of it reaches the grown
  ties. It therefore checks the nearest part of each area, while the rule
  and the script take every part.
- Spacing: the deck checks the metal against its wide parts as a second
  layer with shielding, and the edge of a wide line then shields a wide
  neighbour. In a probe run of the kit's deck (tables metal1 and metaln) on
  a small layout, a 0.2 um Metal1 space and a 0.22 um Metal2 space beside a
  narrow line were flagged, and the same spaces between two wide lines were
  not. The script counts both. The Metal1 figure of ``input_stage_plain``
  is such a pair of wide lines.
- The deck runs TM2.bR only with its recommended rules enabled.

Extraction for simulation
-------------------------

The benches of the whole circuit simulate the cores from an extraction of
our own. ``make layout`` runs ``layout/extract.tcl`` in Magic after the GDS
is written. The script flattens each core, extracts its devices and its
capacitance to every net (no threshold), and writes it with parallel
devices merged (ext2spice ``merge conservative``), so the fingers of one
device become one instance with ``M``. The result is
``build/layout/input_stage_merged.spice`` and
``build/layout/input_stage_plain_merged.spice``, named by the ``extracted``
key of each cell in ``signoff/cattail.toml``. The sign-off checks that each
matches its schematic and holds at least half of the capacitance that its
own Magic extraction finds. The cores' own configurations
(``signoff/input_stage.toml`` and ``signoff/input_stage_plain.toml``) are
unchanged.

The script makes three changes to what Magic writes:

- Inner nets get their schematic names (tail, tailr, sense, inject,
  sense6), found from the device that joins each to a known net, because
  the track bench probes ``tail``. A net that cannot be found keeps Magic's
  name and the script says so in ``build/extract.log``.
- Every MOS device gets ``pre_layout=0``. Without it the kit's models add
  their own estimate of overlap and fringe capacitance on top of the
  extracted wiring.
- The capacitors are sorted, because Magic's order changes between runs.

The layout is flattened before extraction because Magic otherwise gives the
junction area of a shared net to the first merged device and multiplies it
by ``M`` (the replica's tail node read 132 um2 against 38 um2).

Before comparing the two extractions we set the agreement that allows the
merged one to replace the per-finger extraction of signoff, at tt:

- HD3 of the buffer (``track.hd3_dbc``) within 1 dB
- both phase margins within 0.5 deg, and the unity-gain frequencies within
  2%
- compensation (``compare.hd3_gain_db``) within 0.5 dB
- pair current within 0.5%, track error within 0.05 mV and the boost ratio
  within 0.002

Each bench was then run at tt on both extractions with ``signoff sim
signoff/cattail.toml BENCH --corner tt --samples 0``, once with the
``extracted`` keys and once from a copy of the project before they were
added (for the side bench, a copy of the configuration without them). The
loop figures are from the loop bench as it stood before its windows
were cut, with two transients of 3.73 us. The rest of the circuit is
simulated from its schematic in both.

.. list-table::
   :header-rows: 1

   * - figure
     - one instance per finger
     - merged
   * - devices in input_stage and input_stage_plain
     - 155 and 135
     - 16 and 14
   * - ``track.hd3_dbc``
     - -122.834 dBc
     - -122.834 dBc
   * - ``track.pair_current_ua``
     - 507.41 uA
     - 507.41 uA
   * - ``track.track_error_mv``
     - 1.1588 mV
     - 1.1588 mV
   * - ``track.boost_vgs_ratio``
     - 0.83953
     - 0.83951
   * - ``loop.pm_track_deg``
     - 73.625 deg
     - 73.625 deg
   * - ``loop.pm_hold_deg``
     - 77.843 deg
     - 77.843 deg
   * - ``loop.ugf_track_mhz`` and ``loop.ugf_hold_mhz``
     - 281.76 and 259.26 MHz
     - 281.76 and 259.26 MHz
   * - ``loop.gain_4m9_db``
     - 35.415 dB
     - 35.415 dB
   * - ``compare.hd3_gain_db``
     - 22.684 dB
     - 22.684 dB
   * - ``side.tau_ns``
     - 0.38573 ns
     - 0.38573 ns
   * - track bench time
     - 204 s
     - 59 s
   * - loop bench time
     - 1235 s
     - 372 s
   * - compare bench time
     - 168 s
     - 69 s
   * - side bench time
     - 107 s
     - 40 s

Every figure agrees far inside the stated bounds, so the merged extraction
is kept. The times are wall-clock on this machine while other work shared
it. Track and loop ran two at a time, compare (two ngspice runs of its own)
and side alone.

Merging changes the mismatch runs. The kit draws W and L once for each
instance, so signoff's extraction drew them 16 times for each pair device,
and the merged one draws them once, as the schematic does. The offset and
HD3 mismatch rows therefore read as on the schematic. The design notes
(section Mismatch figures) give the 30-sample run.

Tests
-----

``tests/test_rules.py`` writes small layouts with
``tests/cases/rule_layouts.py`` into a pytest folder and checks the figure to
one database unit and the verdict of each:

- For LU.b, a strip running away from a tie, a strip between two ties and a
  corner at the end of a 3-4-5 diagonal, each meeting the rule by 10 or
  20 nm and breaking it by as much. Further cases hold a strip at exactly
  20 um, N+ Activ inside a tie ring, a P+ area inside NWell beside the far
  end (no tie) and a cell with no tie.
- For every spacing class of Metal1 to Metal5 and for TM2.bR, a neighbour
  10 nm beyond and 10 nm within the rule value. Metal1 and Metal2 add a pair
  of wide lines, a line exactly as wide as the class width and runs exactly
  as long as the class run. Metal1 adds a space at exactly the rule value,
  and TopMetal2 a wide line under IND.
- A missing file, a file that is no GDS and a truncated GDS, each of which
  must fail with its message.

``make test`` runs these tests and ``make layout-rules``.
