* cattail track bench: buffer HD3, offset and pair current with clk held high

.include cells/buffer.spice
.include cells/cattail.spice

.param amp=0.25 fin=4.9e6 tsine=100n

* The operating point with clk low fails without rshunt, and converges with it
* by dynamic gmin stepping. The control section lifts rshunt again in hold.
.option rshunt=1e9

* The hold nodes start at the input common mode. From vss the first track
* edge drags the buffer output down by over a volt and leaves the boost
* capacitor overcharged, and boost VGS then reads 23 mV high at tt.
.ic v(outp)=1.65 v(outn)=1.65

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* CLOCK
* The run starts from the operating point in hold, with the boost capacitors
* across the rails. One track and one hold phase follow with both inputs at
* 1.65 V, and clk stays high from 100 ns.
vclk clks 0 pwl(0 0 25n 0 25.3n {vdd} 75n {vdd} 75.3n 0 100n 0 100.3n {vdd})
rclk clks clk 50

* INPUTS
vinp sinp 0 sin(1.65 {amp} {fin} {tsine} 0 0)
vinn sinn 0 sin(1.65 {-amp} {fin} {tsine} 0 0)
rinp sinp inp 100
rinn sinn inn 100

* MODES
* awake, 1 pF hold at 20 MS/s
vpd pd 0 0
vrate rate 0 0

* DUT AND ADC LOAD
xdut inp inn clk pd rate iref outp outn ready vdd 0 cattail
cadcp outp 0 0.2p
cadcn outn 0 0.2p

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(xdut.bufp) v(xdut.bufn)
+ v(xdut.xcore.xswp.boost) v(xdut.xcore.xswn.boost)
+ v(xdut.xcore.xbufp.xin.tail) v(xdut.xcore.xbufn.xin.tail)
+ @n.xdut.xcore.xbufp.xfc.xmp1.nsg13_hv_pmos[ids] @n.xdut.xcore.xbufp.xfc.xmp2.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xbufp.xfc.xmp3.nsg13_hv_pmos[ids] @n.xdut.xcore.xbufp.xfc.xmp4.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xbufn.xfc.xmp1.nsg13_hv_pmos[ids] @n.xdut.xcore.xbufn.xfc.xmp2.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xbufn.xfc.xmp3.nsg13_hv_pmos[ids] @n.xdut.xcore.xbufn.xfc.xmp4.nsg13_hv_pmos[ids]

* 1 Gohm from the boost node drains the boost capacitor by about 0.1 V a
* microsecond in track, so rshunt is lifted at 10 ns, while clk is still low.
stop when time > 10n
tran 0.1n 0.535u 0 0.1n
option rshunt=1e20
delete all
resume

* offset and pair current with both inputs at 1.65 V
let vdiff = v(outp) - v(outn) - v(inp) + v(inn)
meas tran offset_v avg vdiff from=50n to=75n
let offset_mv = 1000 * offset_v

* held offset, the last held sample before clk stays high
meas tran held_offset_v find vdiff at=98n
let held_offset_mv = 1000 * held_offset_v
* The pair's drain current is what the folding sources give less what their
* cascodes pass on. It is read in folded_cascode because the devices of the
* drawn input_stage are renumbered in its extraction.
let ipair_p = @n.xdut.xcore.xbufp.xfc.xmp1.nsg13_hv_pmos[ids] - @n.xdut.xcore.xbufp.xfc.xmp3.nsg13_hv_pmos[ids]
+ + @n.xdut.xcore.xbufp.xfc.xmp2.nsg13_hv_pmos[ids] - @n.xdut.xcore.xbufp.xfc.xmp4.nsg13_hv_pmos[ids]
let ipair_n = @n.xdut.xcore.xbufn.xfc.xmp1.nsg13_hv_pmos[ids] - @n.xdut.xcore.xbufn.xfc.xmp3.nsg13_hv_pmos[ids]
+ + @n.xdut.xcore.xbufn.xfc.xmp2.nsg13_hv_pmos[ids] - @n.xdut.xcore.xbufn.xfc.xmp4.nsg13_hv_pmos[ids]
meas tran ipair_p_a avg ipair_p from=50n to=75n
meas tran ipair_n_a avg ipair_n from=50n to=75n
let pair_current_ua = 1e6 * (ipair_p_a + ipair_n_a) / 2

* switch state and headroom over the signal window
* Ms conducts from the lower of buffer output and hold node: (a + b - |a - b|) / 2
let vgsp = v(xdut.xcore.xswp.boost) - (v(xdut.bufp) + v(outp) - abs(v(xdut.bufp) - v(outp))) / 2
let vgsn = v(xdut.xcore.xswn.boost) - (v(xdut.bufn) + v(outn) - abs(v(xdut.bufn) - v(outn))) / 2
meas tran vgsp_min min vgsp from=150n to=508n
meas tran vgsn_min min vgsn from=150n to=508n
* lower and higher of two: (a + b -+ |a - b|) / 2
let boost_vgs_v = (vgsp_min + vgsn_min - abs(vgsp_min - vgsn_min)) / 2
meas tran vdd_v avg v(vdd) from=150n to=508n
let boost_vgs_ratio = boost_vgs_v / vdd_v
let errp = abs(v(outp) - v(xdut.bufp))
let errn = abs(v(outn) - v(xdut.bufn))
meas tran errp_max max errp from=150n to=508n
meas tran errn_max max errn from=150n to=508n
let track_error_mv = 500 * (errp_max + errn_max + abs(errp_max - errn_max))
meas tran tailp_min min v(xdut.xcore.xbufp.xin.tail) from=150n to=508n
meas tran tailn_min min v(xdut.xcore.xbufn.xin.tail) from=150n to=508n
let tail_vds_min_v = (tailp_min + tailn_min - abs(tailp_min - tailn_min)) / 2
print offset_mv held_offset_mv pair_current_ua boost_vgs_v boost_vgs_ratio track_error_mv tail_vds_min_v

* buffer outputs for the spectrum
let outp = v(xdut.bufp)
let outn = v(xdut.bufn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata track.txt outp outn
.endc
.end
