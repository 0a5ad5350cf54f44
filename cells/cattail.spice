* cattail track-and-hold, top level

* CORE WITH OPEN FEEDBACK
* The inverting inputs fbp and fbn are ports here so that the loop bench can
* break each buffer's loop at M2's gate with the rest of the circuit in place.
.subckt cattail_open inp inn fbp fbn bufp bufn clk pd rate iref outp outn ready vdd vss
xbias vdd vss iref vbn vbnr vbnc vbp vbpc vbpf pd bias
xbufp vdd vss inp fbp bufp vbn vbnr vbnc vbp vbpc vbpf buffer_open
xbufn vdd vss inn fbn bufn vbn vbnr vbnc vbp vbpc vbpf buffer_open
xswp vdd vss clk bufp outp vbn vbp pd ready dummyp biasedp bootstrap_switch
xswn vdd vss clk bufn outn vbn vbp pd ready dummyn biasedn bootstrap_switch
xrelease vdd vss clk biasedp biasedn ready release
* second 1 pF on each hold node and dummy load while rate is high
xextrap vdd vss rate outp dummyp hold_extra
xextran vdd vss rate outn dummyn hold_extra
* hold capacitors, 1.00 pF each at cap_typ
xchp outp vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xchn outn vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends

* PRODUCT TOP
.subckt cattail inp inn clk pd rate iref outp outn ready vdd vss
xcore inp inn bufp bufn bufp bufn clk pd rate iref outp outn ready vdd vss cattail_open
.ends
