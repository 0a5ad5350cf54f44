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
