* cattail offset bench: both buffers and the bias cell at 1.65 V input

.include cells/buffer.spice

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p

* INPUTS
vin sin 0 1.65
rinp sin inp 100
rinn sin inn 100

* BUFFERS
* The instances keep the order of the track-and-hold (bias, then p, then n),
* so that a seed draws the same mismatch for them as in the track bench.
xbias vdd 0 iref vbn vbnr vbnc vbp vbpc vbpf 0 bias
xbufp vdd 0 inp outp vbn vbnr vbnc vbp vbpc vbpf buffer
xbufn vdd 0 inn outn vbn vbnr vbnc vbp vbpc vbpf buffer

* LOAD
* hold capacitor, ADC and switch plates of the track state
cloadp outp 0 1.4p
cloadn outn 0 1.4p

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 1n 1.2u 0 1n
let vdiff = v(outp) - v(outn) - v(inp) + v(inn)
meas tran offset_v avg vdiff from=1.15u to=1.2u
let offset_mv = 1000 * offset_v
print offset_mv
.endc
.end
