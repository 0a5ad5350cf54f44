cattail real-number model
=========================

The model in ``model/cattail.sv`` describes each side of the track-and-hold
by a static transfer, the buffer's polynomial followed by the switch's, and a
hold node that follows it with one time constant while clk is high. On the
falling clk edge the hold node freezes until the next rising edge. Both sides
are modelled, because each side of the held output carries HD2 that cancels
only in the difference, and the model's SFDR is read on the difference as the
sample bench reads it.

Equations
---------

For one side with input ``vin`` we write ``u = vin - common_mode``. The
buffer gives

::

    w = buffer_offset + (1 + buffer_gain_error) u + buffer_quadratic u^2 + buffer_cubic u^3

and the switch turns it into the value that the hold node settles to:

::

    target = common_mode + switch_offset + (1 + switch_gain_error) w
             + switch_quadratic w^2 + switch_cubic w^3

While clk is high the hold node ``y`` obeys ``tau dy/dt = target - y``. At
the falling edge ``y`` is frozen, and a Gaussian draw of rms ``noise_rms`` is
added to it, once for each side and each sample. The next track phase starts
from that held value.

The testbench advances the model in steps of 50 ps (1000 to a clock period),
with ``y += (target - y) (1 - exp(-step / tau))`` at each step, so every clk
edge falls on a step boundary. A ``tau`` of 0 makes the hold node follow the
target at once. The noise comes from a counter hashed by splitmix64 with a
fixed seed (the module parameter ``NOISE_SEED``), so a record repeats exactly.

Testbench
---------

``model/cattail_tb.cpp`` is the C++ main that Verilator builds around the
model (``make model`` writes ``build/model/cattail_tb``). It reads the
parameter file, runs 20 clock periods to settle and then one period for each
sample, and writes the held samples, read 2 ns before each rising clk edge,
to a text file with the columns ``time outp outn``. clk is high for the first
half of each period. The inputs are ``common_mode`` plus and minus a sine
from time zero.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--params FILE``
     - required
     - parameter file
   * - ``--out FILE``
     - required
     - held samples
   * - ``--samples N``
     - 128
     - samples in the record
   * - ``--cycles N``
     - 31
     - sine periods in the record, so the sine is at N / samples of the clock
   * - ``--rate HZ``
     - 20e6
     - clock rate
   * - ``--amplitude V``
     - 0.25
     - sine amplitude of each side (1 Vpp differential)
   * - ``--step V``
     - 0
     - differential step added from the first recorded period
   * - ``--noise-rms V``
     - from the file
     - replaces ``noise_rms``

The parameter file holds one ``name = value`` a line in SI units, and ``#``
starts a comment. Every parameter must be given exactly once. A missing file,
a missing or unknown name, or a value that is not a finite number stops the
testbench with a message naming the file and line, and a non-zero exit.

``measure/spectrum.py FILE --cycles N`` reads such a file and prints the SFDR
and HD3 of the difference, and with ``--snr`` the SNR. The SNR counts every
bin but DC, the fundamental and harmonics 2 to 5 as noise.

Parameters
----------

The model bench (``signoff sim signoff/cattail.toml model --corner tt``)
takes every parameter from a block run at the corner it runs, writes them to
``model.params`` in its run folder and prints them. The values below are from
that run on the extracted input stage (the other cells from their schematics).

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - block run
     - tt
   * - ``common_mode``
     - input and output common mode
     - none, the benches' input level
     - 1.65 V
   * - ``buffer_offset``
     - buffer output less the common mode at a common-mode input
     - side
     - -0.291 mV
   * - ``buffer_gain_error``
     - buffer small-signal gain less one
     - side
     - -5.22e-4
   * - ``buffer_quadratic``
     - buffer second-order coefficient
     - side
     - -8.39e-4 /V
   * - ``buffer_cubic``
     - buffer third-order coefficient
     - side
     - -1.55e-4 /V2
   * - ``switch_offset``
     - held value less the switch input at the common mode (the pedestal)
     - switch
     - -66.68 mV
   * - ``switch_gain_error``
     - held value over the switch input, less one
     - switch
     - 2.27e-3
   * - ``switch_quadratic``
     - switch second-order coefficient
     - switch
     - -1.87e-3 /V
   * - ``switch_cubic``
     - switch third-order coefficient
     - switch
     - 6.81e-3 /V2
   * - ``tau``
     - track-mode time constant of the hold node
     - side
     - 0.386 ns
   * - ``noise_rms``
     - rms of the Gaussian noise on each held value
     - none, 0 in the bench
     - 0

The bench also prints the network that stands for the buffer output in the
switch run (``drive_resistance_ohm``, ``drive_inductance_nh``,
``drive_capacitance_ff``). It is no model parameter, but it sets the switch
terms, as the agreement below shows.

Block runs
----------

Each run is a deck of its own, written by ``benches/model.py`` around the
sign-off header and netlist. The sample run of the transistors goes beside
them, and at most two simulations run at once.

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - circuit
     - figures
   * - side
     - ``benches/model_side.sp``
     - one buffer with the bias cell, input through 100 ohm, loaded by its
       switch held in track, the 1 pF hold capacitor and the 0.2 pF ADC load
     - buffer terms from four cycles of the sample bench's sine at the buffer
       output against its input, ``tau`` from a 50 mV step at the hold node
   * - output
     - ``benches/model_output.sp``
     - one buffer with the bias cell and no load, AC current into its output
     - output impedance from 100 kHz to 10 GHz
   * - switch
     - ``benches/switch.sp``
     - both switches with their hold capacitors and ADC loads, each source
       behind the network fitted to the buffer output
     - switch terms from the 128 held samples of each side, averaged over
       the two sides
   * - sample
     - ``benches/sample.sp``
     - the whole circuit
     - SFDR of the held difference (``measure/sampled.py``)

The terms of a block come from the harmonics of its output record against
the sine at its input, of amplitude ``A``. With ``H1``, ``H2`` and ``H3`` the
amplitudes of the output harmonics and ``mean`` its average less the common
mode:

::

    cubic      = 4 H3 / A^3
    quadratic  = 2 H2 / A^2
    gain_error = (H1 - 3/4 cubic A^3) / A - 1
    offset     = mean - quadratic A^2 / 2

H2 and H3 of the held record do not lie in phase with the fundamental. In
the switch run from 100 ohm, H3 of each side stood 20 to 40 deg from it and
H2 about 50 deg, and no static polynomial can hold such a part in quadrature.
We keep the magnitude of each harmonic and give it the sign of its part in
phase with the fundamental, so that the HD2 and HD3 of each block come out as
in its run.

``tau`` is the time from the middle of the input step's edge until the hold
node stays within 0.1% of its final value, divided by ln 1000. The model then
settles to 0.1% in the same time as the transistors. A fit of the slope
between 10% and 1% gave 0.287 ns on the same run, since the transistors
settle slower in the last decades than one pole would.

Switch drive
~~~~~~~~~~~~

The held HD3 is set at the instant the switch opens, when the gate charge of
Ms and Mfollow kicks the node that drives the switch (design notes, section
Held output distortion). Its size follows the impedance of that node over the
sub-nanosecond turn-off, so the switch run needs a source that looks like the
buffer output there.

The output run shows that the buffer output is no plain resistor. Its
impedance is 323 ohm (1/gm) at low frequency, and from about 100 MHz, where
its reactance reaches a tenth of that, it rises like an inductor, because the
loop gain falls. With the output node capacitance it peaks at 2.1 kohm near
0.9 GHz. Far above that only the node capacitance is left (335 fF at
10 GHz). We fit the admittance up to 3 GHz with ``gm / (1 + s t) + s C``,
which is 1/gm in series with an inductor ``t / gm``, beside the node
capacitance ``C``. At tt the fit gives 323.2 ohm, 108.1 nH and 310.5 fF.

The network is made of plain R, L and C in this characterisation deck. They
stand for a measured impedance of the buffer at the corner of the run, so
they must take exactly the values of the fit, with none of the corner
spread, tolerance or parasitics of the kit's rppd and cap_cmim. They are no
part of the circuit.

Agreement at tt
---------------

Each row is ``signoff sim signoff/cattail.toml model --corner tt`` on the
extracted input stage, with the switch run driven as named. The transistor
SFDR is that of the sample run inside the same bench. The model figures are
from the model, the transistor figures from the extraction.

.. list-table::
   :header-rows: 1

   * - switch drive
     - model SFDR
     - transistor SFDR
     - error
   * - 100 ohm, as the switch bench
     - 93.04 dB
     - 82.06 dB
     - 10.98 dB
   * - 1/gm with the node capacitance
     - 85.04 dB
     - 82.06 dB
     - 2.98 dB
   * - fitted network (the bench as committed)
     - 79.70 dB
     - 82.06 dB
     - 2.35 dB

The first two rows come from copies of the configuration whose command adds
``--drive source`` and ``--drive rc`` to ``benches/model.py``. The failures
notes keep the same three attempts. The committed bench meets the row
``model_sfdr`` (at most 3 dB) with 0.65 dB to spare, and the model reads
2.35 dB worse than the transistors. The drive of 1/gm and the node
capacitance meets it by only 0.02 dB and reads better than the transistors,
so the transistors lie between the two networks.

On the schematic of the input stage (``signoff sim signoff/cattail.toml model
--corner tt --schematic``) the committed bench gave a model SFDR of 79.89 dB
against 81.71 dB of the transistors, an error of 1.83 dB, with a fitted
network of 323.3 ohm, 91.0 nH and 274.2 fF. The other two drives were not run
on the schematic.

On each side the committed model gives HD2 of -69.4 dBc and HD3 of
-79.7 dBc, and the transistors -71.6 dBc and -82.1 dBc (read from the held
samples of the sample run inside the bench, side p). The HD2 of both cancels
in the difference.

The run of the committed bench took 14.6 minutes at tt on the extracted
input stage, while other work shared the machine. The sample run took
14.6 minutes of it. The output, switch and side runs (1 s, 3.5 and
2.1 minutes) went one after another beside it. On the schematic the bench
took 4.6 minutes.

Long record
-----------

``make spectrum`` runs the model on 8192 samples with 1983 cycles
(4.841 MHz) and prints the SFDR. It takes the parameters of the newer of the
last whole sign-off run and the last ``signoff sim`` of the model bench at
tt (``build/signoff/cattail/spec/model/tt/model.params`` and
``build/signoff/cattail.sim.model/spec/model/tt/model.params``) and prints
the path it used. ``NOISE_RMS_V=...`` sets ``noise_rms`` and adds the SNR.

.. list-table::
   :header-rows: 1

   * - command
     - SFDR
     - SNR
   * - ``make spectrum``
     - 79.70 dB
     - not printed
   * - ``make spectrum NOISE_RMS_V=59e-6``
     - 79.76 dB
     - 72.55 dB
   * - ``make spectrum NOISE_RMS_V=61.5e-6``
     - 79.76 dB
     - 72.19 dB
   * - ``make spectrum NOISE_RMS_V=113.3e-6``
     - 79.80 dB
     - 66.88 dB

Every row is from the model, with the parameters of the committed bench run
above. 59 uV is the kT/C noise of the 1.2 pF hold node at 27 C alone. The
other two are the noise estimate of the datasheet at tt for each side: the
buffer's input-referred noise to 10 MHz with kT/C (18.3 and 58.7 uV, so
61.5 uV), and the hold node's noise in track over the whole band that
sampling folds (113.3 uV). Both are estimates from .noise, because ngspice
has no periodic noise analysis, and the datasheet (section Noise estimate)
explains them. The SNR of the model's long record agrees with the estimate's
own figures (72.2 and 66.9 dB), as it should, since the noise enters the
model as a plain addition to each held value. A memoryless model gives the
same SFDR at any record length, so the long record adds only the noise floor.

Settling constant and the planted fault
---------------------------------------

Row ``settling_constant`` holds ``tau`` to at most 2.9 ns at tt, the time
constant that settles within the 20 ns of the settling limit (20 ns over
ln 1000). The row reads the side bench (``benches/side.py``), which runs the
side deck only to the end of its step (725 ns, after six clock periods and
the long track) and takes ``tau`` with the same function as the model bench.
It gave 0.38573 ns at tt on the merged extraction of the input stage when it
ran to 1.3 us from a power-up, as did the model bench, in 40 s; from the
operating point with clk low it gives 0.3918 ns (section Verification cost of
the design notes).

The planted fault ``tests/faults/switch_length_typo.patch`` types the length
of Ms as 6u in place of 0.6u. With it, ``signoff sim signoff/cattail.toml
model --corner tt`` on signoff's extraction of the input stage gave a
``tau`` of 3.66 ns, a model SFDR of 89.33 dB against 80.84 dB of the
transistors, and a switch offset of -211 mV. The side bench on the merged
extraction, in a patched copy of the project after ``make netlists``, gave
3.664 ns (``signoff sim signoff/cattail.toml side --corner tt``). The whole
sign-off plants the fault in a copy of the project and expects the settling
constant row to fail.

Limits of the model
-------------------

- The transfer is static. The part of the held harmonics in quadrature with
  the fundamental is folded into the in-phase coefficients, so the model is
  made for the spectrum near the input frequency of its block runs. The
  design notes show the held HD3 nearly unchanged from 0.47 to 4.84 MHz.
- Both sides share one set of parameters. Mismatch and the offset between
  the sides are not modelled.
- The parameters hold at the corner of the bench that produced them. The
  model bench runs at tt only.
