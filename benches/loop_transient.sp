* cattail loop bench, long form: Middlebrook double injection at M2's gate, hold then track, from power-up

.include cells/buffer.spice
.include cells/cattail.spice

* Tones are multiples of 4.9 MHz, so each window of 1/4.9 MHz (204 ns) holds
* whole cycles of every tone. vamp and iamp are swapped between the two runs.
.param vamp=2m iamp=0
.func tones(t) {sin(6.2832*4.9e6*t) + sin(6.2832*9.8e6*t+1.1) + sin(6.2832*24.5e6*t+2.3)
+ + sin(6.2832*49e6*t+0.4) + sin(6.2832*98e6*t+1.9) + sin(6.2832*147e6*t+2.9)
+ + sin(6.2832*196e6*t+0.8) + sin(6.2832*245e6*t+2.1) + sin(6.2832*294e6*t+0.2)
+ + sin(6.2832*392e6*t+1.5) + sin(6.2832*490e6*t+2.6)}

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p

* CLOCK
* Burst to 875 ns, low (hold) to 1.25 us (1.3 us at 10 MS/s), burst, then
* high from 1.4 us. Each handover falls where the pulse already has the level
* that follows.
vclkp clkp 0 pulse(0 {vdd} 0 0.3n 0.3n {period / 2 - 0.3n} {period})
bclk clks 0 v = time < 890n ? v(clkp) : (time < {1240n + 50n * rate} ? 0 : (time < 1410n ? v(clkp) : {vdd}))
rclk clks clk 50

* INPUTS
vcmp sinp 0 1.65
vcmn sinn 0 1.65
rinp sinp inp 100
rinn sinn inn 100

* MODES
* awake, rate=1 for the 2 pF hold at 10 MS/s
.param rate=0 period={50n * (1 + rate)}
vpd pd 0 0
vrate rate 0 pwl(0 0 100n {rate * vdd})

* DUT, LOOPS BROKEN AT M2'S GATE
* x is the buffer output, y the injection node, then an ammeter into fb.
xdut inp inn fbp fbn xp xn clk pd rate iref outp outn ready vdd 0 cattail_open
binjp yp xp v = {vamp} * tones(time)
binjn yn xn v = {vamp} * tones(time)
vmyp yp fbp 0
vmyn yn fbn 0
biinjp 0 yp i = {iamp} * tones(time)
biinjn 0 yn i = {iamp} * tones(time)
cadcp outp 0 0.2p
cadcn outn 0 0.2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(xp) v(xn) v(yp) v(yn) i(binjp) i(binjn) i(vmyp) i(vmyn)
+ v(xdut.xswp.boost) v(xdut.xswn.boost) v(outp) v(outn)

* SERIES VOLTAGE INJECTION
* Every node starts from zero with the supply, so uic skips an operating point
* that ngspice finds only through its transient fallback.
tran 0.05n 1.71u 0 0.05n uic
* Ms conducts from the lower of buffer output and hold node: (a + b - |a - b|) / 2
let vgsp = v(xdut.xswp.boost) - (v(xp) + v(outp) - abs(v(xp) - v(outp))) / 2
let vgsn = v(xdut.xswn.boost) - (v(xn) + v(outn) - abs(v(xn) - v(outn))) / 2
meas tran vgsp_min min vgsp from=1.5u to=1.704u
meas tran vgsn_min min vgsn from=1.5u to=1.704u
* lower of two: (a + b - |a - b|) / 2
let boost_vgs_v = (vgsp_min + vgsn_min - abs(vgsp_min - vgsn_min)) / 2
print boost_vgs_v
let vx_p = v(xp)
let vy_p = v(yp)
let ixy_p = -i(binjp)
let iyg_p = i(vmyp)
let vx_n = v(xn)
let vy_n = v(yn)
let ixy_n = -i(binjn)
let iyg_n = i(vmyn)
wrdata loop_v.txt vx_p vy_p ixy_p iyg_p vx_n vy_n ixy_n iyg_n

* SHUNT CURRENT INJECTION
alterparam vamp=0
alterparam iamp=20u
reset
tran 0.05n 1.71u 0 0.05n uic
let vx_p = v(xp)
let vy_p = v(yp)
let ixy_p = -i(binjp)
let iyg_p = i(vmyp)
let vx_n = v(xn)
let vy_n = v(yn)
let ixy_n = -i(binjn)
let iyg_n = i(vmyn)
wrdata loop_i.txt vx_p vy_p ixy_p iyg_p vx_n vy_n ixy_n iyg_n
.endc
.end
