* cattail bias point: one buffer with the bias cell at 1.65 V input

* Devices inside input_stage are probed by name, so run this bench with
* --schematic once the core is drawn.

.include cells/buffer.spice

vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
vin in 0 1.65
xbias vdd 0 iref vbn vbnr vbnc vbp vbpc vbpf 0 bias
xbuf vdd 0 in out vbn vbnr vbnc vbp vbpc vbpf buffer

.control
set num_threads=1
op
let pair_ua = 2e6 * @n.xbuf.xopen.xin.xm1.nsg13_hv_nmos[ids]
let tail_ua = 1e6 * @n.xbuf.xopen.xin.xm3.nsg13_hv_nmos[ids]
let replica_tail_ua = 1e6 * @n.xbuf.xopen.xin.xm3b.nsg13_hv_nmos[ids]
let sense_ua = 1e6 * @n.xbuf.xopen.xin.xm6b.nsg13_hv_pmos[ids]
let injected_ua = 1e6 * @n.xbuf.xopen.xin.xm7b.nsg13_hv_pmos[ids]
let folding_ua = 1e6 * @n.xbuf.xopen.xfc.xmp1.nsg13_hv_pmos[ids]
let folding_vsd_v = @n.xbuf.xopen.xfc.xmp1.nsg13_hv_pmos[vds]
let folding_vdsat_v = @n.xbuf.xopen.xfc.xmp1.nsg13_hv_pmos[vdss]
let mirror_vds_v = @n.xbuf.xopen.xfc.xmn1.nsg13_hv_nmos[vds]
let mirror_vdsat_v = @n.xbuf.xopen.xfc.xmn1.nsg13_hv_nmos[vdss]
let gm_pair_ms = 1e3 * @n.xbuf.xopen.xin.xm1.nsg13_hv_nmos[gm]
let vgs_pair_v = @n.xbuf.xopen.xin.xm1.nsg13_hv_nmos[vgs]
let tail_v = v(xbuf.xopen.xin.tail)
let supply_ma = -1e3 * i(vdd)
print pair_ua tail_ua replica_tail_ua sense_ua injected_ua folding_ua gm_pair_ms vgs_pair_v tail_v supply_ma
print folding_vsd_v folding_vdsat_v mirror_vds_v mirror_vdsat_v
.endc
.end
