* cattail input stage: pair current over the input common mode, compensated and plain

.include build/folded_cascode.spice
.include build/bias.spice
.include build/input_stage.spice
.include build/input_stage_plain.spice

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p
xbias vdd 0 iref vbn vbnr vbnc vbp vbpc vbpf 0 bias

* INPUT
* 1.4 V until 1 us, then 0.125 V/us up to 1.9 V, slow enough that the tail
* node charging current is below a nanoampere
vin in 0 pwl(0 1.4 1u 1.4 5u 1.9)

* COMPENSATED BUFFER
* The pair current is read through 0 V sources, because device names change
* in an extracted netlist.
xstage vdd 0 in out sd1 sd2 vbn vbnr vbp vbpc input_stage
vd1 d1 sd1 0
vd2 d2 sd2 0
xfold vdd 0 d1 d2 out vbpf vbpc vbnc folded_cascode

* PLAIN BUFFER
xplain vdd 0 in plain_out plain_sd1 plain_sd2 vbn vbnr vbp vbpc input_stage_plain
vplain_d1 plain_d1 plain_sd1 0
vplain_d2 plain_d2 plain_sd2 0
xplain_fold vdd 0 plain_d1 plain_d2 plain_out vbpf vbpc vbnc folded_cascode

.control
set num_threads=1
save v(in) i(vd1) i(vd2) i(vplain_d1) i(vplain_d2)
tran 1n 5u 0 5n

let pair = i(vd1) + i(vd2)
let plain_pair = i(vplain_d1) + i(vplain_d2)
meas tran pair_a find pair at=3u
meas tran pair_max max pair from=1u to=5u
meas tran pair_min min pair from=1u to=5u
meas tran plain_a find plain_pair at=3u
meas tran plain_max max plain_pair from=1u to=5u
meas tran plain_min min plain_pair from=1u to=5u

* larger of two: (a + b + |a - b|) / 2
let rise = pair_max - pair_a
let fall = pair_a - pair_min
let pair_current_ua = 1e6 * pair_a
let pair_current_change_pct = 50 * (rise + fall + abs(rise - fall)) / pair_a
let rise = plain_max - plain_a
let fall = plain_a - plain_min
let plain_pair_current_ua = 1e6 * plain_a
let plain_pair_current_change_pct = 50 * (rise + fall + abs(rise - fall)) / plain_a
print pair_current_ua pair_current_change_pct plain_pair_current_ua plain_pair_current_change_pct
.endc
.end
