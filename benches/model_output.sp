* cattail model bench: output admittance of one buffer

.include cells/buffer.spice

* The buffer alone, with no load, at its operating point. A unit AC current
* into its output gives the output impedance.
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
xbias vdd 0 iref vbn vbnr vbnc vbp vbpc vbpf 0 bias
vin source 0 1.65
rin source in 100
xbuf vdd 0 in buf vbn vbnr vbnc vbp vbpc vbpf buffer
iout 0 buf dc 0 ac 1

.control
set num_threads=1
op
print v(buf)
ac dec 20 1e5 1e10
let impedance_real = real(v(buf))
let impedance_imag = imag(v(buf))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata output.txt impedance_real impedance_imag
.endc
.end
