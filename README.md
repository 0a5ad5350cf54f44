# cattail

cattail is a differential track-and-hold for the receive ADC of a wearable
ultrasound patch, on IHP SG13G2 with the 3.3 V sg13_hv devices. Each side has
a unity-gain folded-cascode buffer with tail current compensation: a
quarter-scale replica of the input pair senses how the tail current moves with
common mode, and a PMOS mirror takes that change out of the main tail. A
bootstrapped NMOS switch with a switched dummy load follows each buffer and
samples onto a 1 pF cap_cmim hold capacitor at 20 MS/s.

```
            +-------------------+     +-------------+
 inp --R--->| buffer p          |---->| switch p    |---+---> outp
            |  input_stage      |     |  bootstrap  |   |
            |  folded_cascode   |     |  dummy load |  === Ch 1 pF
            +-------------------+     +-------------+   |
                     ^ vbn vbnr vbnc vbp vbpc  ^       vss
 iref -->[ bias ]----+                        clk
                     v                         v
            +-------------------+     +-------------+
 inn --R--->| buffer n          |---->| switch n    |---+---> outn
            +-------------------+     +-------------+  === Ch 1 pF
```

## Results

Every figure is from the schematic (no layout is drawn yet). The rows of the
track, sample, step, loop and power benches come from one run of each bench
at each corner of the locked limits, `signoff sim signoff/cattail.toml BENCH
--corner C`, with the switch's power-up hold in place: tt (3.3 V, 27 C),
slow_hot (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, 0 C) and fast_cold (ff,
3.6 V, 0 C). The floor and compare benches ran once at tt in the same way.
The worst column names its corner. The mismatch rows come from 30 fixed-seed
samples at tt.

| row | figure | limit | tt | worst |
|---|---|---|---|---|
| hd3_buffer | HD3 of the worse buffer, 0.5 Vpp at 4.9 MHz | at most -66 dBc | -127.8 dBc | -95.9 dBc, slow_hot |
| sfdr | SFDR of the held differential output | at least 62 dB | 81.6 dB | 81.6 dB, tt |
| settling | 0.1% settling of a 1 V step, slower edge | at most 20 ns | 3.86 ns | 5.76 ns, slow_hot |
| phase_margin_track | phase margin, switch in track | at least 60 deg | 78.1 deg | 73.9 deg, fast_cold |
| phase_margin_hold | phase margin, switch in hold | at least 60 deg | 82.1 deg | 76.7 deg, fast_cold |
| offset | differential offset, mean and 3 sigma | within 15 mV | -12.9 to 11.7 mV | tt only |
| hd3_mismatch | worst HD3 over the mismatch run | at most -62 dBc | -109.1 dBc | tt only |
| power | supply power at 20 MS/s | at most 18 mW | 11.88 mW | tt only |
| compensation | HD3 of the plain copy less HD3 of the design | at least 6 dB | 27.5 dB | tt only |
| function_tt | held gain at the fundamental | 0.99 to 1.01 | 1.0019 | tt only |
| function | held gain | 0.98 to 1.02 | 1.0019 | 1.0018 (slow_cold) to 1.0055 (fast_cold) |
| model_sfdr | model SFDR against the transistors | at most 3 dB | not built | |
| hd3_stretch | HD3, stretch row | at most -78 dBc | -127.8 dBc | tt only |

Rows of our own configuration:

| row | figure | limit | tt | worst |
|---|---|---|---|---|
| boost_track | lowest boosted VGS in track over the supply | at least 0.8 | 0.840 | 0.819, fast_cold |
| boost_step | the same over the step window | at least 0.8 | 0.838 | 0.817, fast_cold |
| boost_max | peak boosted VGS, power-up included | at most 3.3 V | 2.90 V | 3.08 V, fast_cold |
| stress_vgs | largest VGS of Ms, Mfollow, Msink and the dummy switch | at most 3.3 V | 2.90 V | 3.08 V, fast_cold |
| stress_vgd | largest VGD of the same devices | at most 3.3 V | 2.88 V | 3.06 V, fast_cold |
| stress_vds | largest VDS of the same devices | at most 3.3 V | 2.24 V | 2.26 V, fast_cold |
| rail_stress | largest voltage across the devices on the rails, over the supply | at most 1.25 | 1.108 | 1.203, slow_hot |
| track_error | largest hold node error in track | at most 10 mV | 1.16 mV | 1.86 mV, slow_hot |
| pair_current | pair current at 1.65 V input | 450 to 550 uA | 517 uA | 523 uA, fast_cold |
| hd3_tight | HD3 change with reltol and step tightened | at most 1 dB | 0.05 dB | tt only |
| hold_change | held value change from 5 ns after clk falls to the reading | at most 5 mV | 0.0003 mV | 0.001 mV, slow_hot |
| aperture | sampling instant of the fundamental after clk falls | -1 to 3 ns | 0.075 ns | 0.047 ns (fast_cold) to 0.126 ns (slow_hot) |

Every boost figure is read against the lower of buffer output and hold node.
The boost and stress rows include power-up. The devices on the rails exceed
3.3 V at the top of the supply range by construction and are listed, with
their figures, in the design review (R5).

HD3 of a single buffer comes out far below its row. The floor bench shows
that it moves by 0.05 dB when reltol and the time step are tightened, and by
10.6 dB at half amplitude. The held spectrum is set by the switch, where SFDR
falls to 81.6 dB.

The short benches also run outside CI at seven crossings of process, supply,
temperature and passives that the four corners leave out. Their results are
in the crossings notes under doc.

The input stage cores (`input_stage`, `input_stage_plain`) are now drawn in
Magic and signed off on their extraction by their own configurations. Since
then `signoff/cattail.toml` simulates the extracted cores in every bench, and
the table above has not been rerun on them. The design notes (section Core
layout) give the figures of the drawn cores.

What is not met or not built stands in `signoff/pending`, which CI prints.
The real-number model, the datasheet and the planted model fault are not
built yet.

## Commands

The main job runs the whole track-and-hold at typical and prints its SFDR and
HD3:

    make main

The drawn cores, as GDS in build/layout/, and the plot of input_stage in
doc/:

    make layout
    make layout-plot

The tests and the whole sign-off, on every configuration in `signoff/`:

    make test

The crossings, outside CI (track, step, sample and loop at each crossing of
`crossings/crossings.toml`, three at a time, about 35 minutes):

    make -j3 crossings

The project needs `signoff`, the project's sign-off command, on PATH, with
ngspice, xschem, Magic, netgen, KLayout, make and Python 3 with numpy and
pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. The plot needs the klayout
Python module, which `$PYTHON_EXE` names. The last line of `signoff run` is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending`.

`.ci/run` installs make and patch from Debian where they are missing and the
Python packages from PyPI, builds the netlists from the xschem sources, runs
`make test` and prints `signoff/pending`. On a clean clone with an empty HOME
it took 1320 s on the eight cores of this machine, and ended with SIGNOFF
OPEN (only model_sfdr open among the rows).

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem leaf cells and the SPICE levels above them |
| layout | Magic script of the input stage cores and the script of their plot |
| benches | ngspice testbenches and the variant runner for floor and compare |
| measure | FFT, HD3, SFDR, settling and loop-gain scripts run after each bench |
| signoff | the sign-off configuration, the locked limits and the open list |
| crossings | the configuration of the crossings outside CI |
| tests | pytest tests of the measurements, their cases and the planted faults |
| doc | design notes, design review and design failures |
