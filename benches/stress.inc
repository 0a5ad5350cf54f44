* SWITCH DEVICE STRESS
* Largest |VGS|, |VGD| and |VDS| over both switch cells and the whole run,
* read after the transient with vdd_v set. Ms, Mfollow, Msink and the dummy
* switch are held to the gate rating. Every other device, the power-down
* devices of the bias cell and the release included, has a gate or drain that
* swings between the rails by construction, so its figure is read against the
* supply.

* higher and lower of two, largest difference of two waves
define hi(a, b) (a + b + abs(a - b)) / 2
define lo(a, b) (a + b - abs(a - b)) / 2
define span(a, b) vecmax(abs(a - b))
define peak(d, g, s) hi(hi(span(g, s), span(g, d)), span(d, s))

set rated = ( ms mfollow mdummyn mdummyp msink )
set switch_rail = ( mi1p mi1q mi1n mi1m mi2p mi2n mi3p mi3n mi4p mi4n mi5p mi5n mi6p mi6n mi7p mi7n mi8p mi8n mi9p mi9n mi10p mi10n mi11p mi11n mi12p mi12n )
set switch_rail = ( $switch_rail mnor1p mnor1q mnor1n mnor1m mnor2p mnor2q mnor2n mnor2m mnor3p mnor3q mnor3n mnor3m )
set switch_rail = ( $switch_rail mcharge mpass mlock mstart mstartc mground mprotect mdischarge )
set switch_rail = ( $switch_rail mchargelock mchargeprotect mchargeon mfloorreset mcancel1p mcancel1n mcancel2p mcancel2n )
set switch_rail = ( $switch_rail mwaitp mwaitn mw1p mw1n mw2p mw2q mw2n mw2m mclamp mlift mliftoff mpreset mrearm mpdin mpdout mpddummy )
set shared_rail = ( mpdp mpdn moffi moffn moffnr moffnc moffp moffpc moffpf )
set shared_rail = ( $shared_rail mg1p mg2p mg3p mg1n mg2n mg3n ma1p ma2p ma3p ma4p ma1n ma2n ma3n ma4n mo1p mo1n )

let stress_vgs_v = 0
let stress_vgd_v = 0
let stress_vds_v = 0
foreach name $rated $switch_rail
  let peak_{$name}_v = 0
end

let ready = v(ready)
let pd = v(pd)
foreach side p n
  set x = xdut.xcore.xsw{$side}
  let vin = v(xdut.buf{$side})
  let vout = v(out{$side})

  * rated devices
  let stress_vgs_v = hi(stress_vgs_v, hi(hi(span(v({$x}.boost), vout), span(v({$x}.boost), v({$x}.bot))), hi(span(v({$x}.holdn), v(xdut.xcore.dummy{$side})), span(v({$x}.holdb), vin))))
  let stress_vgd_v = hi(stress_vgd_v, hi(span(v({$x}.boost), vin), hi(span(v({$x}.holdn), vin), span(v({$x}.holdb), v(xdut.xcore.dummy{$side})))))
  let stress_vds_v = hi(stress_vds_v, hi(hi(span(vin, vout), span(vin, v({$x}.bot))), span(vin, v(xdut.xcore.dummy{$side}))))
  let stress_vgs_v = hi(stress_vgs_v, vecmax(abs(v({$x}.sink))))
  let stress_vds_v = hi(stress_vds_v, vecmax(abs(v({$x}.sink))))
  let peak_ms_v = hi(peak_ms_v, peak(vin, v({$x}.boost), vout))
  let peak_mfollow_v = hi(peak_mfollow_v, peak(vin, v({$x}.boost), v({$x}.bot)))
  let peak_mdummyn_v = hi(peak_mdummyn_v, peak(vin, v({$x}.holdn), v(xdut.xcore.dummy{$side})))
  let peak_mdummyp_v = hi(peak_mdummyp_v, peak(v(xdut.xcore.dummy{$side}), v({$x}.holdb), vin))
  let peak_msink_v = hi(peak_msink_v, peak(v({$x}.sink), v({$x}.sink), 0))

  * clock inverters and gates
  let peak_mi1p_v = hi(peak_mi1p_v, peak(v({$x}.clkb), v(clk), v(vdd)))
  let peak_mi1q_v = hi(peak_mi1q_v, peak(v({$x}.clkb), ready, v(vdd)))
  let peak_mi1n_v = hi(peak_mi1n_v, peak(v({$x}.clkb), v(clk), v({$x}.nand)))
  let peak_mi1m_v = hi(peak_mi1m_v, peak(v({$x}.nand), ready, 0))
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
  let peak_mi12p_v = hi(peak_mi12p_v, peak(v({$x}.readyb), ready, v(vdd)))
  let peak_mi12n_v = hi(peak_mi12n_v, peak(v({$x}.readyb), ready, 0))
  let peak_mnor3p_v = hi(peak_mnor3p_v, peak(v({$x}.nor3), v({$x}.readyb), v(vdd)))
  let peak_mnor3q_v = hi(peak_mnor3q_v, peak(v({$x}.holdn), v({$x}.holdb), v({$x}.nor3)))
  let peak_mnor3n_v = hi(peak_mnor3n_v, peak(v({$x}.holdn), v({$x}.holdb), 0))
  let peak_mnor3m_v = hi(peak_mnor3m_v, peak(v({$x}.holdn), v({$x}.readyb), 0))

  * bootstrap devices
  let peak_mcharge_v = hi(peak_mcharge_v, peak(v({$x}.top), v({$x}.charge_gate), v(vdd)))
  let peak_mpass_v = hi(peak_mpass_v, peak(v({$x}.boost), v({$x}.pgate), v({$x}.top)))
  let peak_mlock_v = hi(peak_mlock_v, peak(v({$x}.pgate), v({$x}.boost), v({$x}.top)))
  let peak_mstart_v = hi(peak_mstart_v, peak(v({$x}.pst), v({$x}.ck), v({$x}.bot)))
  let peak_mstartc_v = hi(peak_mstartc_v, peak(v({$x}.pgate), v(vdd), v({$x}.pst)))
  let peak_mground_v = hi(peak_mground_v, peak(v({$x}.bot), v({$x}.holdc), 0))
  let peak_mprotect_v = hi(peak_mprotect_v, peak(v({$x}.boost), v(vdd), v({$x}.dis)))
  let peak_mdischarge_v = hi(peak_mdischarge_v, peak(v({$x}.dis), v({$x}.ckb), v({$x}.floor)))
  let peak_mchargelock_v = hi(peak_mchargelock_v, peak(v({$x}.charge_gate), v({$x}.pgate), v({$x}.top)))
  let peak_mchargeprotect_v = hi(peak_mchargeprotect_v, peak(v({$x}.charge_gate), v(vdd), v({$x}.charge_pull)))
  let peak_mchargeon_v = hi(peak_mchargeon_v, peak(v({$x}.charge_pull), v({$x}.dummyd), 0))
  let peak_mfloorreset_v = hi(peak_mfloorreset_v, peak(v({$x}.floor), v({$x}.holdc), 0))

  * charge cancellation
  let peak_mcancel1p_v = hi(peak_mcancel1p_v, peak(v({$x}.cancel_b), v({$x}.ckb), v(vdd)))
  let peak_mcancel1n_v = hi(peak_mcancel1n_v, peak(v({$x}.cancel_b), v({$x}.ckb), 0))
  let peak_mcancel2p_v = hi(peak_mcancel2p_v, peak(v({$x}.cancel), v({$x}.cancel_b), v(vdd)))
  let peak_mcancel2n_v = hi(peak_mcancel2n_v, peak(v({$x}.cancel), v({$x}.cancel_b), 0))

  * power-up hold
  let peak_mwaitp_v = hi(peak_mwaitp_v, peak(v({$x}.wait), v(xdut.xcore.vbp), v(vdd)))
  let peak_mwaitn_v = hi(peak_mwaitn_v, peak(v({$x}.wait), v(xdut.xcore.vbn), 0))
  let peak_mw1p_v = hi(peak_mw1p_v, peak(v(xdut.xcore.biased{$side}), v({$x}.wait), v(vdd)))
  let peak_mw1n_v = hi(peak_mw1n_v, peak(v(xdut.xcore.biased{$side}), v({$x}.wait), 0))
  let peak_mw2p_v = hi(peak_mw2p_v, peak(v({$x}.clampq), ready, v(vdd)))
  let peak_mw2q_v = hi(peak_mw2q_v, peak(v({$x}.clamp), pd, v({$x}.clampq)))
  let peak_mw2n_v = hi(peak_mw2n_v, peak(v({$x}.clamp), ready, 0))
  let peak_mw2m_v = hi(peak_mw2m_v, peak(v({$x}.clamp), pd, 0))
  let peak_mclamp_v = hi(peak_mclamp_v, peak(vin, v({$x}.clamp), v({$x}.sink)))
  let peak_mlift_v = hi(peak_mlift_v, peak(vin, ready, v({$x}.lift)))
  let peak_mliftoff_v = hi(peak_mliftoff_v, peak(v({$x}.lift), pd, v(vdd)))
  let peak_mpreset_v = hi(peak_mpreset_v, peak(vin, v({$x}.clamp), vout))

  * power-down
  let peak_mi11p_v = hi(peak_mi11p_v, peak(v({$x}.pdb), pd, v(vdd)))
  let peak_mi11n_v = hi(peak_mi11n_v, peak(v({$x}.pdb), pd, 0))
  let peak_mrearm_v = hi(peak_mrearm_v, peak(v({$x}.wait), v({$x}.pdb), v(vdd)))
  let peak_mpdin_v = hi(peak_mpdin_v, peak(vin, pd, 0))
  let peak_mpdout_v = hi(peak_mpdout_v, peak(vout, pd, 0))
  let peak_mpddummy_v = hi(peak_mpddummy_v, peak(v(xdut.xcore.dummy{$side}), pd, 0))
end

* bias cell power-down
set b = xdut.xcore
let pdb = v({$b}.xbias.pdb)
let peak_mpdp_v = peak(pdb, pd, v(vdd))
let peak_mpdn_v = peak(pdb, pd, 0)
let peak_moffi_v = peak(v(iref), pd, 0)
let peak_moffn_v = peak(v({$b}.vbn), pd, 0)
let peak_moffnr_v = peak(v({$b}.vbnr), pd, 0)
let peak_moffnc_v = peak(v({$b}.vbnc), pd, 0)
let peak_moffp_v = peak(v({$b}.vbp), pdb, v(vdd))
let peak_moffpc_v = peak(v({$b}.vbpc), pdb, v(vdd))
let peak_moffpf_v = peak(v({$b}.vbpf), pdb, v(vdd))

* release
set r = xdut.xcore.xrelease
let biasedp = v({$b}.biasedp)
let biasedn = v({$b}.biasedn)
let peak_mg1p_v = peak(v({$r}.arm), v(clk), v(vdd))
let peak_mg2p_v = peak(v({$r}.arm), biasedp, v(vdd))
let peak_mg3p_v = peak(v({$r}.arm), biasedn, v(vdd))
let peak_mg1n_v = peak(v({$r}.arm), v(clk), v({$r}.g1))
let peak_mg2n_v = peak(v({$r}.g1), biasedp, v({$r}.g2))
let peak_mg3n_v = peak(v({$r}.g2), biasedn, 0)
let peak_ma1p_v = peak(v({$r}.latch), biasedp, v(vdd))
let peak_ma2p_v = peak(v({$r}.latch), biasedn, v(vdd))
let peak_ma3p_v = peak(v({$r}.a1), v({$r}.arm), v(vdd))
let peak_ma4p_v = peak(v({$r}.latch), ready, v({$r}.a1))
let peak_ma1n_v = peak(v({$r}.latch), biasedp, v({$r}.a2))
let peak_ma2n_v = peak(v({$r}.a2), biasedn, v({$r}.a3))
let peak_ma3n_v = peak(v({$r}.a3), v({$r}.arm), 0)
let peak_ma4n_v = peak(v({$r}.a3), ready, 0)
let peak_mo1p_v = peak(ready, v({$r}.latch), v(vdd))
let peak_mo1n_v = peak(ready, v({$r}.latch), 0)

let rail_stress_v = 0
foreach name $switch_rail $shared_rail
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
  let rail_stress_v = hi(rail_stress_v, peak(v({$e}.hold_plate), v({$e}.rate_buffered), 0))
  let rail_stress_v = hi(rail_stress_v, peak(vout, v({$e}.rateb), v({$e}.hold_plate)))
  let rail_stress_v = hi(rail_stress_v, peak(v({$e}.dummy_plate), v({$e}.rate_buffered), 0))
  let rail_stress_v = hi(rail_stress_v, peak(vdummy, v({$e}.rateb), v({$e}.dummy_plate)))
end
let rail_stress_ratio = rail_stress_v / vdd_v
print stress_vgs_v stress_vgd_v stress_vds_v rail_stress_v rail_stress_ratio
foreach name $rated $switch_rail $shared_rail
  print peak_{$name}_v
end
