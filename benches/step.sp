* cattail step bench: track-mode settling of a 1 V differential step

.include cells/buffer.spice
.include cells/cattail.spice

* The operating point of the whole circuit with clk low converges only with a
* shunt on every node, by dynamic gmin stepping. 1e11 fails even the transient
* fallback. The shunts would drain the boost capacitor by about 0.11 V/us in
* track, so each transient lifts them at 10 ns, while clk is still low.
.option rshunt=1e9

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* CLOCK
* Low for one phase from the operating point, where the boost capacitor
* charges, then high for good.
vclk clks 0 pwl(0 0 {period / 2} 0 {period / 2 + 0.3n} {vdd})
rclk clks clk 50

* INPUTS
* -0.5 V differential, up to +0.5 V at 100 ns, back down at 140 ns. Each
* segment is 40 ns, because settling.py reads the final value from its last
* fifth and so sees settling up to 32 ns, well past the 20 ns row.
vinp sinp 0 pwl(0 1.4 100n 1.4 101n 1.9 140n 1.9 141n 1.4)
vinn sinn 0 pwl(0 1.9 100n 1.9 101n 1.4 140n 1.4 141n 1.9)
rinp sinp inp 100
rinn sinn inn 100

* MODES
* awake, rate=1 for the 2 pF hold at 10 MS/s
.param rate=0 period={50n * (1 + rate)}
vpd pd 0 0
vrate rate 0 {rate * vdd}

* DUT AND ADC LOAD
xdut inp inn clk pd rate iref outp outn ready vdd 0 cattail
cadcp outp 0 0.2p
cadcn outn 0 0.2p

* The hold nodes float at the operating point, so they start at the input
* to spare the first track phase a large acquisition.
.ic v(outp)=1.4 v(outn)=1.9

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xdut.bufp) v(xdut.bufn)
+ v(xdut.xcore.xswp.boost) v(xdut.xcore.xswn.boost)
stop when time > 10n
tran 0.02n 180n 0 0.05n
option rshunt=1e20
delete all
resume

* Ms conducts from the lower of buffer output and hold node: (a + b - |a - b|) / 2
let vgsp = v(xdut.xcore.xswp.boost) - (v(xdut.bufp) + v(outp) - abs(v(xdut.bufp) - v(outp))) / 2
let vgsn = v(xdut.xcore.xswn.boost) - (v(xdut.bufn) + v(outn) - abs(v(xdut.bufn) - v(outn))) / 2
meas tran vgsp_min min vgsp from=75n to=180n
meas tran vgsn_min min vgsn from=75n to=180n
* lower of two: (a + b - |a - b|) / 2
let boost_vgs_v = (vgsp_min + vgsn_min - abs(vgsp_min - vgsn_min)) / 2
meas tran vdd_v avg v(vdd) from=75n to=180n
let boost_vgs_ratio = boost_vgs_v / vdd_v
print boost_vgs_v boost_vgs_ratio

let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step.txt vout
.endc
.end
