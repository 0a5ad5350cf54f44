* nodes of the stress figures, saved before the transient
save v(vdd) v(clk) v(pd) v(rate) v(ready) v(iref) v(outp) v(outn) v(xdut.bufp) v(xdut.bufn)
save v(xdut.xcore.vbn) v(xdut.xcore.vbnr) v(xdut.xcore.vbnc)
save v(xdut.xcore.vbp) v(xdut.xcore.vbpc) v(xdut.xcore.vbpf) v(xdut.xcore.xbias.pdb)
save v(xdut.xcore.biasedp) v(xdut.xcore.biasedn)
foreach node arm g1 g2 latch a1 a2 a3
  save v(xdut.xcore.xrelease.{$node})
end
foreach side p n
  set x = xdut.xcore.xsw{$side}
  save v({$x}.clkb) v({$x}.clka) v({$x}.nor1) v({$x}.track) v({$x}.nor2) v({$x}.hold)
  save v({$x}.ckb) v({$x}.ck) v({$x}.ckd) v({$x}.trackd) v({$x}.holdb) v({$x}.holdc)
  save v({$x}.holdd) v({$x}.dummyd) v({$x}.top) v({$x}.boost) v({$x}.pgate) v({$x}.bot)
  save v({$x}.dis) v({$x}.nand) v({$x}.wait) v({$x}.clamp) v({$x}.clampq)
  save v({$x}.sink) v({$x}.pst) v({$x}.lift) v({$x}.pdb) v(xdut.xcore.dummy{$side})
  save v({$x}.holdn) v({$x}.readyb) v({$x}.nor3)
  save v({$x}.charge_gate) v({$x}.charge_pull) v({$x}.floor) v({$x}.cancel_b) v({$x}.cancel)
end
foreach side p n
  set e = xdut.xcore.xextra{$side}
  save v({$e}.rateb) v({$e}.rate_buffered) v({$e}.hold_plate) v({$e}.dummy_plate)
end
