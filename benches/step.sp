* cattail step bench: track-mode settling of a 1 V differential step

.include cells/buffer.spice
.include cells/cattail.spice

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p

* CLOCK
* Burst, then high from the rising edge at 850 ns (800 ns at 10 MS/s).
vclkp clkp 0 pulse(0 {vdd} 0 0.3n 0.3n {period / 2 - 0.3n} {period})
bclk clks 0 v = time > {860n - 50n * rate} ? {vdd} : v(clkp)
rclk clks clk 50

* INPUTS
* -0.5 V differential, up to +0.5 V at 1.2 us, back down at 1.3 us
vinp sinp 0 pwl(0 1.4 1.2u 1.4 1.201u 1.9 1.3u 1.9 1.301u 1.4)
vinn sinn 0 pwl(0 1.9 1.2u 1.9 1.201u 1.4 1.3u 1.4 1.301u 1.9)
rinp sinp inp 100
rinn sinn inn 100

* MODES
* awake, rate=1 for the 2 pF hold at 10 MS/s
.param rate=0 period={50n * (1 + rate)}
vpd pd 0 0
vrate rate 0 pwl(0 0 100n {rate * vdd})

* DUT AND ADC LOAD
xdut inp inn clk pd rate iref outp outn ready vdd 0 cattail
cadcp outp 0 0.2p
cadcn outn 0 0.2p

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xdut.bufp) v(xdut.bufn)
+ v(xdut.xcore.xswp.boost) v(xdut.xcore.xswn.boost)
tran 0.02n 1.4u 0 0.05n

* Ms conducts from the lower of buffer output and hold node: (a + b - |a - b|) / 2
let vgsp = v(xdut.xcore.xswp.boost) - (v(xdut.bufp) + v(outp) - abs(v(xdut.bufp) - v(outp))) / 2
let vgsn = v(xdut.xcore.xswn.boost) - (v(xdut.bufn) + v(outn) - abs(v(xdut.bufn) - v(outn))) / 2
meas tran vgsp_min min vgsp from=1.15u to=1.4u
meas tran vgsn_min min vgsn from=1.15u to=1.4u
* lower of two: (a + b - |a - b|) / 2
let boost_vgs_v = (vgsp_min + vgsn_min - abs(vgsp_min - vgsn_min)) / 2
meas tran vdd_v avg v(vdd) from=1.15u to=1.4u
let boost_vgs_ratio = boost_vgs_v / vdd_v
print boost_vgs_v boost_vgs_ratio

let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step.txt vout
.endc
.end
