* cattail unity-gain buffer

.subckt buffer_open vdd vss in fb out vbn vbnr vbnc vbp vbpc vbpf
xin vdd vss in fb d1 d2 vbn vbnr vbp vbpc input_stage
xfc vdd vss d1 d2 out vbpf vbpc vbnc folded_cascode
.ends buffer_open

.subckt buffer vdd vss in out vbn vbnr vbnc vbp vbpc vbpf
xopen vdd vss in out out vbn vbnr vbnc vbp vbpc vbpf buffer_open
.ends buffer
