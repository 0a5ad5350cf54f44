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

* MODES
* awake, 1 pF hold at 20 MS/s
vpd pd 0 0
vrate rate 0 0

* DUT AND ADC LOAD
xdut inp inn clk pd rate iref outp outn ready vdd 0 cattail
cadcp outp 0 0.2p
cadcn outn 0 0.2p

.control
set num_threads=1
.include stress_nodes.inc
save v(inp) v(inn)
tran 0.05n 7.5u 0 0.1n
meas tran vdd_v avg v(vdd) from=1u to=7.5u

.include stress.inc

* BOOSTED SWITCH VGS
* Read against the lower of buffer output and hold node, which is the source
* of Ms at each track start. The whole run counts, power-up included.
let boost_vgs_max_v = 0
foreach side p n
  let vgs = v(xdut.xcore.xsw{$side}.boost) - lo(v(xdut.buf{$side}), v(out{$side}))
  let boost_vgs_max_v = hi(boost_vgs_max_v, vecmax(vgs))
end
let boost_vgs_max_ratio = boost_vgs_max_v / vdd_v
print boost_vgs_max_v boost_vgs_max_ratio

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
