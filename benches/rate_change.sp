* cattail rate change bench: rate raised and lowered at rising clk edges while running

.include cells/buffer.spice
.include cells/cattail.spice

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p

* CLOCK
* 20 MS/s, then 10 MS/s from the rising edge at 1.5 us, then 20 MS/s again
* from the rising edge at 2.6 us. Both pulses rise together every 100 ns and
* are low 10 ns before each handover.
vclk20 clk20 0 pulse(0 {vdd} 0 0.3n 0.3n 24.7n 50n)
vclk10 clk10 0 pulse(0 {vdd} 0 0.3n 0.3n 49.7n 100n)
bclk clks 0 v = (time > 1490n && time < 2590n) ? v(clk10) : v(clk20)
rclk clks clk 50

* INPUTS
* 0.5 V differential, held
vinp sinp 0 1.9
vinn sinn 0 1.4
rinp sinp inp 100
rinn sinn inn 100

* MODES
* awake, rate high with the clk edges at 1.5 us and low with those at 2.6 us
vpd pd 0 0
vrate rate 0 pwl(0 0 1.5u 0 1.5003u {vdd} 2.6u {vdd} 2.6003u 0)

* DUT AND ADC LOAD
xdut inp inn clk pd rate iref outp outn ready vdd 0 cattail
cadcp outp 0 0.2p
cadcn outn 0 0.2p

.control
set num_threads=1
save v(outp) v(outn)
tran 0.05n 3.3u 0 0.1n
let vout = v(outp) - v(outn)

* HELD SAMPLES
* Each is read 2 ns before a rising clk edge. The first and second follow the
* change, and the mean of four before the next change is the settled value.
meas tran up_first find vout at=1.598u
meas tran up_second find vout at=1.698u
meas tran up_a find vout at=2.198u
meas tran up_b find vout at=2.298u
meas tran up_c find vout at=2.398u
meas tran up_d find vout at=2.498u
meas tran down_first find vout at=2.648u
meas tran down_second find vout at=2.698u
meas tran down_a find vout at=3.098u
meas tran down_b find vout at=3.148u
meas tran down_c find vout at=3.198u
meas tran down_d find vout at=3.248u

* ERRORS AGAINST THE SETTLED VALUE
let up_settled_v = (up_a + up_b + up_c + up_d) / 4
let down_settled_v = (down_a + down_b + down_c + down_d) / 4
let rate_up_first_pct = 100 * abs(up_first - up_settled_v) / abs(up_settled_v)
let rate_up_pct = 100 * abs(up_second - up_settled_v) / abs(up_settled_v)
let rate_down_first_pct = 100 * abs(down_first - down_settled_v) / abs(down_settled_v)
let rate_down_pct = 100 * abs(down_second - down_settled_v) / abs(down_settled_v)
* larger of two: (a + b + |a - b|) / 2
let rate_change_pct = (rate_up_pct + rate_down_pct + abs(rate_up_pct - rate_down_pct)) / 2
print up_settled_v down_settled_v rate_up_first_pct rate_down_first_pct
print rate_up_pct rate_down_pct rate_change_pct
.endc
.end
