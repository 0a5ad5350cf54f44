* cattail model bench: one side in track, buffer terms and settling

.include cells/buffer.spice

.param amp=0.25 fin=4.84375e6 tsine=1.3u step=0.05

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p
xbias vdd 0 iref vbn vbnr vbnc vbp vbpc vbpf 0 bias

* CLOCK
* A burst charges the boost capacitor, then clk stays high from the rising
* edge at 850 ns.
vclkp clkp 0 pulse(0 {vdd} 0 0.3n 0.3n 24.7n 50n)
bclk clks 0 v = time > 860n ? {vdd} : v(clkp)
rclk clks clk 50

* INPUT
* 50 mV step from 1.2 us to 1.3 us, then the sine of the sample bench
vsine sine 0 sin(1.65 {amp} {fin} {tsine} 0 0)
vstep source sine pwl(0 0 1.2u 0 1.201u {step} 1.3u {step} 1.301u 0)
rin source in 100

* BUFFER, SWITCH IN TRACK, HOLD AND ADC LOAD
xbuf vdd 0 in buf vbn vbnr vbnc vbp vbpc vbpf buffer
xsw vdd 0 clk buf out vbn vbp 0 ready dummy biased bootstrap_switch
xrelease vdd 0 clk biased biased ready release
xch out 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
cadc out 0 0.2p

.control
set num_threads=1
save v(in) v(buf) v(out)
tran 0.1n 2.34u 0 0.05n

let in = v(in)
let buf = v(buf)
let out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata side.txt in buf out
.endc
.end
