* cattail sample bench: held samples at 20 MS/s, SFDR and gain

.include cells/buffer.spice
.include cells/cattail.spice

* 31 cycles in 128 samples
.param amp=0.25 fin=4.84375e6

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 0.3n 0.3n 24.7n 50n)
rclk clks clk 50

* INPUTS
vinp sinp 0 sin(1.65 {amp} {fin} 0 0 0)
vinn sinn 0 sin(1.65 {-amp} {fin} 0 0 0)
rinp sinp inp 100
rinn sinn inn 100

* DUT AND ADC LOAD
xdut inp inn clk iref outp outn vdd 0 cattail
cadcp outp 0 0.2p
cadcn outn 0 0.2p

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.bufp) v(xdut.bufn)
+ v(xdut.xcore.xswp.boost) v(xdut.xcore.xswn.boost)
tran 0.05n 7.5u 0 0.1n

* peak boosted gate-source voltage over the whole run, power-up included
let vgsp = v(xdut.xcore.xswp.boost) - v(xdut.bufp)
let vgsn = v(xdut.xcore.xswn.boost) - v(xdut.bufn)
meas tran vgsp_max max vgsp from=0 to=7.5u
meas tran vgsn_max max vgsn from=0 to=7.5u
* higher of two: (a + b + |a - b|) / 2
let boost_vgs_max_v = (vgsp_max + vgsn_max + abs(vgsp_max - vgsn_max)) / 2
print boost_vgs_max_v

let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sample.txt clk outp outn inp inn
.endc
.end
