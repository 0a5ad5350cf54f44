cattail datasheet
=================

cattail is a differential track-and-hold for the receive ADC of a wearable
ultrasound patch, on IHP SG13G2 with the 3.3 V sg13_hv devices. It samples a
1 Vpp differential input at 20 MS/s onto two 1 pF hold capacitors and holds
each sample for the ADC while clk is low.

Each side has a unity-gain folded-cascode buffer with tail current
compensation. A quarter-scale replica of the input pair senses how the tail
current moves with the input common mode, and a PMOS mirror takes that change
out of the main tail, so the pair current stays flat over the input swing and
the buffer's third harmonic falls. A bootstrapped NMOS switch with a switched
dummy load follows each buffer. One cascode bias cell, fed by a 10 uA
reference, biases both sides.

Block diagram
-------------

::

               +-------------------+     +-------------+
    inp --R--->| buffer p          |---->| switch p    |---+---> outp
               |  input_stage      |     |  bootstrap  |   |
               |  folded_cascode   |     |  dummy load |  === Ch 1 pF
               +-------------------+     +-------------+   |
                        ^ vbn vbnr vbnc vbp vbpc vbpf ^   vss
    iref -->[ bias ]----+                            clk
                        v                             v
               +-------------------+     +-------------+
    inn --R--->| buffer n          |---->| switch n    |---+---> outn
               +-------------------+     +-------------+  === Ch 1 pF

R is the 100 ohm source impedance that every bench puts before each input.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``inp``, ``inn``
     - input
     - differential input, 0.5 Vpp per side around 1.65 V
   * - ``clk``
     - input
     - sample clock, 0 to VDD. High tracks, low holds. The falling edge
       samples.
   * - ``pd``
     - input
     - power-down, 0 to VDD. High turns every current path off.
   * - ``rate``
     - input
     - hold mode, 0 to VDD. Low: 1 pF hold at 20 MS/s. High: 2 pF hold at
       10 MS/s.
   * - ``iref``
     - input
     - 10 uA reference current into the pin
   * - ``outp``, ``outn``
     - output
     - held outputs on the hold capacitors, each loaded by the ADC
   * - ``ready``
     - output
     - 0 to VDD. High once both sides are biased. It rises only while clk is
       low, so the first track phase after it is a whole one.
   * - ``vdd``, ``vss``
     - supply
     - 3.0 to 3.6 V, and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 3.0 to 3.6 V
   * - temperature
     - 0 to 85 C
   * - input common mode
     - 1.65 V
   * - input swing
     - 0.5 Vpp per side, 1 Vpp differential
   * - input source
     - 100 ohm per side, 1 ns edges
   * - sample rate
     - 20 MS/s with rate low, 10 MS/s with rate high, 50% duty, clk through
       50 ohm with 0.3 ns edges
   * - reference
     - 10 uA in parallel with 10 Mohm and 1 pF
   * - load
     - 0.2 pF per output (the ADC)

The benches hold the circuit to these conditions at four corners of the locked
limits: tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V,
0 C) and fast_cold (ff, 3.6 V, 0 C), with the passives at their matching
extremes.

Power-up
--------

The supply and the reference may ramp together. Each switch cell holds itself
in hold until its bias line vbn is near its final value, and meanwhile keeps
the buffer output between about 0.8 and 1.6 V and presets the hold node to
it. Release came about 265 ns after the start of a 100 ns supply ramp at tt.
The boost capacitor charges only while clk is low, so the switch needs one
low clock phase after release before its first track phase. The benches that
read power-up stress (sample, power and sleep) ramp the supply and run clk at
20 MS/s from the start; the sample bench records its held samples from 1 us
in the 1 pF mode and from 0.5 us in the 2 pF mode, and ready has risen by
276 ns at slow_cold, its slowest corner. The benches
that hold clk (track, step, side and loop) start instead from an operating
point with clk low, where the boost capacitor sits across the rails, so one
low phase charges it before the first track phase.

Power-down
----------

With pd high, every switch is in hold, and the buffer outputs, outp and
outn go to vss, so the held samples are lost. The reference may keep
flowing, because iref is grounded. The supply current then rests on leakage.
The sleep bench reads -0.03 to 0.05 uA over the corners and the limit cases,
with clk running or stopped at either level, which is the resolution of its
transient rather than a leakage figure. pd may rise at any point of the clock
period, and may be high while the supply ramps.

When pd falls, the bias comes up as at power-up, and ready rises 187 to
250 ns later, always while clk is low. The first held sample within 0.1% of
its final value is taken 225 to 300 ns after pd falls. A 1 ms frame with a
100 us receive window averages 1.22 mW at tt, and 0.033 mW more if the
reference keeps flowing. These figures come from ``signoff sim
signoff/cattail.toml sleep`` and its limit cases on the extracted input
stage (design notes, section Power-down).

The 2 pF mode
-------------

With rate high, a second 1 pF cap_cmim joins each hold node and each dummy
load (cell hold_extra). Its top plate stays on the node and an NMOS switches
its bottom plate to vss, so the buffer sees the same load in track and hold
in both modes and the load does not move with the input. The mode is meant
for 10 MS/s, where kT/C noise is 3 dB lower. Its rows (``sfdr_2pf`` at 7 of
30 cycles, ``sfdr_2pf_target_tt``, ``sfdr_2pf_target``, ``settling_2pf``,
``phase_margin_track_2pf``, ``phase_margin_hold_2pf`` and
``dummy_margin_2pf``) are in the results table at every corner. With rate
low, a small NMOS ties each bottom plate to its node, which keeps it inside
the rails (row ``plate_excursion``).

The system changes rate while pd is high, and changes clk between 20 and
10 MS/s with it. A change while the macro runs is allowed at a rising clk
edge. The extra capacitor then starts from vss or from the last held value,
so the first held sample after the change is not guaranteed. The second is
within 0.1% of its settled value (row ``rate_change``: 0.00074% at tt,
``signoff sim signoff/cattail.toml rate_change --corner tt`` on the
extracted input stage).

Timing
------

.. list-table::
   :header-rows: 1

   * - event
     - condition
     - figure
   * - pd rises, ready falls
     - any point of the clock period
     - 0.7 to 1.6 ns
   * - pd falls, ready rises
     - ready rises only while clk is low
     - 187 to 250 ns
   * - pd falls, first held sample within 0.1%
     - 0.5 V differential DC input
     - 225 to 300 ns (row ``wake``, at most 1 us)
   * - first track phase after ready
     - both sides, against a steady phase
     - whole (row ``first_track``)
   * - rate changes
     - while pd is high
     - no cost
   * - rate changes while running
     - at a rising clk edge
     - second held sample within 0.1% (row ``rate_change``)

The pd and ready figures come from the sleep bench at the four corners and
its limit cases (design notes, section Power-down), on the extracted input
stage.

Devices on the rails
--------------------

The gate rating of the sg13_hv devices is 3.3 V (SG13G2 Process
Specification, sections 2.4 and 2.5), and the supply reaches 3.6 V. The
sampling switch Ms, its follower Mfollow, Msink and the dummy switch are held
to 3.3 V between any two terminals at every corner (rows ``boost_max``,
``stress_vgs``, ``stress_vgd`` and ``stress_vds``). Every other device of the
switch cell, the clock gates, the bootstrap devices and the power-up detector,
has a gate or drain that swings between the rails by construction. At 3.6 V
these see the full supply, and edges take some of them up to 3.94 V
(fast_cold, Mi6p). The design review (section Devices on the full rail)
lists each of them that goes over 3.3 V in the whole sign-off run of commit
26627dd (extracted input stage, schematic switch), with its figure. Row ``rail_stress`` bounds them at 1.25 of the
supply as a guard, not as a rating.

Results
-------

The table gives every row of the sign-off configuration at each corner it is
judged at, the rows of power-down and of the 2 pF mode included. The figures
come from one whole ``signoff run signoff/cattail.toml`` on the extracted
core, made by ``.ci/run`` on a clean clone of commit 6c17706: the input stage
cores of both buffers are simulated from their merged Magic extraction, and
the folded cascode, the bias cell, the release cell, the switches, the
hold_extra cells and the hold capacitors from their schematics with
estimated wire loads. The mismatch rows give the range over 30 fixed-seed
samples at tt. Rows at rate=1 are of the 2 pF mode. ``make results-table``
writes the table from that run, with the README table beside it. Rows
marked stretch are printed and gate nothing.

.. results start: written by doc/results_table.py

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - ``hd3_buffer``
     - at most -66 dBc
     - -105.8 dBc
     - -84.57 dBc
     - -85.13 dBc
     - -108.7 dBc
   * - ``sfdr``
     - at least 62 dB
     - 95.7 dB
     - 80.58 dB
     - 81.46 dB
     - 98.98 dB
   * - ``settling``
     - at most 20 ns
     - 8.059 ns
     - 11.02 ns
     - 9.247 ns
     - 6.546 ns
   * - ``phase_margin_track``
     - at least 60 deg
     - 79.21 deg
     - 81.13 deg
     - 79.96 deg
     - 77.16 deg
   * - ``phase_margin_hold``
     - at least 60 deg
     - 79.93 deg
     - 83 deg
     - 82.54 deg
     - 77.47 deg
   * - ``offset``
     - -15 to 15 mV
     - -6.193 to 7.411 mV (3 sigma of 30 samples)
     - not judged
     - not judged
     - not judged
   * - ``hd3_mismatch``
     - at most -62 dBc
     - -121.7 to -98.57 dBc (30 samples)
     - not judged
     - not judged
     - not judged
   * - ``power``
     - at most 18 mW
     - 12.27 mW
     - not judged
     - not judged
     - not judged
   * - ``compensation``
     - at least 6 dB
     - 8.776 dB
     - not judged
     - not judged
     - not judged
   * - ``function_tt``
     - 0.99 to 1.01
     - 0.9955
     - not judged
     - not judged
     - not judged
   * - ``function``
     - 0.98 to 1.02
     - 0.9955
     - 0.9968
     - 0.9968
     - 0.9943
   * - ``model_sfdr``
     - at most 3 dB
     - 4.233 dB
     - not judged
     - not judged
     - not judged
   * - ``hd3_stretch (stretch)``
     - at most -78 dBc
     - -105.8 dBc
     - not judged
     - not judged
     - not judged
   * - ``boost_track``
     - at least 0.8 V/V
     - 0.8435 V/V
     - 0.8589 V/V
     - 0.8585 V/V
     - 0.8241 V/V
   * - ``boost_step``
     - at least 0.8 V/V
     - 0.8404 V/V
     - 0.8554 V/V
     - 0.8555 V/V
     - 0.8214 V/V
   * - ``boost_max``
     - at most 3.3 V
     - 2.938 V
     - 2.72 V
     - 2.717 V
     - 3.124 V
   * - ``stress_vgs``
     - at most 3.3 V
     - 2.938 V
     - 2.72 V
     - 2.717 V
     - 3.124 V
   * - ``stress_vgd``
     - at most 3.3 V
     - 2.935 V
     - 2.718 V
     - 2.715 V
     - 3.121 V
   * - ``stress_vds``
     - at most 3.3 V
     - 2.312 V
     - 2.299 V
     - 2.305 V
     - 2.324 V
   * - ``rail_stress``
     - at most 1.25 V/V
     - 1.107 V/V
     - 1.149 V/V
     - 1.155 V/V
     - 1.103 V/V
   * - ``track_error``
     - at most 10 mV
     - 1.183 mV
     - 1.894 mV
     - 1.351 mV
     - 0.8359 mV
   * - ``pair_current``
     - 450 to 550 uA
     - 507.5 uA
     - 507.6 uA
     - 499.9 uA
     - 510.3 uA
   * - ``hd3_tight``
     - at most 1 dB
     - 0.022 dB
     - not judged
     - not judged
     - not judged
   * - ``held_offset``
     - -15 to 15 mV
     - -6.67 to 7.744 mV (3 sigma of 30 samples)
     - not judged
     - not judged
     - not judged
   * - ``hold_change``
     - at most 5 mV
     - 0.00417 mV
     - 0.008967 mV
     - 0.006993 mV
     - 0.001348 mV
   * - ``dummy_margin``
     - at least 0 ns
     - 0.7267 ns
     - 1.053 ns
     - 0.8422 ns
     - 0.5509 ns
   * - ``dummy_margin_2pf``
     - at least 0 ns
     - 0.7276 ns
     - 1.053 ns
     - 0.843 ns
     - 0.5518 ns
   * - ``aperture``
     - -1 to 3 ns
     - -0.4511 ns
     - -0.5365 ns
     - -0.4661 ns
     - -0.3825 ns
   * - ``settling_constant``
     - at most 2.9 ns
     - 0.9123 ns
     - not judged
     - not judged
     - not judged
   * - ``sleep_current``
     - at most 1 uA
     - 0.01333 uA
     - 0.01701 uA
     - 0.009098 uA
     - 0.01476 uA
   * - ``sleep_current_ramp``
     - at most 1 uA
     - 0.00176 uA
     - not judged
     - not judged
     - not judged
   * - ``wake``
     - at most 1000 ns
     - 274.7 ns
     - 274.7 ns
     - 274.7 ns
     - 224.7 ns
   * - ``first_track``
     - at least 0.95 V/V
     - 1 V/V
     - 1 V/V
     - 1 V/V
     - 1 V/V
   * - ``average_power``
     - at most 1.3 mW
     - 1.227 mW
     - not judged
     - not judged
     - not judged
   * - ``sleep_stress_vgs``
     - at most 3.3 V
     - 2.947 V
     - 2.73 V
     - 2.728 V
     - 3.136 V
   * - ``sleep_stress_vgd``
     - at most 3.3 V
     - 2.94 V
     - 2.724 V
     - 2.721 V
     - 3.127 V
   * - ``sleep_stress_vds``
     - at most 3.3 V
     - 2.312 V
     - 2.299 V
     - 2.306 V
     - 2.325 V
   * - ``sleep_rail_stress``
     - at most 1.25 V/V
     - 1.114 V/V
     - 1.15 V/V
     - 1.156 V/V
     - 1.103 V/V
   * - ``plate_excursion``
     - at most 0.1 V
     - 0 V
     - 0 V
     - 0 V
     - 0 V
   * - ``sfdr_2pf``
     - at least 62 dB
     - 100.4 dB
     - 91.11 dB
     - 93.06 dB
     - 102.1 dB
   * - ``sfdr_target_tt``
     - at least 90 dB
     - 95.7 dB
     - not judged
     - not judged
     - not judged
   * - ``sfdr_target``
     - at least 80 dB
     - 95.7 dB
     - 80.58 dB
     - 81.46 dB
     - 98.98 dB
   * - ``sfdr_2pf_target_tt``
     - at least 90 dB
     - 100.4 dB
     - not judged
     - not judged
     - not judged
   * - ``sfdr_2pf_target``
     - at least 80 dB
     - 100.4 dB
     - 91.11 dB
     - 93.06 dB
     - 102.1 dB
   * - ``settling_2pf``
     - at most 20 ns
     - 11.3 ns
     - 14.93 ns
     - 12.68 ns
     - 9.308 ns
   * - ``phase_margin_track_2pf``
     - at least 60 deg
     - 85.62 deg
     - 88.82 deg
     - 86.82 deg
     - 83.24 deg
   * - ``phase_margin_hold_2pf``
     - at least 60 deg
     - 86.54 deg
     - 91.25 deg
     - 90.75 deg
     - 83.31 deg
   * - ``rate_change``
     - at most 0.1 %
     - 5.02e-05 %
     - not judged
     - not judged
     - not judged
   * - ``model_sfdr_2pf``
     - at most 3 dB
     - 3.175 dB
     - not judged
     - not judged
     - not judged

.. results end

Curves
------

Every curve is from a transistor-level run at tt (3.3 V, 27 C) on the
extracted core. ``make datasheet`` runs ``signoff sim signoff/cattail.toml
sample step loop --corner tt`` and ``signoff sim signoff/cattail.toml noise``
and draws the figures from those runs with ``doc/datasheet_plots.py``.
``make datasheet-plots`` draws them again from runs already in build/, and
each title names the run and the view that it shows. The curves were not run
at the other corners or on the schematic core. They were drawn before the
switch turn-off was cut (the held output at 82 dB of SFDR in the 1 pF mode)
and have not been drawn again on the present circuit, whose figures are in
the results table above.

Held output
~~~~~~~~~~~

.. figure:: datasheet_spectrum.png

   Held differential output at tt, extracted core (``signoff sim
   signoff/cattail.toml sample step loop --corner tt``, bench sample).

The sample bench drives 1 Vpp differential at 31/128 of 20 MHz (4.84 MHz) and
reads 128 held samples 2 ns before each rising clk edge, from 1 us on. The
spectrum is that of those samples, as ``measure/sampled.py`` reads them,
relative to the fundamental. Its SFDR and HD3 are printed on the plot. The
third harmonic (93 bins) folds to bin 35, at 5.47 MHz.

Buffer HD3 against input frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet_hd3.png

   Buffer HD3 in track with and without compensation at tt, extracted core
   (``make hd3-sweep``, which runs ``signoff sim signoff/cattail.toml
   hd3_sweep --corner tt``).

The sweep runs the track deck on the design and on the copy whose buffers use
``input_stage_plain`` at 2, 5, 10, 20 and 40 MHz, 0.5 Vpp per side. As in the
track bench, the sine settles for one period and is read over the next one,
and the maximum step keeps the 2040 points per period that the track bench
has at 4.9 MHz (0.1 ns at 4.9 MHz and below). Each point is the worse of the
two buffers. ``make hd3-sweep`` writes the figures to ``doc/hd3_sweep.csv``
with the command that made them. It takes ten track runs, two at a time, and
runs outside CI.

From 2 to 10 MHz the compensation lowers HD3 by 12 to 23 dB, most near 5 MHz,
the frequency of the rows. At 20 and 40 MHz the compensated buffer is 5 and
3 dB worse than the plain copy. Both frequencies lie above the 10 MHz Nyquist
frequency of the 20 MS/s clock.

Step response
~~~~~~~~~~~~~

.. figure:: datasheet_step.png

   Track-mode response to a 1 V differential step at tt, extracted core
   (``signoff sim signoff/cattail.toml sample step loop --corner tt``, bench
   step).

The step bench starts from the operating point with clk low, holds clk high
after that low phase, and steps the differential input from -0.5 V to
+0.5 V at 100 ns and back at 140 ns through 100 ohm. The lower plot shows the error of the up
step against its final value, with the 0.1% band of row ``settling``.

Loop gain
~~~~~~~~~

.. figure:: datasheet_loop.png

   Buffer loop gain in track and hold at tt, extracted core (``signoff sim
   signoff/cattail.toml sample step loop --corner tt``, bench loop).

The loop bench breaks each buffer's loop at M2's gate and injects eleven tones
from 4.9 to 490 MHz, first as a series voltage and then as a shunt current.
The track points are the combined loop gain of ``measure/loopgain.py`` at
each tone of the track window. The hold points come from .ac with clk low at
the same tones, where the switch is open as in a hold phase. The run has no mismatch, so both
buffers give the same points, and the plot draws them once. Between tones the
curve is not simulated. The phase margins on the plot are read as the loop
bench reads them.

Drawn core
~~~~~~~~~~

.. figure:: input_stage_layout.png

   Drawn input_stage core (``make layout-plot``, from the GDS of ``make
   layout``).

The design notes (section Core layout) describe the placement.

Noise estimate
--------------

The noise figures are an estimate. ngspice has no periodic noise analysis,
and its devices make no noise in a transient, so the noise of the sampled
output cannot be simulated as such. We estimate it from a .noise analysis of
one buffer in track and add kT/C of the hold node.

At tt the estimate gives 87 uV rms of differential noise and an SNR of
72.2 dB at 1 Vpp differential, counting the buffer's noise up to the 10 MHz
Nyquist frequency. Counting the hold node's noise over the whole band that
sampling folds gives 160 uV and 66.9 dB. We quote the lower SNR, 67 dB, as
the estimate for the held samples. The real-number model with these noise
figures added to each held value gives 72.19 and 66.88 dB on 8192 samples
(model notes, section Long record). Every figure of this section, the table
below included, was made on the circuit before the 1.5 pF load on each buffer
output was added, and the noise bench has not been run again since. The load
narrows the buffer's noise bandwidth, so the full-band figure of the present
circuit is expected to be lower than the table's.

The noise bench (``benches/noise.sp``) holds one buffer with the bias cell,
fed from 10 uA in parallel with 10 Mohm and 1 pF, in unity gain. Its load is
its own bootstrap_switch cell with clk held high, the 1 pF cap_cmim hold
capacitor and the ADC's 0.2 pF. The boosted gate of the switch has no DC
operating point, so a DC source of 0.84 of the supply from the buffer output
to that gate stands in for the charged boost capacitor. 0.84 is the boosted
ratio that the track bench prints at tt. The input source resistor of 100 ohm
is made noiseless, so that only the circuit is counted.

The estimate is built as follows:

- The buffer noise is the input-referred noise, integrated from 10 kHz to the
  Nyquist frequency of 10 MHz. Below 10 kHz the noise moves little within one
  receive line (about 100 us for 7.7 cm of depth) and acts as offset. It
  includes the in-band thermal noise of the switch.
- kT/C is taken at the capacitance of the hold node, the cap_cmim at the
  corner plus the ADC's 0.2 pF, and at the corner temperature.
- The two sides are added as uncorrelated, so the differential total is the
  square root of twice the sum of the squares. The bias cell is shared, so
  its part cancels in the difference, and this reads slightly high.
- The SNR is that of a 1 Vpp differential sine (354 mV rms) over the
  differential total.

Sampling folds all noise of the hold node into the band up to 10 MHz. The
buffer's noise reaches the hold node up to its unity-gain frequency of some
hundreds of MHz, and in the first estimate only the part below 10 MHz is
counted. The bench therefore prints a second figure, the output noise of the
hold node in track from 10 kHz to 10 GHz with the switch included, which
stands for the noise that a held sample carries. It is also an estimate,
because the switch is held on by a DC source and the hold instant is not
simulated.

At tt the input-referred density of the buffer is 42 nV/rtHz at 10 kHz and
4.9 nV/rtHz at 10 MHz (``density_10k_nv`` and ``density_10m_nv`` of the
noise run below). The thermal floor alone would give about 15 uV over the
band, and flicker noise gives the rest of the 18.3 uV. The full-band figure
of the hold node is about twice kT/C at every corner. The buffer's wideband
noise, not kT/C, therefore sets the noise of the held samples, and the first
estimate reads about 5 dB optimistic against it.

The table comes from the circuit without the 1.5 pF buffer-output load.

.. noise table begin

Written by ``make datasheet`` from ``signoff sim signoff/cattail.toml noise``,
with the 2 pF column from ``signoff sim signoff/cattail.toml noise --corner tt --at rate=1``,
on the extracted core.

.. list-table:: Noise estimate, not a simulation of sampled noise
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - tt, 2 pF
   * - hold node capacitance (pF)
     - 1.203
     - 1.303
     - 1.302
     - 1.103
     - 2.205
   * - buffer, input-referred, 10 kHz to Nyquist (uV rms)
     - 18.3
     - 21.6
     - 17.5
     - 16.7
     - 14.1
   * - kT/C of the hold node (uV rms)
     - 58.7
     - 61.6
     - 53.8
     - 58.5
     - 43.4
   * - differential total (uV rms)
     - 87.0
     - 92.3
     - 80.0
     - 86.0
     - 64.5
   * - SNR at 1 Vpp differential (dB)
     - 72.2
     - 71.7
     - 72.9
     - 72.3
     - 74.8
   * - hold node in track, 10 kHz to 10 GHz, per side (uV rms)
     - 111.7
     - 114.0
     - 101.2
     - 113.6
     - 85.5
   * - the same, differential (uV rms)
     - 157.9
     - 161.3
     - 143.1
     - 160.7
     - 121.0
   * - SNR with it (dB)
     - 67.0
     - 66.8
     - 67.9
     - 66.8
     - 69.3

.. list-table:: Device noise check at 1 MHz
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - rppd density over 4kTR
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
   * - fully-on switch density over 4kTR
     - 1.0034
     - 1.0044
     - 1.0034
     - 1.0029
   * - its on-resistance (ohm)
     - 124.6
     - 188.9
     - 134.6
     - 94.1
   * - saturated sg13_hv_nmos, drain density at 1 MHz (nV/rtHz)
     - 36.3
     - 33.3
     - 30.7
     - 40.5

.. noise table end

The kit's devices make noise in .noise. The bench feeds a kit rppd resistor
and a fully-on sg13_hv_nmos of the size of Ms, each through a noiseless
1 Mohm, and compares the noise density at 1 MHz with 4kTR, where R comes from
the divider gain. A saturated sg13_hv_nmos with a noiseless 10 kohm load
gives a nonzero drain density. The bench sets the sparse solver, because
.noise fails with KLU.

What was not run: a noise transient of the sampled output (ngspice cannot),
the noise of the second buffer (taken equal to the first), and the noise
bench on the schematic core.

Real-number model
-----------------

``model/cattail.sv`` is a real-number SystemVerilog model of both sides,
built and run by Verilator (``make model``, ``make spectrum``). Each side is
the buffer's polynomial followed by the switch's, and a hold node that
follows it with one time constant in track and freezes on the falling clk
edge. The model bench (``signoff sim signoff/cattail.toml model --corner
tt``) takes every parameter from block runs at the same corner and sets the
model's SFDR against the sample run of the transistors (row
``model_sfdr``, and ``model_sfdr_2pf`` in the 2 pF mode). The switch's
terms come from the ``turnoff`` bench with the buffer driving. On the present
circuit both rows are missed (4.23 and 3.18 dB against 3 dB), because the
held HD3 carries a part in quadrature that the static switch term does not
hold. They stand in ``signoff/pending``, and the model notes and the
failures notes give the figures.

Layout
------

The input stage cores ``input_stage`` and ``input_stage_plain`` are drawn in
Magic and signed off on their own (``signoff run signoff/input_stage.toml``
and ``signoff/input_stage_plain.toml``), which run the kit's KLayout DRC
deck, LVS by Magic and netgen, and a stage bench on the extraction.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring capacitance
     - DRC errors
     - LVS
   * - ``input_stage``
     - 3080 um2
     - 361 fF
     - 0
     - match
   * - ``input_stage_plain``
     - 2895 um2
     - 267 fF
     - 0
     - match

The design notes (section Core layout) describe the placement, and the
layout notes give the figures of our own LU.b and wide-metal spacing
script. The bias cell, the folded cascodes, the switches and the
hold capacitors are not drawn yet, and every figure above simulates them
from their schematics with estimated wire loads.

