* cattail power bench: mean supply current at 20 MS/s

.include cells/buffer.spice
.include cells/cattail.spice

.param amp=0.25 fin=4.9e6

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
save v(vdd) i(vdd)
tran 0.05n 2.5u 0 0.1n

* 20 clock periods
let pvdd = -v(vdd) * i(vdd)
meas tran psum avg pvdd from=1.5u to=2.5u
let power_mw = 1000 * psum
print power_mw
.endc
.end
