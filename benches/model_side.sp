* cattail model bench: one side in track, buffer terms and settling

.include cells/buffer.spice

.param amp=0.25 fin={15 * 20e6 / 62} tsine=250n step=0.05

* The operating point with clk low fails on its own and converges by dynamic
* gmin stepping with 1 Gohm from every node to ground.
.option rshunt=1e9

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p
xbias vdd 0 iref vbn vbnr vbnc vbp vbpc vbpf 0 bias

* CLOCK
* The run starts in hold from its operating point, with the gate of Ms at vss
* and the boost capacitor across the rails. clk rises after one low phase and
* stays high.
vclk clks 0 pwl(0 0 25n 0 25.3n {vdd})
rclk clks clk 50

* INPUT
* 50 mV step from 150 ns to 250 ns, then the sine of the sample bench
vsine sine 0 sin(1.65 {amp} {fin} {tsine} 0 0)
vstep source sine pwl(0 0 150n 0 151n {step} 250n {step} 251n 0)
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
tran 0.1n 1.3u 0 0.05n

let in = v(in)
let buf = v(buf)
let out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata side.txt in buf out
.endc
.end
