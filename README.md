# cattail

cattail is a differential track-and-hold for the receive ADC of a wearable
ultrasound patch, on IHP SG13G2 with the 3.3 V sg13_hv devices. Each side has
a unity-gain folded-cascode buffer with tail current compensation: a
quarter-scale replica of the input pair senses how the tail current moves with
common mode, and a PMOS mirror takes that change out of the main tail. A
bootstrapped NMOS switch with a switched dummy load follows each buffer and
samples onto a 1 pF cap_cmim hold capacitor at 20 MS/s.

```
            +-----------------+   +--------------+
 inp --R--->| buffer p        |-->| switch p     |---+----------------> outp
            |  input_stage    |   |  bootstrap   |   |
            |  folded_cascode |   |  dummy load  |  === Ch 1 pF
            +-----------------+   +--------------+   |
                                    |  dummy   +--------------+
                                    +--------->| hold_extra p |<-- rate
                                               | 1 pF + 1 pF  |
                   ^ vbn vbnr vbnc             +--------------+
                   | vbp vbpc vbpf        ^ clk, pd, ready
 iref, pd --->[ bias ]        clk --->[ release ]---> ready
                   v                      v
            +-----------------+   +--------------+
 inn --R--->| buffer n        |-->| switch n     |---+---> outn (as side p)
            +-----------------+   +--------------+
```

## Results

The input stage cores are drawn in Magic. Every bench of the whole circuit
simulates their extraction in both buffers, made by our own Magic script with
the fingers of each device merged (layout notes, section Extraction for
simulation). It gives the same figures as signoff's own extraction with one
instance a finger, and the benches run about three times faster. The rest of
the circuit is simulated from its schematic with estimated wire loads.

The table below is that of the circuit before the modes: the extracted
columns come from one whole `signoff run signoff/cattail.toml` on commit
5735488, the schematic columns from `signoff sim signoff/cattail.toml track
sample step loop power floor compare model --schematic` on 9c09121, over the
four corners of the locked limits: tt (3.3 V, 27 C), slow_hot (ss, 3.0 V,
85 C), slow_cold (ss, 3.0 V, 0 C) and fast_cold (ff, 3.6 V, 0 C). It has not
been written again for the present circuit, whose rows of the modes it
lacks, because no whole run of the present circuit had finished when it was
last written. The paragraphs below give the present circuit's figures with
the runs that made them. `make results-table` writes the table from the last
whole run. The worst column names its corner, and the mismatch rows come
from 30 fixed-seed samples at tt.

<!-- results start: written by doc/results_table.py -->
| row | limit | schematic tt | schematic worst | extracted tt | extracted worst |
|---|---|---|---|---|---|
| hd3_buffer | at most -66 dBc | -122.6 dBc | -95.12 dBc (slow_hot) | -122.8 dBc | -95.03 dBc (slow_hot) |
| sfdr | at least 62 dB | 81.71 dB | 81.71 dB (tt) | 82.05 dB | 82.05 dB (tt) |
| settling | at most 20 ns | 2.819 ns | 5.48 ns (slow_hot) | 2.967 ns | 5.637 ns (slow_hot) |
| phase_margin_track | at least 60 deg | 75.88 deg | 71.74 deg (fast_cold) | 73.62 deg | 69.64 deg (fast_cold) |
| phase_margin_hold | at least 60 deg | 79.95 deg | 74.64 deg (fast_cold) | 77.84 deg | 72.66 deg (fast_cold) |
| offset | -15 to 15 mV | -8.302 to 9.642 mV | 30 samples at tt | -7.543 to 6.54 mV | 30 samples at tt |
| hd3_mismatch | at most -62 dBc | -109.8 dBc | 30 samples at tt | -108.2 dBc | 30 samples at tt |
| power | at most 18 mW | 12.2 mW | tt only | 12.2 mW | tt only |
| compensation | at least 6 dB | 22.42 dB | tt only | 22.68 dB | tt only |
| function_tt | 0.99 to 1.01 | 1.002 | tt only | 1.002 | tt only |
| function | 0.98 to 1.02 | 1.002 | 1.006 (fast_cold) | 1.002 | 1.005 (fast_cold) |
| model_sfdr | at most 3 dB | 1.828 dB | tt only | 2.355 dB | tt only |
| hd3_stretch (stretch) | at most -78 dBc | -122.6 dBc | tt only | -122.8 dBc | tt only |
| boost_track | at least 0.8 V/V | 0.8395 V/V | 0.8186 V/V (fast_cold) | 0.8395 V/V | 0.8185 V/V (fast_cold) |
| boost_step | at least 0.8 V/V | 0.8382 V/V | 0.8172 V/V (fast_cold) | 0.8381 V/V | 0.8172 V/V (fast_cold) |
| boost_max | at most 3.3 V | 2.897 V | 3.075 V (fast_cold) | 2.897 V | 3.075 V (fast_cold) |
| stress_vgs | at most 3.3 V | 2.897 V | 3.075 V (fast_cold) | 2.897 V | 3.075 V (fast_cold) |
| stress_vgd | at most 3.3 V | 2.885 V | 3.062 V (fast_cold) | 2.885 V | 3.062 V (fast_cold) |
| stress_vds | at most 3.3 V | 2.249 V | 2.254 V (fast_cold) | 2.254 V | 2.258 V (slow_cold) |
| rail_stress | at most 1.25 V/V | 1.108 V/V | 1.203 V/V (slow_hot) | 1.108 V/V | 1.203 V/V (slow_hot) |
| track_error | at most 10 mV | 1.159 mV | 1.856 mV (slow_hot) | 1.159 mV | 1.856 mV (slow_hot) |
| pair_current | 450 to 550 uA | 507.4 uA | 510.2 uA (fast_cold) | 507.4 uA | 510.2 uA (fast_cold) |
| hd3_tight | at most 1 dB | 0.123 dB | tt only | 0.099 dB | tt only |
| hold_change | at most 5 mV | 0.000326 mV | 0.001019 mV (slow_hot) | 0.0003174 mV | 0.0009991 mV (slow_hot) |
| aperture | -1 to 3 ns | 0.07737 ns | 0.04835 ns (fast_cold) | 0.07023 ns | 0.04232 ns (fast_cold) |
| settling_constant | at most 2.9 ns | 0.3845 ns | tt only | 0.3857 ns | tt only |
<!-- results end -->

The mismatch rows on the extracted core read better than on the schematic
for a reason of the model, not of the layout. The extraction gives every
finger its own instance, and the kit draws the length of each instance on
its own, so the pair's length term shrinks. The design notes (section
Offset) give the schematic figures we design by, with a 200-sample record.

| cell | area | wiring capacitance | DRC errors | LVS |
|---|---|---|---|---|
| input_stage | 3080 um2 | 361 fF | 0 | match |
| input_stage_plain | 2895 um2 | 267 fF | 0 | match |

Each core is signed off by its own configuration (`signoff/input_stage.toml`,
`signoff/input_stage_plain.toml`) with the kit's KLayout deck, Magic and
netgen, and a stage bench on its extraction at tt, slow_hot and fast_cold.
The pair current of the compensated stage changes by at most 1.80% over the
1.4 to 1.9 V input range (row at most 2%), and the plain stage carries 502
to 535 uA.

Every boost figure is read against the lower of buffer output and hold node.
The boost and stress rows include power-up. The devices on the rails exceed
3.3 V at the top of the supply range by construction and are listed, with
their figures, in the design review (R5).

HD3 of a single buffer comes out far below its row, and the floor bench
shows how far it rests on the simulator (row hd3_tight). The held spectrum
is set by the switch turn-off acting on the buffer output, as the design
notes (section Held output distortion) show.

The short benches also ran outside CI at seven crossings of process, supply,
temperature and passives that the four corners leave out, on the circuit
before the modes with the extracted core. All 28 runs met every row. The
sleep bench and the 2 pF sample ran at the same crossings on the present
circuit (`make -j3 crossings-modes`), and every row that holds at every
corner was met. The tightest is the 2 pF SFDR at ss, 3.6 V and cap wcs,
62.54 dB against 62 dB. Their results are in the crossings notes under doc.

The real-number model (`model/cattail.sv`) holds both sides, each a buffer
polynomial followed by a switch polynomial and a first-order hold node. The
model bench takes its parameters from block runs at the same corner and sets
its SFDR against the sample run of the transistors. On the present circuit
at tt it predicted 79.72 dB against 82.45 dB on the merged extraction (row
model_sfdr, error 2.73 dB, in `signoff sim signoff/cattail.toml model
--corner tt --samples 0`); before the modes it gave an error of 2.35 dB. The
model notes under doc give its equations, parameters and the attempts that
led there. Row settling_constant reads the model's settling constant from a
short bench of its own (`side`, 0.386 ns at tt), and a planted fault, the
sampling switch typed ten times too long, moves it to 3.66 ns, past its
2.9 ns.

The rate pin selects a second mode for low-frequency probes, with 2 pF
hold capacitors at 10 MS/s. A hold_extra cell on each side adds 1 pF to the
hold node and to the dummy load through a static transmission gate, and
clears the idle plates to vss in the 1 pF mode. On the extracted input stage
the 2 pF mode gives at worst 70.43 dB of SFDR (fast_cold), 11.98 ns of
settling (slow_hot) and 87.2 and 87.5 deg of phase margin in track and hold
(fast_cold), and the noise estimate 69.3 dB of SNR at tt. With the cell in
place the 1 pF mode gives 81.61 dB of SFDR at tt on the extracted input
stage, against 82.05 dB in the table above, and 3.43 ns of settling on the
schematic, against 2.82 ns. The design notes (section 2 pF mode) give every
figure with its command, and the mode contract.

The datasheet (`doc/datasheet.rst`) gives ports, operating conditions, the
power-up condition, the devices on the rails, every row at every corner, the
curves of `make datasheet` and the noise estimate. The noise is an estimate
from .noise of one buffer plus kT/C of the hold node, because ngspice has no
periodic noise analysis. At tt it gives an SNR of 67 dB at 1 Vpp
differential when the whole band that sampling folds is counted.

pd powers the macro down between receive windows (design notes, section
Power-down). It grounds the reference and the bias lines, holds both switch
cells in hold and grounds the buffer outputs, hold nodes and dummy loads. One
release cell gives the `ready` port, which rises only while clk is low, so
both sides wake with a whole track phase. The sleep bench raises pd during
track with the reference still at 10 uA and lowers it again. Over the four
corners on the extracted input stage (`signoff sim signoff/cattail.toml
sleep`) the sleep current read 0.015 uA or less, which is the resolution of
the transient, and the macro woke in 225 to 275 ns. A 1 ms frame
with a 100 us receive window averages 1.22 mW at tt, and the reference adds
0.033 mW if it keeps flowing.

What is not met or not built stands in `signoff/pending`, which CI prints.

## Commands

The main job runs the whole track-and-hold at typical and prints its SFDR and
HD3:

    make main

The drawn cores, as GDS in build/layout/, and the plot of input_stage in
doc/:

    make layout
    make layout-plot

Our own measurement of two of the kit's layout rules (LU.b and the spacing
beside wide metal) on both drawn cores, whose figures are in the layout
notes under doc:

    make layout-rules

The tests and the whole sign-off, on every configuration in `signoff/`:

    make test

The schematic figures of the README table, and the table itself from the
last whole sign-off run and those figures:

    make schematic-figures
    make results-table

The sleep bench at its four corners and its limit cases, outside CI (15 runs,
two at a time), and their tables written into the design notes:

    make -j2 pd-cases
    make pd-table

The offset over 200 fixed seeds on the schematic, written into the design notes:

    make offset-record

The datasheet curves, outside CI. The HD3 sweep against input frequency runs
the track deck with and without compensation at five frequencies on the
extracted core at tt and writes `doc/hd3_sweep.csv`. The datasheet target
runs sample, step and loop at tt and the noise bench at every corner, then
writes the plots in doc/ and the noise table of the datasheet:

    make hd3-sweep
    make datasheet

The model against the transistors at tt, then the model alone on 8192
samples with the parameters of that run (optionally with the noise of each
held value in volts, which adds the SNR; 113.3 uV is the datasheet's
estimate per side at tt):

    signoff sim signoff/cattail.toml model --corner tt
    make spectrum
    make spectrum NOISE_RMS_V=113.3e-6

The 2 pF mode's sample run at tt with 31 cycles in 128 samples, twice the
record of its sign-off row, written into the design notes (section 2 pF mode):

    make sample-2pf-record

The crossings, outside CI (track, step, sample and loop at each crossing of
`crossings/crossings.toml`; two at a time they took about 146 minutes on the
extracted core), and their tables written into the crossings notes:

    make -j2 crossings
    make crossings-table

The sleep bench and the 2 pF sample at the same crossings (14 runs; three at
a time they took about 40 minutes on the merged extraction, beside other
work), and their tables:

    make -j3 crossings-modes
    make crossings-modes-table

The project needs `signoff`, the project's sign-off command, on PATH, with
ngspice, xschem, Magic, netgen, KLayout, Verilator, make and Python 3 with
numpy, matplotlib and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. The
plot and the layout rule script need the klayout Python module, which
`$PYTHON_EXE` names. The tests run that script with the Python of pytest, so
it must import klayout too (python3 on this machine does). The last line of
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending`.

`.ci/run` installs make and patch from Debian where they are missing and the
Python packages from PyPI, checks for the EDA tools and Verilator, builds the
netlists from the xschem sources, the core layout from its Magic script and
its merged extraction, runs `make test` and prints `signoff/pending`.

CI is over the 40 minutes that it aims at with the modes in. A clean-clone
run of commit 2775e52 with an empty HOME, on the eight cores of this
machine, which two other simulations shared for its first 30 minutes, took
2178 s for the spec items of cattail alone. Its model bench failed there
(its sample deck could not find the stress includes, mended in b0b8f4d), so
that run was stopped before the faults and the two core configurations, and
it has no verdict. The model bench at tt alone takes about 10 minutes on
the idle machine. From the bench times in the design notes (section Bench
run times) and that run, the whole CI comes to about 50 minutes: the build
and pytest about 2, the spec items about 38, the three planted faults about
8 (the sleep fault reruns the sleep bench at every corner) and the two core
configurations about 2. A second clean-clone run, of commit b0b8f4d with the machine idle, passed
pytest (162 tests) and all 39 spec items of cattail in 1778 s. Its faults and
the core configurations were still running when these notes were written, so
its verdict and total time are not recorded here. The previous circuit, before the merged extraction
and the modes, took 3997 s on commit 17c93e4 with the machine idle.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem leaf cells and the SPICE levels above them |
| layout | Magic script of the input stage cores, the script of their plot and our own layout rule script |
| benches | ngspice testbenches, the variant runner for floor, compare and the HD3 sweep, and the model bench |
| model | real-number SystemVerilog model and its Verilator testbench |
| measure | FFT, HD3, SFDR, settling and loop-gain scripts run after each bench |
| signoff | the sign-off configuration, the locked limits and the open list |
| crossings | the configuration of the crossings outside CI |
| tests | pytest tests of the measurements, the model and the layout rule script, their cases and the planted faults |
| doc | datasheet and its plot script, design notes, model notes, layout notes, design review and design failures |
