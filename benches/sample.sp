* cattail sample bench: held samples, SFDR and gain

.include cells/buffer.spice
.include cells/cattail.spice

* RECORD
* rate=1 selects the 2 pF mode at 10 MS/s, with 15 cycles in 64 samples in
* place of 31 in 128. samples and cycles may be set on their own as well.
.param rate=0
.param period={50n * (1 + rate)}
.param samples={128 - 64 * rate} cycles={31 - 16 * rate}
.param amp=0.25 fin={cycles / (samples * period)}
.param stop={1.1u + samples * period}

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 10u)
rref iref 0 10meg
cref iref 0 1p

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 0.3n 0.3n {period / 2 - 0.3n} {period})
rclk clks clk 50

* INPUTS
vinp sinp 0 sin(1.65 {amp} {fin} 0 0 0)
vinn sinn 0 sin(1.65 {-amp} {fin} 0 0 0)
rinp sinp inp 100
rinn sinn inn 100

* MODES
* awake, rate follows the supply ramp
vpd pd 0 0
vrate rate 0 pwl(0 0 100n {rate * vdd})

* record length, written out for the post script
vsamples samples 0 {samples}
vcycles cycles 0 {cycles}

* DUT AND ADC LOAD
xdut inp inn clk pd rate iref outp outn ready vdd 0 cattail
cadcp outp 0 0.2p
cadcn outn 0 0.2p

.tran 0.05n {stop} 0 0.1n

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.bufp) v(xdut.bufn)
+ v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(rate) v(ready) v(xdut.xcore.readyn) v(samples) v(cycles)
foreach side p n
  set x = xdut.xcore.xsw{$side}
  save v({$x}.clkb) v({$x}.clka) v({$x}.nor1) v({$x}.track) v({$x}.nor2) v({$x}.hold)
  save v({$x}.ckb) v({$x}.ck) v({$x}.ckd) v({$x}.trackd) v({$x}.holdb) v({$x}.holdc)
  save v({$x}.holdd) v({$x}.dummyd) v({$x}.top) v({$x}.boost) v({$x}.pgate) v({$x}.bot)
  save v({$x}.dis) v(xdut.xcore.dummy{$side}) v({$x}.nand) v({$x}.wait) v({$x}.clamp)
  save v({$x}.sink) v({$x}.pst)
  set e = xdut.xcore.xextra{$side}
  save v({$e}.rateb) v({$e}.rate_buffered) v({$e}.hold_plate) v({$e}.dummy_plate)
end
run
meas tran vdd_v avg v(vdd) from=1u to=7.5u

let record_samples = v(samples)[0]
let record_cycles = v(cycles)[0]
echo "samples $&record_samples" > record.txt
echo "cycles $&record_cycles" >> record.txt

* higher and lower of two, largest difference of two waves
define hi(a, b) (a + b + abs(a - b)) / 2
define lo(a, b) (a + b - abs(a - b)) / 2
define span(a, b) vecmax(abs(a - b))
define peak(d, g, s) hi(hi(span(g, s), span(g, d)), span(d, s))

* BOOSTED SWITCH VGS
* Read against the lower of buffer output and hold node, which is the source
* of Ms at each track start. The whole run counts, power-up included.
let boost_vgs_max_v = 0
foreach side p n
  let vgs = v(xdut.xcore.xsw{$side}.boost) - lo(v(xdut.buf{$side}), v(out{$side}))
  let boost_vgs_max_v = hi(boost_vgs_max_v, vecmax(vgs))
end
let boost_vgs_max_ratio = boost_vgs_max_v / vdd_v
print boost_vgs_max_v boost_vgs_max_ratio

* SWITCH DEVICE STRESS
* Largest |VGS|, |VGD| and |VDS| over both switch cells and the whole run.
* Ms, Mfollow, Msink and the dummy switch are held to the gate rating. Every
* other device has a gate or drain that swings between the rails by
* construction, so its figure is read against the supply.
let stress_vgs_v = 0
let stress_vgd_v = 0
let stress_vds_v = 0
foreach name ms mfollow mdummyn mdummyp msink mi1p mi1q mi1n mi1m mi2p mi2n mi3p mi3n mi4p mi4n mi5p mi5n mi6p mi6n mi7p mi7n mi8p mi8n mi9p mi9n mi10p mi10n mnor1p mnor1q mnor1n mnor1m mnor2p mnor2q mnor2n mnor2m mcharge mpass mlock mstart mstartc mground mprotect mdischarge mwaitp mwaitn mw1p mw1n mw2p mw2n mclamp mlift mpreset
  let peak_{$name}_v = 0
end

* The dummy and ready pins are named by the nodes of the level above.
let ready_p = v(ready)
let ready_n = v(xdut.xcore.readyn)
foreach side p n
  set x = xdut.xcore.xsw{$side}
  let vin = v(xdut.buf{$side})
  let vout = v(out{$side})
  let vdummy = v(xdut.xcore.dummy{$side})
  let vready = ready_{$side}

  * rated devices
  let stress_vgs_v = hi(stress_vgs_v, hi(hi(span(v({$x}.boost), vout), span(v({$x}.boost), v({$x}.bot))), hi(span(v({$x}.holdc), vdummy), span(v({$x}.holdb), vin))))
  let stress_vgd_v = hi(stress_vgd_v, hi(span(v({$x}.boost), vin), hi(span(v({$x}.holdc), vin), span(v({$x}.holdb), vdummy))))
  let stress_vds_v = hi(stress_vds_v, hi(hi(span(vin, vout), span(vin, v({$x}.bot))), span(vin, vdummy)))
  let stress_vgs_v = hi(stress_vgs_v, vecmax(abs(v({$x}.sink))))
  let stress_vds_v = hi(stress_vds_v, vecmax(abs(v({$x}.sink))))
  let peak_ms_v = hi(peak_ms_v, peak(vin, v({$x}.boost), vout))
  let peak_mfollow_v = hi(peak_mfollow_v, peak(vin, v({$x}.boost), v({$x}.bot)))
  let peak_mdummyn_v = hi(peak_mdummyn_v, peak(vin, v({$x}.holdc), vdummy))
  let peak_mdummyp_v = hi(peak_mdummyp_v, peak(vdummy, v({$x}.holdb), vin))
  let peak_msink_v = hi(peak_msink_v, peak(v({$x}.sink), v({$x}.sink), 0))

  * clock inverters and gates
  let peak_mi1p_v = hi(peak_mi1p_v, peak(v({$x}.clkb), v(clk), v(vdd)))
  let peak_mi1q_v = hi(peak_mi1q_v, peak(v({$x}.clkb), vready, v(vdd)))
  let peak_mi1n_v = hi(peak_mi1n_v, peak(v({$x}.clkb), v(clk), v({$x}.nand)))
  let peak_mi1m_v = hi(peak_mi1m_v, peak(v({$x}.nand), vready, 0))
  let peak_mi2p_v = hi(peak_mi2p_v, peak(v({$x}.clka), v({$x}.clkb), v(vdd)))
  let peak_mi2n_v = hi(peak_mi2n_v, peak(v({$x}.clka), v({$x}.clkb), 0))
  let peak_mi3p_v = hi(peak_mi3p_v, peak(v({$x}.ckb), v({$x}.track), v(vdd)))
  let peak_mi3n_v = hi(peak_mi3n_v, peak(v({$x}.ckb), v({$x}.track), 0))
  let peak_mi4p_v = hi(peak_mi4p_v, peak(v({$x}.ck), v({$x}.ckb), v(vdd)))
  let peak_mi4n_v = hi(peak_mi4n_v, peak(v({$x}.ck), v({$x}.ckb), 0))
  let peak_mi5p_v = hi(peak_mi5p_v, peak(v({$x}.ckd), v({$x}.ck), v(vdd)))
  let peak_mi5n_v = hi(peak_mi5n_v, peak(v({$x}.ckd), v({$x}.ck), 0))
  let peak_mi6p_v = hi(peak_mi6p_v, peak(v({$x}.trackd), v({$x}.ckd), v(vdd)))
  let peak_mi6n_v = hi(peak_mi6n_v, peak(v({$x}.trackd), v({$x}.ckd), 0))
  let peak_mi7p_v = hi(peak_mi7p_v, peak(v({$x}.holdb), v({$x}.hold), v(vdd)))
  let peak_mi7n_v = hi(peak_mi7n_v, peak(v({$x}.holdb), v({$x}.hold), 0))
  let peak_mi8p_v = hi(peak_mi8p_v, peak(v({$x}.holdc), v({$x}.holdb), v(vdd)))
  let peak_mi8n_v = hi(peak_mi8n_v, peak(v({$x}.holdc), v({$x}.holdb), 0))
  let peak_mi9p_v = hi(peak_mi9p_v, peak(v({$x}.holdd), v({$x}.holdc), v(vdd)))
  let peak_mi9n_v = hi(peak_mi9n_v, peak(v({$x}.holdd), v({$x}.holdc), 0))
  let peak_mi10p_v = hi(peak_mi10p_v, peak(v({$x}.dummyd), v({$x}.holdd), v(vdd)))
  let peak_mi10n_v = hi(peak_mi10n_v, peak(v({$x}.dummyd), v({$x}.holdd), 0))
  let peak_mnor1p_v = hi(peak_mnor1p_v, peak(v({$x}.nor1), v({$x}.clkb), v(vdd)))
  let peak_mnor1q_v = hi(peak_mnor1q_v, peak(v({$x}.track), v({$x}.dummyd), v({$x}.nor1)))
  let peak_mnor1n_v = hi(peak_mnor1n_v, peak(v({$x}.track), v({$x}.clkb), 0))
  let peak_mnor1m_v = hi(peak_mnor1m_v, peak(v({$x}.track), v({$x}.dummyd), 0))
  let peak_mnor2p_v = hi(peak_mnor2p_v, peak(v({$x}.nor2), v({$x}.clka), v(vdd)))
  let peak_mnor2q_v = hi(peak_mnor2q_v, peak(v({$x}.hold), v({$x}.trackd), v({$x}.nor2)))
  let peak_mnor2n_v = hi(peak_mnor2n_v, peak(v({$x}.hold), v({$x}.clka), 0))
  let peak_mnor2m_v = hi(peak_mnor2m_v, peak(v({$x}.hold), v({$x}.trackd), 0))

  * bootstrap devices
  let peak_mcharge_v = hi(peak_mcharge_v, peak(v({$x}.top), v({$x}.boost), v(vdd)))
  let peak_mpass_v = hi(peak_mpass_v, peak(v({$x}.boost), v({$x}.pgate), v({$x}.top)))
  let peak_mlock_v = hi(peak_mlock_v, peak(v({$x}.pgate), v({$x}.boost), v({$x}.top)))
  let peak_mstart_v = hi(peak_mstart_v, peak(v({$x}.pst), v({$x}.ck), v({$x}.bot)))
  let peak_mstartc_v = hi(peak_mstartc_v, peak(v({$x}.pgate), v(vdd), v({$x}.pst)))
  let peak_mground_v = hi(peak_mground_v, peak(v({$x}.bot), v({$x}.holdc), 0))
  let peak_mprotect_v = hi(peak_mprotect_v, peak(v({$x}.boost), vdd, v({$x}.dis)))
  let peak_mdischarge_v = hi(peak_mdischarge_v, peak(v({$x}.dis), v({$x}.ckb), 0))

  * power-up hold
  let peak_mwaitp_v = hi(peak_mwaitp_v, peak(v({$x}.wait), v(xdut.xcore.vbp), v(vdd)))
  let peak_mwaitn_v = hi(peak_mwaitn_v, peak(v({$x}.wait), v(xdut.xcore.vbn), 0))
  let peak_mw1p_v = hi(peak_mw1p_v, peak(vready, v({$x}.wait), v(vdd)))
  let peak_mw1n_v = hi(peak_mw1n_v, peak(vready, v({$x}.wait), 0))
  let peak_mw2p_v = hi(peak_mw2p_v, peak(v({$x}.clamp), vready, v(vdd)))
  let peak_mw2n_v = hi(peak_mw2n_v, peak(v({$x}.clamp), vready, 0))
  let peak_mclamp_v = hi(peak_mclamp_v, peak(vin, v({$x}.clamp), v({$x}.sink)))
  let peak_mlift_v = hi(peak_mlift_v, peak(vin, vready, v(vdd)))
  let peak_mpreset_v = hi(peak_mpreset_v, peak(vin, v({$x}.clamp), vout))
end

let rail_stress_v = 0
foreach name mi1p mi1q mi1n mi1m mi2p mi2n mi3p mi3n mi4p mi4n mi5p mi5n mi6p mi6n mi7p mi7n mi8p mi8n mi9p mi9n mi10p mi10n mnor1p mnor1q mnor1n mnor1m mnor2p mnor2q mnor2n mnor2m mcharge mpass mlock mstart mstartc mground mprotect mdischarge mwaitp mwaitn mw1p mw1n mw2p mw2n mclamp mlift mpreset
  let rail_stress_v = hi(rail_stress_v, peak_{$name}_v)
end

* hold_extra devices, whose gates sit on the rails
foreach side p n
  set e = xdut.xcore.xextra{$side}
  let vout = v(out{$side})
  let vdummy = v(xdut.xcore.dummy{$side})
  let rail_stress_v = hi(rail_stress_v, peak(v({$e}.rateb), v(rate), v(vdd)))
  let rail_stress_v = hi(rail_stress_v, peak(v({$e}.rateb), v(rate), 0))
  let rail_stress_v = hi(rail_stress_v, peak(v({$e}.rate_buffered), v({$e}.rateb), v(vdd)))
  let rail_stress_v = hi(rail_stress_v, peak(v({$e}.rate_buffered), v({$e}.rateb), 0))
  let rail_stress_v = hi(rail_stress_v, peak(vout, v({$e}.rate_buffered), v({$e}.hold_plate)))
  let rail_stress_v = hi(rail_stress_v, peak(v({$e}.hold_plate), v({$e}.rateb), vout))
  let rail_stress_v = hi(rail_stress_v, peak(v({$e}.hold_plate), v({$e}.rateb), 0))
  let rail_stress_v = hi(rail_stress_v, peak(vdummy, v({$e}.rate_buffered), v({$e}.dummy_plate)))
  let rail_stress_v = hi(rail_stress_v, peak(v({$e}.dummy_plate), v({$e}.rateb), vdummy))
  let rail_stress_v = hi(rail_stress_v, peak(v({$e}.dummy_plate), v({$e}.rateb), 0))
end
let rail_stress_ratio = rail_stress_v / vdd_v
print stress_vgs_v stress_vgd_v stress_vds_v rail_stress_v rail_stress_ratio
foreach name ms mfollow mdummyn mdummyp msink mi1p mi1q mi1n mi1m mi2p mi2n mi3p mi3n mi4p mi4n mi5p mi5n mi6p mi6n mi7p mi7n mi8p mi8n mi9p mi9n mi10p mi10n mnor1p mnor1q mnor1n mnor1m mnor2p mnor2q mnor2n mnor2m mcharge mpass mlock mstart mstartc mground mprotect mdischarge mwaitp mwaitn mw1p mw1n mw2p mw2n mclamp mlift mpreset
  print peak_{$name}_v
end

* EXTRA CAPACITOR PLATES
* How far any plate of the hold_extra cells leaves the rails, power-up included
let plate_min_v = 10
let plate_max_v = -10
let plate_excursion_v = -10
foreach side p n
  foreach plate hold_plate dummy_plate
    let vplate = v(xdut.xcore.xextra{$side}.{$plate})
    let plate_min_v = lo(plate_min_v, vecmin(vplate))
    let plate_max_v = hi(plate_max_v, vecmax(vplate))
    let plate_excursion_v = hi(plate_excursion_v, hi(-vecmin(vplate), vecmax(vplate - v(vdd))))
  end
end
print plate_min_v plate_max_v plate_excursion_v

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
