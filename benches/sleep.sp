* cattail sleep bench: power-down during track, sleep current, wake-up and stress

.include cells/buffer.spice
.include cells/cattail.spice

* pd rises in the middle of a track phase and falls at pd_fall. pd_start=1
* holds pd high from the supply ramp. clock_stopped=1 stops clk during sleep,
* high with clock_high=1 and low with clock_high=0, and starts it again 200 ns
* before pd_fall. The run ends 610 ns after pd_fall, once the held samples from
* 350 to 600 ns after it have given the settled value, or at stop if that is set.
.param pd_start=0 pd_rise=1.0125u pd_fall=2.7u clock_stopped=0 clock_high=0
.param stop={pd_fall + 610n}

* SUPPLY AND REFERENCE
* The reference keeps its 10 uA through sleep.
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p

* CLOCK
* Each handover falls in the middle of a phase of the stopped level. Without
* clock_stopped the stop window starts after the run.
vclkp clkp 0 pulse(0 {vdd} 0 0.3n 0.3n 24.7n 50n)
bclk clks 0 v = (time > {1.2375e-6 - 25e-9 * clock_high + 1 - clock_stopped} && time < {2.4875e-6 - 25e-9 * clock_high}) ? {vdd * clock_high} : v(clkp)
rclk clks clk 50

* INPUTS
* 0.5 V differential, DC
vinp inps 0 1.9
vinn inns 0 1.4
rinp inps inp 100
rinn inns inn 100

* MODES
vpd pd 0 pwl(0 0 100n {vdd * pd_start} {pd_rise} {vdd * pd_start} {pd_rise + 1e-9} {vdd} {pd_fall} {vdd} {pd_fall + 1e-9} 0)
vrate rate 0 0

* DUT AND ADC LOAD
xdut inp inn clk pd rate iref outp outn ready vdd 0 cattail
cadcp outp 0 0.2p
cadcn outn 0 0.2p

.tran 0.05n {stop} 0 0.1n

.control
set num_threads=1
.include stress_nodes.inc
save i(vdd)
run
meas tran vdd_v avg v(vdd) from=0.2u to=1u

.include stress.inc

let supply = -i(vdd)
let trackp = v(xdut.xcore.xswp.track)
let trackn = v(xdut.xcore.xswn.track)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sleep.txt vdd supply clk pd ready outp outn trackp trackn
.endc
.end
