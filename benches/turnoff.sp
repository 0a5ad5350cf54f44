* cattail turn-off bench: held transfer and switch turn-off of one side at DC levels

.include cells/buffer.spice

* One side in the mode of rate: buffer, switch cell, hold capacitor, hold_extra
* and the ADC load, clocked at the mode's rate. The input steps through 11 DC
* levels from 1.40 to 1.90 V and stays at each for three clock periods. Each
* step starts 1.5 ns before a rising clk edge, as a sine would move at the
* start of track.
.param rate=0 period={50n * (1 + rate)} periods=3
.param low=1.40 pitch=0.05
.func level_start(k) {(k * periods + 0.5) * period - 1.5n}

* operating point with clk low, as in the track bench
.option rshunt=1e9
.ic v(out)=1.65

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p
xbias vdd 0 iref vbn vbnr vbnc vbp vbpc vbpf 0 bias

* CLOCK
* high (track) from period/2 to period in each period
vclk clks 0 pulse(0 {vdd} {period / 2} 0.3n 0.3n {period / 2 - 0.3n} {period})
rclk clks clk 50

* INPUT
vin source 0 pwl(0 {low}
+ {level_start(1)} {low} {level_start(1) + 1n} {low + pitch}
+ {level_start(2)} {low + pitch} {level_start(2) + 1n} {low + 2 * pitch}
+ {level_start(3)} {low + 2 * pitch} {level_start(3) + 1n} {low + 3 * pitch}
+ {level_start(4)} {low + 3 * pitch} {level_start(4) + 1n} {low + 4 * pitch}
+ {level_start(5)} {low + 4 * pitch} {level_start(5) + 1n} {low + 5 * pitch}
+ {level_start(6)} {low + 5 * pitch} {level_start(6) + 1n} {low + 6 * pitch}
+ {level_start(7)} {low + 6 * pitch} {level_start(7) + 1n} {low + 7 * pitch}
+ {level_start(8)} {low + 7 * pitch} {level_start(8) + 1n} {low + 8 * pitch}
+ {level_start(9)} {low + 8 * pitch} {level_start(9) + 1n} {low + 9 * pitch}
+ {level_start(10)} {low + 9 * pitch} {level_start(10) + 1n} {low + 10 * pitch})
rin source in 100

* MODES
vpd pd 0 0
vrate rate 0 {rate * vdd}

* ONE SIDE
xbuf vdd 0 in buf vbn vbnr vbnc vbp vbpc vbpf buffer
xsw vdd 0 clk buf out vbn vbp pd ready dummy biased bootstrap_switch
xrelease vdd 0 clk biased biased ready release
xextra vdd 0 rate out dummy hold_extra
xch out 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
cadc out 0 0.2p

* 10 levels of three periods after the first, and one period to read the last
.param stop={(11 * periods + 1) * period}
.csparam stop_time={stop}

.control
set num_threads=1
* At reltol=1e-4 the last two held samples of a level differ by 10 to 22 uV,
* as large as the cubic term of a -82 dBc HD3. At 1e-5 they differ by 3 uV.
option reltol=1e-5
save v(clk) v(in) v(buf) v(out) v(xsw.top) v(xsw.bot) v(xsw.boost) v(xsw.holdn) v(xsw.holdb)
+ @n.xsw.xms.nsg13_hv_nmos[vth]
stop when time > 10n
tran 0.05n $&stop_time 0 0.05n
option rshunt=1e20
delete all
resume

let clk = v(clk)
let in = v(in)
let buf = v(buf)
let out = v(out)
let top = v(xsw.top)
let bot = v(xsw.bot)
let boost = v(xsw.boost)
let vth = @n.xsw.xms.nsg13_hv_nmos[vth]
let holdn = v(xsw.holdn)
let holdb = v(xsw.holdb)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata turnoff.txt clk in buf out top bot boost vth holdn holdb
.endc
.end
