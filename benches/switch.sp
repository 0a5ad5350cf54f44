* cattail switch bench: both switches and hold capacitors driven through 100 ohm

* 31 cycles in 128 samples from 1 us, the record of the sample bench in the
* 1 pF mode
.param amp=0.25 samples=128 cycles=31 fin={cycles * 20e6 / samples}

* SUPPLY AND REFERENCE
* The bias cell is here only because the switch waits for vbn before it
* leaves hold.
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p
xbias vdd 0 iref vbn vbnr vbnc vbp vbpc vbpf 0 bias

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 0.3n 0.3n 24.7n 50n)
rclk clks clk 50

* INPUTS
* The sources stand in for the buffers, so their 100 ohm is the only drive.
vinp sinp 0 sin(1.65 {amp} {fin} 0 0 0)
vinn sinn 0 sin(1.65 {-amp} {fin} 0 0 0)
rinp sinp inp 100
rinn sinn inn 100

* SWITCHES, HOLD AND ADC LOAD
xswp vdd 0 clk inp outp vbn vbp 0 ready dummyp biasedp bootstrap_switch
xswn vdd 0 clk inn outn vbn vbp 0 ready dummyn biasedn bootstrap_switch
xrelease vdd 0 clk biasedp biasedn ready release
xchp outp 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xchn outn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
cadcp outp 0 0.2p
cadcn outn 0 0.2p

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 0.05n 7.5u 0 0.1n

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
