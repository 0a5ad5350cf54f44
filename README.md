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

The table below is that of the present circuit, with the rows of power-down,
of the 2 pF mode (rows at rate=1 in the worst column) and the held SFDR
targets of both modes. Its columns come from the whole `signoff run
signoff/cattail.toml` of `.ci/run` on a clean clone of commit 8059673, over
the four corners of the locked limits: tt (3.3 V, 27 C), slow_hot (ss,
3.0 V, 85 C), slow_cold (ss, 3.0 V, 0 C) and fast_cold (ff, 3.6 V, 0 C).
`make schematic-figures` was not run on this circuit, so the table has no
schematic columns. `make results-table SCHEMATIC_RUN=` writes it from the
last whole run. The worst column names its corner, and the mismatch rows
come from 30 fixed-seed samples at tt. Rows model_sfdr and model_sfdr_2pf
are missed and stand in `signoff/pending`.

<!-- results start: written by doc/results_table.py -->
| row | limit | extracted tt | extracted worst |
|---|---|---|---|
| hd3_buffer | at most -66 dBc | -105.8 dBc | -84.57 dBc (slow_hot) |
| sfdr | at least 62 dB | 95.7 dB | 80.58 dB (slow_hot) |
| settling | at most 20 ns | 8.059 ns | 11.02 ns (slow_hot) |
| phase_margin_track | at least 60 deg | 79.21 deg | 77.16 deg (fast_cold) |
| phase_margin_hold | at least 60 deg | 79.93 deg | 77.47 deg (fast_cold) |
| offset | -15 to 15 mV | -6.193 to 7.411 mV | 30 samples at tt |
| hd3_mismatch | at most -62 dBc | -98.57 dBc | 30 samples at tt |
| power | at most 18 mW | 12.27 mW | tt only |
| compensation | at least 6 dB | 8.776 dB | tt only |
| function_tt | 0.99 to 1.01 | 0.9955 | tt only |
| function | 0.98 to 1.02 | 0.9955 | 0.9943 (fast_cold) |
| model_sfdr | at most 3 dB | 4.233 dB | tt only |
| hd3_stretch (stretch) | at most -78 dBc | -105.8 dBc | tt only |
| boost_track | at least 0.8 V/V | 0.8435 V/V | 0.8241 V/V (fast_cold) |
| boost_step | at least 0.8 V/V | 0.8404 V/V | 0.8214 V/V (fast_cold) |
| boost_max | at most 3.3 V | 2.938 V | 3.124 V (fast_cold) |
| stress_vgs | at most 3.3 V | 2.938 V | 3.124 V (fast_cold) |
| stress_vgd | at most 3.3 V | 2.935 V | 3.121 V (fast_cold) |
| stress_vds | at most 3.3 V | 2.312 V | 2.324 V (fast_cold) |
| rail_stress | at most 1.25 V/V | 1.107 V/V | 1.155 V/V (slow_cold) |
| track_error | at most 10 mV | 1.183 mV | 1.894 mV (slow_hot) |
| pair_current | 450 to 550 uA | 507.5 uA | 510.3 uA (fast_cold) |
| hd3_tight | at most 1 dB | 0.022 dB | tt only |
| held_offset | -15 to 15 mV | -6.67 to 7.744 mV | 30 samples at tt |
| hold_change | at most 5 mV | 0.00417 mV | 0.008967 mV (slow_hot) |
| dummy_margin | at least 0 ns | 0.7267 ns | 0.5509 ns (fast_cold) |
| dummy_margin_2pf | at least 0 ns | 0.7276 ns | 0.5518 ns (fast_cold rate=1) |
| aperture | -1 to 3 ns | -0.4511 ns | -0.5365 ns (slow_hot) |
| settling_constant | at most 2.9 ns | 0.9123 ns | tt only |
| sleep_current | at most 1 uA | 0.01333 uA | 0.01701 uA (slow_hot) |
| sleep_current_ramp | at most 1 uA | 0.00176 uA | tt only |
| wake | at most 1000 ns | 274.7 ns | 274.7 ns (tt) |
| first_track | at least 0.95 V/V | 1 V/V | 1 V/V (tt) |
| average_power | at most 1.3 mW | 1.227 mW | tt only |
| sleep_stress_vgs | at most 3.3 V | 2.947 V | 3.136 V (fast_cold) |
| sleep_stress_vgd | at most 3.3 V | 2.94 V | 3.127 V (fast_cold) |
| sleep_stress_vds | at most 3.3 V | 2.312 V | 2.325 V (fast_cold) |
| sleep_rail_stress | at most 1.25 V/V | 1.114 V/V | 1.156 V/V (slow_cold) |
| plate_excursion | at most 0.1 V | 0 V | 0 V (tt) |
| sfdr_2pf | at least 62 dB | 100.4 dB | 91.11 dB (slow_hot rate=1) |
| sfdr_target_tt | at least 90 dB | 95.7 dB | tt only |
| sfdr_target | at least 80 dB | 95.7 dB | 80.58 dB (slow_hot) |
| sfdr_2pf_target_tt | at least 90 dB | 100.4 dB | tt only |
| sfdr_2pf_target | at least 80 dB | 100.4 dB | 91.11 dB (slow_hot rate=1) |
| settling_2pf | at most 20 ns | 11.3 ns | 14.93 ns (slow_hot rate=1) |
| phase_margin_track_2pf | at least 60 deg | 85.62 deg | 83.24 deg (fast_cold rate=1) |
| phase_margin_hold_2pf | at least 60 deg | 86.54 deg | 83.31 deg (fast_cold rate=1) |
| rate_change | at most 0.1 % | 5.02e-05 % | tt only |
| model_sfdr_2pf | at most 3 dB | 3.175 dB | tt only |
<!-- results end -->

The merged extraction draws the mismatch of each merged device once, as the
schematic does (layout notes, section Extraction for simulation). The offset
and HD3 mismatch rows still differ between the two columns by about as much
as two sets of 30 samples may, since 30 samples give sigma only to about 25%
(design notes, section Mismatch figures). We have not traced which random
draw each device takes in the two netlists. The design notes (section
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
their figures from the whole sign-off run of commit 26627dd, in the design
review (section Devices on the full rail).

HD3 of a single buffer comes out far below its row, and the floor bench
shows how far it rests on the simulator (row hd3_tight). The held spectrum
is set by the turn-off of the sampling switch, which the `turnoff` bench
reads statically from one side at eleven DC input levels (design notes,
section Held output distortion). The switch holds its top plate until Ms
has opened, a 1.5 pF capacitor loads each buffer output, and a 19 fF
capacitor driven from the rails puts back the charge that Ms takes from the
hold node (section Bootstrapped switch). The held SFDR went from 82.45 to
95.70 dB at tt in the 1 pF mode and from 74.85 to 100.40 dB in the 2 pF
mode. The lowest corner is slow_hot in the 1 pF mode at 80.58 dB, against
the target of 80 dB that rows sfdr_target and sfdr_2pf_target now hold at
every corner, with 90 dB at tt. The larger load costs buffer HD3 in track
(-84.6 dBc at slow_hot against -95.1 dBc), the compensation figure (8.8 dB
against 23.0 dB, row at least 6 dB), the HD3 of the mismatch run (-98.6
against -107.8 dBc) and settling (14.93 ns in the 2 pF mode at slow_hot, row
at most 20 ns). Near the top of the band the held SFDR is lower: at
9.53 MHz in the 1 pF mode it is 86.0 dB at tt, and at 4.69 MHz in the 2 pF
mode 93.6 dB (`make model-edge`, model notes).

The sample bench also ran in both modes at the seven crossings of process,
supply, temperature and passives that the four corners leave out (`make
build/crossings/sample-CROSSING.log build/crossings/sample_2pf-CROSSING.log`)
on commit 73cb3e9, the circuit of the table. The results are in the
crossings notes under doc. The other benches last ran at the crossings on
the circuit before the modes, where all 28 runs met every row.

The real-number model (`model/cattail.sv`) holds both sides, each a buffer
polynomial followed by a switch polynomial and a first-order hold node. The
model bench takes its parameters from block runs at the same corner and
sets its SFDR against the sample run of the transistors, in the 1 pF mode
(row model_sfdr) and in the 2 pF mode (bench model_2pf, row model_sfdr_2pf
of our own). The switch's terms come from the `turnoff` bench, with the
buffer driving. Before the switch fix it was within 0.11 and 0.16 dB of the
transistors. On the present circuit it reads 4.23 and 3.18 dB off, against
3 dB, because the held HD3 now carries a part in quadrature with the
fundamental that a static curve cannot hold (failures notes, section Model
SFDR after the switch fix). Both rows are open. The model notes under doc
give its equations, parameters and attempts. Row settling_constant reads
the model's settling constant from a short bench of its own (`side`,
0.912 ns at tt), and a planted fault, the sampling switch typed ten times
too long, moves it to 4.08 ns, past its 2.9 ns.

The rate pin selects a second mode for low-frequency probes, with 2 pF
hold capacitors at 10 MS/s. A hold_extra cell on each side adds 1 pF to the
hold node and to the dummy load, switched at its vss plate by an NMOS with a
constant VGS, so its load does not move with the input. A transmission gate
in that place had cost up to 18 dB of SFDR at 3.6 V (failures notes). The
design notes (section 2 pF mode) give every figure with its command, and the
mode contract.

The datasheet (`doc/datasheet.rst`) gives ports, operating conditions, the
power-up condition, the devices on the rails, every row at every corner, the
curves of `make datasheet` and the noise estimate. The noise is an estimate
from .noise of one buffer plus kT/C of the hold node, because ngspice has no
periodic noise analysis. At tt it gave an SNR of 67 dB at 1 Vpp
differential when the whole band that sampling folds is counted. That
estimate was made before the 1.5 pF load on each buffer output was added and
has not been run again.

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

The device stress tables of the design review (section Devices on the full
rail), from the sample and sleep runs of the last whole sign-off:

    make rail-tables RAIL_SOURCE="the whole sign-off run of ..."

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

One side at eleven DC input levels, in the 1 pF or the 2 pF mode, for the
held transfer and the turn-off of the switch against input level (pedestal,
HD2 and HD3 of the static error, drop of the buffer output, opening instant
of Ms and the margin of the dummy load), outside CI:

    signoff sim signoff/cattail.toml turnoff --corner tt --at rate=0

The model against the transistors at an input frequency near the top of each
mode's band, which no bench of CI uses (9.53 MHz at 20 MS/s and 4.69 MHz at
10 MS/s), outside CI:

    make model-edge

The model against the transistors at tt, then the model alone on 8192
samples with the parameters of that run (optionally with the noise of each
held value in volts, which adds the SNR; 113.3 uV is the datasheet's
estimate per side at tt):

    signoff sim signoff/cattail.toml model --corner tt
    signoff sim signoff/cattail.toml model_2pf --corner tt
    make spectrum
    make spectrum NOISE_RMS_V=113.3e-6

The 2 pF mode's sample run at tt with 31 cycles in 128 samples, about four
times the record of its sign-off row (7 in 30), written into the design notes
(section 2 pF mode):

    make sample-2pf-record

The loop bench as it was before its hold margin moved to an AC run: both
margins from one transient from power-up, at tt in both modes (the design
notes, section Verification cost, compare it with the sign-off row):

    make loop-transient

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
ngspice, xschem, Magic, netgen, KLayout, Verilator, make, Python 3 with its
venv module and the klayout module, and the IHP SG13G2 PDK under
`$PDK_ROOT`. Both `make main` and `make test` do their own set-up: a virtual
environment under build/venv that sees the system's packages (so the klayout
module stays visible) and holds numpy, matplotlib and pytest from
`requirements.txt`, the netlists from the xschem sources, the core layout from
its Magic script and its merged extraction. Every Python step, the post
scripts that signoff starts included, runs in that environment, so a Debian
python3 that refuses pip installs (PEP 668) is no obstacle. The last line of
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending`.

`.ci/run` installs make, patch and the venv module from Debian where they are
missing, checks for the EDA tools, runs `make test`, prints
`signoff/pending`, and ends with the CPU-minutes of each bench and its own
wall time and CPU time.

## Verification

CI runs `.ci/run`, which calls `make test`: the build, pytest, and `signoff
run` on cattail, input_stage and input_stage_plain, with the planted faults
of each. It ends with the CPU-minutes of each bench, sampled from /proc by
`.ci/cpu_watch.py`, and with its wall time and its CPU time (user plus
system of every child, from bash's `times`).

The last whole run, of commit 8059673 (the circuit of the results table) on
a clean clone with an empty HOME, took 1508 s of wall time and 138.8
CPU-minutes on eight cores, and ended SIGNOFF OPEN on cattail, with rows
model_sfdr and model_sfdr_2pf open in `signoff/pending`, and SIGNOFF PASS on
input_stage and input_stage_plain. The machine also ran other simulations
at the time, so its wall time is long for its CPU time. CPU-minutes of its
benches: sample 59.2 (8 runs), model 16.5, sleep 14.5, track 11.7, loop
7.9, model_2pf 7.3, power 4.4, rate_change 4.0, floor 2.3, step 1.8, the
three planted faults 2.9, and the rest 4.6. Against 6c17706 below, the
sample bench grew by 17 CPU-minutes, because it now writes the switch nodes
for the dummy margin and its circuit carries the larger switch, and the
2 pF model bench is new. The whole run stays under the budget of 200
CPU-minutes. It was not run pinned to two cores; at the ratio of the
two-core run of 12e0298 below it would take about 70 minutes there.

An earlier run, of commit 6c17706 on a clean clone with an empty HOME
and `PATH=/usr/local/bin:/usr/bin:/bin` (so the first python3 is Debian's
3.13), on an idle machine with eight cores (AMD EPYC), took 995 s of wall
time and 101.5 CPU-minutes, and ended SIGNOFF PASS on all three
configurations with `signoff/pending` empty. Commit 45a5c8c, the circuit
before the cheaper benches, run the same way on the same machine just before
it, took 2262 s and 236.4 CPU-minutes, also SIGNOFF PASS. Its `.ci/run`
prints no CPU time, so that run was wrapped in a shell that ran the same
watcher and read `times`. The figures of every row of the two runs agree
within the tolerances of the design notes (section Verification cost, which
sets them all side by side).

CPU-minutes of each bench in the runs of 45a5c8c and 6c17706, with its ngspice runs where
they are more than one:

| bench | 45a5c8c | 6c17706 |
|---|---|---|
| sample, 1 pF and 2 pF at four corners (8 runs) | 61.8 | 42.4 |
| track, four corners and 30 mismatch samples (34 runs) | 53.7 | 8.6 |
| loop, both modes at four corners (8 runs) | 34.4 | 7.8 |
| model | 15.3 | 15.1 |
| sleep, four corners (4 runs; 5 with row sleep_current_ramp) | 14.8 | 11.2 |
| step, both modes at four corners (8 runs) | 13.0 | 1.5 |
| floor (3 runs) | 6.3 | 1.5 |
| rate_change | 3.2 | 3.1 |
| compare (2 runs) | 2.8 | 0.5 |
| power | 2.7 | 2.8 |
| side | 0.8 | 0.4 |
| fault iref_pull_missing (4 sleep runs; now 1 short run) | 15.5 | 0.9 |
| fault vbn_diode_typo (4 runs) | 6.4 | 1.1 |
| fault switch_length_typo | 0.8 | 0.5 |
| input_stage and input_stage_plain (DRC, stage benches) | 0.7 | 0.9 |
| pytest | 0.3 | 0.3 |
| build and other | 1.0 | 0.9 |
| sampled in all | 233.8 | 99.6 |
| CPU time of the whole run (`times`) | 236.4 | 101.5 |
| wall time on eight cores | 2262 s | 995 s |

Of the wall time, the 40 spec items of cattail took 843 s against 1707 s,
its three planted faults 55 s against 476 s, and pytest 53 s against 38 s
(it holds more tests now); the two core configurations took under 30 s in
both. The 1 pF sample record stays as it was, because the shorter one moved
the SFDR at slow_hot by 0.87 dB (design notes, section Verification cost).

On two cores: the same `.ci/run` of commit 12e0298 (the tables above, on the
circuit and benches of 6c17706), on a clean clone with an empty HOME, pinned
to two cores of this machine with `taskset -c 0,1`, took 3110 s of wall time
(52 minutes) and 98.7 CPU-minutes, and ended SIGNOFF PASS on all three
configurations. signoff ran two ngspice runs at a time there. Another run,
of commit 94b9d19, pinned to the other six cores at the same time, took
1226 s and 101.1 CPU-minutes, also SIGNOFF PASS.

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
