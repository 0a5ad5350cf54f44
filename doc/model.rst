cattail real-number model
=========================

The model in ``model/cattail.sv`` describes each side of the track-and-hold
by a static transfer, the buffer's polynomial followed by the switch's, and a
hold node that follows it with one time constant while clk is high. On the
falling clk edge the hold node freezes until the next rising edge. Both sides
are modelled, because each side of the held output carries HD2 that cancels
only in the difference, and the model's SFDR is read on the difference as the
sample bench reads it. The same model serves both modes (1 pF at 20 MS/s and
2 pF at 10 MS/s), with the parameters of each mode's block runs.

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

The testbench advances the model in steps of a thousandth of a clock period
(50 ps at 20 MS/s), with ``y += (target - y) (1 - exp(-step / tau))`` at each
step, so every clk edge falls on a step boundary. A ``tau`` of 0 makes the hold node follow the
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
takes every parameter from block runs at the corner it runs, in the 1 pF mode
at 20 MS/s, writes them to ``model.params`` in its run folder and prints
them. The bench ``model_2pf`` is the same script with ``--rate 1``, for the
2 pF mode at 10 MS/s. The values below are from both benches at tt on the
extracted input stage (the other cells from their schematics).

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - block run
     - 1 pF
     - 2 pF
   * - ``common_mode``
     - input and output common mode
     - none, the benches' input level
     - 1.65 V
     - 1.65 V
   * - ``buffer_offset``
     - buffer output less the common mode at a common-mode input
     - side
     - -0.321 mV
     - -0.348 mV
   * - ``buffer_gain_error``
     - buffer small-signal gain less one
     - side
     - -5.46e-4
     - -6.34e-4
   * - ``buffer_quadratic``
     - buffer second-order coefficient
     - side
     - -8.51e-4 /V
     - -4.51e-4 /V
   * - ``buffer_cubic``
     - buffer third-order coefficient
     - side
     - -3.88e-5 /V2
     - -1.43e-5 /V2
   * - ``switch_offset``
     - held value less the switch input at the common mode (the pedestal)
     - turnoff
     - -65.17 mV
     - -32.49 mV
   * - ``switch_gain_error``
     - held value over the switch input, less one
     - turnoff
     - 2.623e-3
     - 2.068e-3
   * - ``switch_quadratic``
     - switch second-order coefficient
     - turnoff
     - 6.72e-4 /V
     - -2.747e-3 /V
   * - ``switch_cubic``
     - switch third-order coefficient
     - turnoff
     - 4.954e-3 /V2
     - 1.1445e-2 /V2
   * - ``tau``
     - track-mode time constant of the hold node
     - side
     - 0.414 ns
     - 1.095 ns
   * - ``noise_rms``
     - rms of the Gaussian noise on each held value
     - none, 0 in the bench
     - 0
     - 0

The clock rate is no parameter. The bench gives it to the testbench with
``--rate``, together with the sample record of the mode.

Block runs
----------

Each run is a deck of its own, written by ``benches/model.py`` around the
sign-off header and netlist, with the rate pin and the record of the mode set
in its ``.param`` lines. The sample run of the transistors goes beside them,
and at most two simulations run at once.

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - circuit
     - figures
   * - side
     - ``benches/model_side.sp``
     - one buffer with the bias cell, input through 100 ohm, loaded by its
       switch held in track, hold_extra with the rate pin of the mode, the
       hold capacitor and the 0.2 pF ADC load; clocked at the mode's rate
       before clk is held high
     - buffer terms from four cycles of the mode's sample frequency at the
       buffer output against its input, ``tau`` from a 50 mV step at the
       hold node
   * - turnoff
     - ``benches/turnoff.sp``
     - one side with hold_extra, clocked at the mode's rate, at 11 DC input
       levels from 1.40 to 1.90 V, three clock periods each
     - switch terms from the held value against the buffer output in track
       (``measure/turnoff.py``)
   * - sample
     - ``benches/sample.sp``
     - the whole circuit, 31 cycles in 128 samples at 20 MS/s, or 7 in 30 at
       10 MS/s
     - SFDR of the held difference (``measure/sampled.py``)

The buffer terms come from the harmonics of its output record against the
sine at its input, of amplitude ``A``. With ``H1``, ``H2`` and ``H3`` the
output harmonics and ``mean`` its average less the common mode:

::

    cubic      = 4 Re(H3) / A^3
    quadratic  = 2 Re(H2) / A^2
    gain_error = (|H1| - 3/4 cubic A^3) / A - 1
    offset     = mean - quadratic A^2 / 2

``Re`` is the part of a harmonic in phase with the fundamental, or against
it, which is all that a polynomial can give. The rest comes from the
buffer's dynamics. In the 2 pF mode the buffer's H3 (-96.4 dBc) lies 0.8 deg
from quadrature, so its in-phase part is 1.4% of it. The first cut of this
bench kept the magnitude with the sign of the in-phase part. That subtracted
the whole buffer H3 from the switch's, and the model read 0.91 dB above the
transistors (section Agreement), where a quadrature part only adds in power.

``tau`` is the time from the middle of the input step's edge until the hold
node stays within 0.1% of its final value, divided by ln 1000. The model then
settles to 0.1% in the same time as the transistors. A fit of the slope
between 10% and 1% gave 0.287 ns on an earlier run, since the transistors
settle slower in the last decades than one pole would.

Switch term
~~~~~~~~~~~

The held distortion is set at the instant Ms opens, when the turn-off kicks
the buffer output and the hold node (design notes, section Held output
distortion). The switch term must therefore come from the switch with its
real drive, the buffer, and not from a source. The turnoff deck clocks one
whole side at the mode's rate, and holds each of its 11 input levels for
three clock periods. For each level we read the buffer output in track 0.5 ns
before clk falls and the held value 2 ns before clk rises again, and fit

::

    held - buf = offset + gain_error x + quadratic x^2 + cubic x^3,   x = buf - common_mode

by least squares, which is the switch polynomial of the model. The held value
is averaged over the second and third period of each level. The first period
follows the input step and is off by up to 0.11 mV.

The held values at the sign-off's reltol of 1e-4 scatter by about 7 uV from
level to level, in a pattern that repeats from period to period, so it does
not average out. Over 11 levels that moves the fitted cubic term by about
16% (1.3 dB of HD3), and the cubic term at the ends of the swing is only
77 uV. The bench therefore runs its copy of the deck with ``.option
reltol=1e-5``. At tt in the 1 pF mode the scatter is then 1.6 uV about the
cubic fit and 0.7 uV between periods, for 1.4 times the run time. Halving the
maximum step at reltol 1e-4 did not help (5 uV). The first row below is the
turnoff bench at tt in the 1 pF mode, the others are hand-run copies of its
deck (not kept). The cubic is fitted to the mean of the two settled periods,
and the scatter is that of each period about its own cubic fit.

.. list-table::
   :header-rows: 1

   * - deck
     - switch cubic
     - scatter about the fit
     - CPU time
   * - reltol 1e-4, maximum step 0.05 ns (the turnoff bench)
     - 4.46e-3 /V2
     - 6.4 to 7.0 uV
     - 74 s
   * - reltol 1e-4, maximum step 0.02 ns
     - 4.74e-3 /V2
     - 5.2 to 5.7 uV
     - 127 s
   * - reltol 1e-5, maximum step 0.05 ns (the model bench)
     - 4.95e-3 /V2
     - 1.5 to 1.6 uV
     - 107 s

In the 2 pF mode the held transfer bends more near 1.40 V. The cubic fit
leaves 11 uV rms, and a fit of degree 7 leaves 0.3 uV, so the rest is real
fifth and higher order, which the model does not hold. A sine of 0.25 V
through the degree-7 curve gives a third harmonic 1.9% (0.16 dB) below that
of the cubic fit.

The DC levels give the static transfer only. The held HD2 of each side is
almost wholly in quadrature with the fundamental (-93 deg at 4.84 MHz) and
grows 6 dB from 4.84 to 9.53 MHz, as an input-dependent opening instant
would make it. The turnoff deck shows Ms opening 29 ps earlier at 1.90 V than
at 1.40 V. That HD2 cancels in the difference, and in the 1 pF mode the held
HD3 stays within 9 deg of the fundamental at both frequencies, so the model
has no term for the opening instant yet.

Agreement at tt
---------------

Each row is the model bench of its mode at tt (``signoff sim
signoff/cattail.toml model --corner tt``, and ``model_2pf``) on the extracted
input stage. The transistor SFDR is that of the sample run inside the same
bench. Row ``model_sfdr`` holds the 1 pF error to at most 3 dB, and row
``model_sfdr_2pf`` holds the 2 pF error to the same bound.

.. list-table::
   :header-rows: 1

   * - bench
     - switch term
     - model SFDR
     - transistor SFDR
     - error
   * - model, before
     - switch run through the network fitted to the buffer output
     - 79.72 dB
     - 82.45 dB
     - 2.73 dB
   * - model
     - turnoff deck, harmonics signed by their in-phase part
     - 82.55 dB
     - 82.45 dB
     - 0.10 dB
   * - model_2pf
     - the same
     - 75.76 dB
     - 74.85 dB
     - 0.91 dB
   * - model
     - turnoff deck, in-phase harmonics (the bench as committed)
     - 82.34 dB
     - 82.45 dB
     - 0.11 dB
   * - model_2pf
     - the same
     - 75.00 dB
     - 74.85 dB
     - 0.16 dB

Before this bench the 2 pF mode had no model comparison. The per-side HD3 of
the transistors is -82.35 dBc (1 pF) and -74.49 dBc (2 pF), read from the
held samples of the sample run inside each bench (side p). The HD3 of the
held difference lies within 9 deg of the fundamental in both modes, so the
static switch term holds it.

These rows are of the switch as it stood before its turn-off was cut. On the
present switch the whole CI run of 73cb3e9 gave:

.. list-table::
   :header-rows: 1

   * - bench
     - model SFDR
     - transistor SFDR
     - error
   * - model
     - 99.93 dB
     - 95.70 dB
     - 4.23 dB
   * - model_2pf
     - 103.58 dB
     - 100.40 dB
     - 3.18 dB

The held HD3 of the transistors now lies 53 deg (1 pF) and 47 deg (2 pF)
from the fundamental. Its part in phase, -100.1 dBc in the 1 pF mode, is
what the model holds, and the part in quadrature, -97.6 dBc, is what it
misses. Both rows are open in ``signoff/pending`` (failures notes, section
Model SFDR after the switch fix). The term that the architecture names for
this case, an opening instant that moves with the input, is not built yet.

The model bench took 9.4 CPU-minutes at tt (6.8 minutes of wall time), of
which the sample run took 6.8, the turnoff run 1.7 and the side run 0.8. The
bench before took 13.7 CPU-minutes (7.5 minutes of wall time), with 5.3 in
the switch run, on the same machine while other work shared it. The 2 pF bench
took 5.1 CPU-minutes (2.6 minutes of wall time), with 1.4 in the sample run,
2.5 in the turnoff run and 1.2 in the side run.

Top of the band
~~~~~~~~~~~~~~~

``make model-edge`` runs both benches at tt with an input that no bench of
the sign-off uses, near the top of each mode's band. The model and the
transistors both take the record from ``--at``. The first two rows are of
the switch before its turn-off was cut. The last two are of the present
switch (commit 8059673, with ``make model-edge``, whose 1 pF bench ends
non-zero because it misses row ``model_sfdr``, and the 2 pF command of the
same target run by hand after it).

.. list-table::
   :header-rows: 1

   * - mode
     - input
     - record
     - model SFDR
     - transistor SFDR
     - error
   * - 1 pF, 20 MS/s
     - 9.53 MHz
     - 61 cycles in 128 samples
     - 81.99 dB
     - 82.46 dB
     - 0.47 dB
   * - 2 pF, 10 MS/s
     - 4.69 MHz
     - 15 cycles in 32 samples
     - 74.87 dB
     - 74.47 dB
     - 0.40 dB
   * - 1 pF, present switch
     - 9.53 MHz
     - 61 cycles in 128 samples
     - 95.78 dB
     - 86.02 dB
     - 9.76 dB
   * - 2 pF, present switch
     - 4.69 MHz
     - 15 cycles in 32 samples
     - 102.39 dB
     - 93.60 dB
     - 8.79 dB

On the present switch the transistors lose 9.7 dB in the 1 pF mode and
6.8 dB in the 2 pF mode when the input frequency doubles, while the static
model holds its figure. The held error of the present switch depends on
frequency, as the architecture allows for a fix of this kind, and the model
needs the term for an input-dependent opening instant (failures notes,
section Model SFDR after the switch fix). The paragraph below is of the
switch before the cut.


The transistor SFDR of the 1 pF mode does not move from 4.84 to 9.53 MHz, and
the held HD3 stays at 8 deg. The model moves by 0.35 dB because the buffer's
H3 at 9.53 MHz (-101.3 dBc at 72 deg) has an in-phase part that the held
output does not show. In the 2 pF mode the transistor SFDR falls by 0.37 dB
from 2.33 to 4.69 MHz, and the held HD3 turns from 8 to 14 deg. Its
quadrature part accounts for 0.25 dB of the error. The buffer's own H3 in the
side run, in quadrature at both frequencies, rises from -96.4 to -89.8 dBc,
about as the square of the frequency, as a nonlinear load current through
the buffer's output impedance would. The error that grows with frequency
therefore comes from the buffer in track, and not from the opening instant
of Ms. A term for it would have to act on the input's rate of change, like
the opening-instant term, but with the buffer's coefficient.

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
     - 82.34 dB
     - not printed
   * - ``make spectrum NOISE_RMS_V=59e-6``
     - 82.41 dB
     - 72.55 dB
   * - ``make spectrum NOISE_RMS_V=61.5e-6``
     - 82.41 dB
     - 72.19 dB
   * - ``make spectrum NOISE_RMS_V=113.3e-6``
     - 82.46 dB
     - 66.88 dB

Every row is from the model, with the parameters of the 1 pF bench as
committed (``MODEL_PARAMS=`` named that run's ``model.params``). The target
runs at 20 MS/s, so it serves the 1 pF mode only. 59 uV is the kT/C noise of the 1.2 pF hold node at 27 C alone. The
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
the long track) in the 1 pF mode and takes ``tau`` with the same function as
the model bench. It gave 0.38573 ns at tt on the merged extraction of the
input stage when it ran to 1.3 us from a power-up, as did the model bench, in
40 s; from the operating point with clk low it gave 0.3918 ns (section
Verification cost of the design notes). The side deck now carries
hold_extra, whose open gates and clear devices load the hold node and the
dummy node in the 1 pF mode as in the product, and it reads 0.4144 ns
(``signoff sim signoff/cattail.toml side --corner tt``, 25 s of CPU time).
In the 2 pF mode the model bench reads 1.095 ns.

The planted fault ``tests/faults/switch_length_typo.patch`` types the length
of Ms as 6u in place of 0.6u. With it, ``signoff sim signoff/cattail.toml
model --corner tt`` on signoff's extraction of the input stage gave a
``tau`` of 3.66 ns, a model SFDR of 89.33 dB against 80.84 dB of the
transistors, and a switch offset of -211 mV. The side bench on the merged
extraction, in a patched copy of the project after ``make netlists``, gave
3.664 ns (``signoff sim signoff/cattail.toml side --corner tt``), and
3.835 ns with hold_extra in the side deck. The whole sign-off plants the
fault in a copy of the project and expects the settling constant row to
fail.

Limits of the model
-------------------

- The transfer is static. The switch term comes from DC levels, and the
  buffer term keeps only the part of each harmonic in phase with the
  fundamental. The held HD2 of each side, which comes from the
  input-dependent opening instant, and the buffer's HD3 in quadrature, which
  grows with frequency in the 2 pF mode, are left out (section Top of the
  band).
- The switch term is a cubic. In the 2 pF mode the held transfer has higher
  orders that move HD3 by about 0.16 dB (section Switch term).
- Both sides share one set of parameters. Mismatch and the offset between
  the sides are not modelled.
- The parameters hold at the corner and in the mode of the bench that
  produced them. Both model benches run at tt only.
