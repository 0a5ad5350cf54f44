* cattail loop bench: Middlebrook double injection at M2's gate, hold in AC, track in a transient

.include cells/buffer.spice
.include cells/cattail.spice

* The operating point of the whole circuit with clk low converges only with a
* shunt on every node, by dynamic gmin stepping. 1e11 fails even the transient
* fallback. The shunts would drain the boost capacitor by about 0.11 V/us in
* track, so each transient lifts them at 10 ns, while clk is still low.
.option rshunt=1e9

* Tones are multiples of 4.9 MHz, so each window of 1/4.9 MHz (204 ns) holds
* whole cycles of every tone, and the AC runs step by 4.9 MHz onto each tone.
* vamp and iamp carry the transients, vac and iac the AC runs.
.param vamp=0 iamp=0 vac=1 iac=0
.func tones(t) {sin(6.2832*4.9e6*t) + sin(6.2832*9.8e6*t+1.1) + sin(6.2832*24.5e6*t+2.3)
+ + sin(6.2832*49e6*t+0.4) + sin(6.2832*98e6*t+1.9) + sin(6.2832*147e6*t+2.9)
+ + sin(6.2832*196e6*t+0.8) + sin(6.2832*245e6*t+2.1) + sin(6.2832*294e6*t+0.2)
+ + sin(6.2832*392e6*t+1.5) + sin(6.2832*490e6*t+2.6)}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* CLOCK
* Low for one phase from the operating point, where the boost capacitor
* charges, then high for good. The track window opens at 150 ns.
vclk clks 0 pwl(0 0 {period / 2} 0 {period / 2 + 0.3n} {vdd})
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
vrate rate 0 {rate * vdd}

* DUT, LOOPS BROKEN AT M2'S GATE
* x is the buffer output, y the injection node, then an ammeter into fb.
xdut inp inn fbp fbn xp xn clk pd rate iref outp outn ready vdd 0 cattail_open
binjp mp xp v = {vamp} * tones(time)
binjn mn xn v = {vamp} * tones(time)
vacp yp mp dc 0 ac {vac}
vacn yn mn dc 0 ac {vac}
vmyp yp fbp 0
vmyn yn fbn 0
biinjp 0 yp i = {iamp} * tones(time)
biinjn 0 yn i = {iamp} * tones(time)
iacp 0 yp dc 0 ac {iac}
iacn 0 yn dc 0 ac {iac}
cadcp outp 0 0.2p
cadcn outn 0 0.2p

* The hold nodes float at the operating point, so they start at the buffer
* output to spare the first track phase a large acquisition.
.ic v(outp)=1.65 v(outn)=1.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(xp) v(xn) v(yp) v(yn) i(vacp) i(vacn) i(vmyp) i(vmyn)
+ v(xdut.xswp.boost) v(xdut.xswn.boost) v(outp) v(outn)

* HOLD, SERIES VOLTAGE IN AC
* clk low: Ms open, the dummy load on the buffer and the boost capacitor
* across the rails, the same as in a hold phase
ac lin 100 4.9e6 490e6
let vx_p = v(xp)
let vy_p = v(yp)
let ixy_p = -i(vacp)
let iyg_p = i(vmyp)
let vx_n = v(xn)
let vy_n = v(yn)
let ixy_n = -i(vacn)
let iyg_n = i(vmyn)
wrdata loop_ac_v.txt vx_p vy_p ixy_p iyg_p vx_n vy_n ixy_n iyg_n

* HOLD, SHUNT CURRENT IN AC
alterparam vac=0
alterparam iac=1
reset
ac lin 100 4.9e6 490e6
let vx_p = v(xp)
let vy_p = v(yp)
let ixy_p = -i(vacp)
let iyg_p = i(vmyp)
let vx_n = v(xn)
let vy_n = v(yn)
let ixy_n = -i(vacn)
let iyg_n = i(vmyn)
wrdata loop_ac_i.txt vx_p vy_p ixy_p iyg_p vx_n vy_n ixy_n iyg_n

* TRACK, SERIES VOLTAGE
* .ac cannot judge track, because the boost capacitor holds no charge at
* an operating point and Ms would see at most vdd less the input.
alterparam iac=0
alterparam vamp=2m
reset
option rshunt=1e9
stop when time > 10n
tran 0.05n 360n 0 0.05n
option rshunt=1e20
delete all
resume
* Ms conducts from the lower of buffer output and hold node: (a + b - |a - b|) / 2
let vgsp = v(xdut.xswp.boost) - (v(xp) + v(outp) - abs(v(xp) - v(outp))) / 2
let vgsn = v(xdut.xswn.boost) - (v(xn) + v(outn) - abs(v(xn) - v(outn))) / 2
meas tran vgsp_min min vgsp from=150n to=354n
meas tran vgsn_min min vgsn from=150n to=354n
* lower of two: (a + b - |a - b|) / 2
let boost_vgs_v = (vgsp_min + vgsn_min - abs(vgsp_min - vgsn_min)) / 2
print boost_vgs_v
let vx_p = v(xp)
let vy_p = v(yp)
let ixy_p = -i(vacp)
let iyg_p = i(vmyp)
let vx_n = v(xn)
let vy_n = v(yn)
let ixy_n = -i(vacn)
let iyg_n = i(vmyn)
wrdata loop_v.txt vx_p vy_p ixy_p iyg_p vx_n vy_n ixy_n iyg_n

* TRACK, SHUNT CURRENT
alterparam vamp=0
alterparam iamp=20u
reset
option rshunt=1e9
stop when time > 10n
tran 0.05n 360n 0 0.05n
option rshunt=1e20
delete all
resume
let vx_p = v(xp)
let vy_p = v(yp)
let ixy_p = -i(vacp)
let iyg_p = i(vmyp)
let vx_n = v(xn)
let vy_n = v(yn)
let ixy_n = -i(vacn)
let iyg_n = i(vmyn)
wrdata loop_i.txt vx_p vy_p ixy_p iyg_p vx_n vy_n ixy_n iyg_n
.endc
.end
