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

Every figure is from the schematic (no layout is drawn yet), over the four
corners of the locked limits: tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 85 C),
slow_cold (ss, 3.0 V, 0 C) and fast_cold (ff, 3.6 V, 0 C). After the folding
sources and the mirror were lengthened for offset, each bench was run once at
each corner with `signoff sim signoff/cattail.toml BENCH --corner C`, and
floor and compare at tt. No whole `signoff run` has been made of this
version. The worst column names its corner. The mismatch rows come from 30
fixed-seed samples at tt.

| row | figure | limit | tt | worst |
|---|---|---|---|---|
| hd3_buffer | HD3 of the worse buffer, 0.5 Vpp at 4.9 MHz | at most -66 dBc | -121.9 dBc | -98.7 dBc, slow_hot |
| sfdr | SFDR of the held differential output | at least 62 dB | 78.4 dB | 74.2 dB, slow_cold |
| settling | 0.1% settling of a 1 V step, slower edge | at most 20 ns | 3.53 ns | 5.13 ns, slow_hot |
| phase_margin_track | phase margin, switch in track | at least 60 deg | 75.3 deg | 70.9 deg, fast_cold |
| phase_margin_hold | phase margin, switch in hold | at least 60 deg | 79.7 deg | 74.2 deg, fast_cold |
| offset | differential offset, mean and 3 sigma | within 15 mV | -8.3 to 9.6 mV | tt only |
| hd3_mismatch | worst HD3 over the mismatch run | at most -62 dBc | -110.5 dBc | tt only |
| power | supply power at 20 MS/s | at most 18 mW | 12.05 mW | tt only |
| compensation | HD3 of the plain copy less HD3 of the design | at least 6 dB | 21.7 dB | tt only |
| function_tt | held gain at the fundamental | 0.99 to 1.01 | 0.9982 | tt only |
| function | held gain | 0.98 to 1.02 | 0.9982 | 0.9970 (slow_cold) to 1.0037 (fast_cold) |
| model_sfdr | model SFDR against the transistors | at most 3 dB | not built | |
| hd3_stretch | HD3, stretch row | at most -78 dBc | -121.9 dBc | tt only |

Rows of our own configuration:

| row | figure | limit | tt | worst |
|---|---|---|---|---|
| boost_track | lowest boosted VGS in track over the supply | at least 0.8 | 0.843 | 0.824, fast_cold |
| boost_step | the same over the step window | at least 0.8 | 0.838 | 0.820, fast_cold |
| boost_max | peak boosted VGS, power-up included | at most 3.3 V | 3.00 V | 3.21 V, fast_cold |
| track_error | largest hold node error in track | at most 10 mV | 1.15 mV | 1.85 mV, slow_hot |
| pair_current | pair current at 1.65 V input | 450 to 550 uA | 517 uA | 523 uA, fast_cold |
| hd3_tight | HD3 change with reltol and step tightened | at most 1 dB | 0.02 dB | tt only |
| hold_change | held value change from 5 ns after clk falls to the reading | at most 5 mV | 0.0003 mV | 0.0009 mV, slow_hot |
| aperture | sampling instant of the fundamental after clk falls | -1 to 3 ns | 0.074 ns | 0.049 ns (fast_cold) to 0.118 ns (slow_hot) |

HD3 of a single buffer comes out far below its row. The floor bench shows
that it moves by 0.02 dB when reltol and the time step are tightened, and by
11.4 dB at half amplitude. The held spectrum is set by the switch, where SFDR
falls to 74 dB.

What is not met or not built stands in `signoff/pending`, which CI prints.
The core layout, the real-number model, the datasheet and two of the planted
faults are not built yet.

## Commands

The main job runs the whole track-and-hold at typical and prints its SFDR and
HD3:

    make main

The tests and the whole sign-off, on every configuration in `signoff/`:

    make test

The project needs `signoff`, the project's sign-off command, on PATH, with
ngspice, xschem, make and Python 3 with numpy and pytest, and the IHP SG13G2
PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict. Only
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
| benches | ngspice testbenches and the variant runner for floor and compare |
| measure | FFT, HD3, SFDR, settling and loop-gain scripts run after each bench |
| signoff | the sign-off configuration, the locked limits and the open list |
| tests | pytest tests of the measurements, their cases and the planted faults |
| doc | design notes, design review and design failures |
