* cattail model bench: one side in track, buffer terms and settling

.include cells/buffer.spice

* MODE AND RECORD
* rate=0 is the 1 pF mode at 20 MS/s, rate=1 the 2 pF mode at 10 MS/s. fin is
* the input frequency of the mode's sample record, which benches/model.py
* takes as the frequency of the record that it compares.
.param rate=0
.param period={50n * (1 + rate)}
.param samples={128 - 98 * rate} cycles={31 - 24 * rate}
.param amp=0.25 fin={cycles / (samples * period)} tsine=725n step=0.05

* one period of the sine to settle and four to read
.param stop={ceil((tsine + 5 / fin) / 10n) * 10n}
.csparam stop_time={stop}

* 1 Gohm from every node to ground for the operating point with clk low,
* which ngspice reaches by dynamic gmin stepping
.option rshunt=1e9

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p
xbias vdd 0 iref vbn vbnr vbnc vbp vbpc vbpf 0 bias

* CLOCK
* The run starts in hold from its operating point, with the gate of Ms at vss
* and the boost capacitor across the rails. The mode's clock follows, and clk
* stays high from its rising edge at 275 ns (six periods at 20 MS/s) or
* 250 ns (three at 10 MS/s). The step comes at 625 ns. A single track phase
* straight from the operating point reads the settling constant of a switch
* with ten times the length of Ms 10% low (3.30 against 3.66 ns).
vclkp clkp 0 pulse(0 {vdd} {period / 2} 0.3n 0.3n {period / 2 - 0.3n} {period})
bclk clks 0 v = time > 285n ? {vdd} : v(clkp)
rclk clks clk 50

* INPUT
* 50 mV step from 625 ns to 725 ns, then the sine of the sample record
vsine sine 0 sin(1.65 {amp} {fin} {tsine} 0 0)
vstep source sine pwl(0 0 625n 0 626n {step} 725n {step} 726n 0)
rin source in 100

* MODES
vrate rate 0 {rate * vdd}

* BUFFER, SWITCH IN TRACK, HOLD AND ADC LOAD
xbuf vdd 0 in buf vbn vbnr vbnc vbp vbpc vbpf buffer
xsw vdd 0 clk buf out vbn vbp 0 ready dummy biased bootstrap_switch
xrelease vdd 0 clk biased biased ready release
xextra vdd 0 rate out dummy hold_extra
xch out 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
cadc out 0 0.2p

.control
set num_threads=1
save v(in) v(buf) v(out)
tran 0.1n $&stop_time 0 0.05n

let in = v(in)
let buf = v(buf)
let out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata side.txt in buf out
.endc
.end
