* Device stress probes of the driver pair

* The including deck names the supply pin vdd_pin, the reference pin iref and
* the enables en_a0 to en_b2, and runs this in a plot that has a time vector.

* Track |Vgs| and |Vds| of the thin-oxide devices, whose sources are at VSS
* ngspice has no elementwise maximum, so (a + b + |a - b|) / 2 takes it.
let thin = 0 * time
foreach node xdut.xpath_a.gp xdut.xpath_a.gn xdut.xpath_a.xp1 xdut.xpath_a.xp2 xdut.xpath_a.xp4 xdut.xpath_a.xn1 xdut.xpath_a.xn2 xdut.xpath_a.xn4
  let probe = abs(v($node))
  let thin = (thin + probe + abs(thin - probe)) / 2
end
foreach node xdut.xpath_b.gp xdut.xpath_b.gn xdut.xpath_b.xp1 xdut.xpath_b.xp2 xdut.xpath_b.xp4 xdut.xpath_b.xn1 xdut.xpath_b.xn2 xdut.xpath_b.xn4
  let probe = abs(v($node))
  let thin = (thin + probe + abs(thin - probe)) / 2
end
foreach node xdut.vb xdut.xbias.xr xdut.xbias.xf xdut.xbias.xp xdut.xbias.xs xdut.xbias.xv xdut.xbias.xrep
  let probe = abs(v($node))
  let thin = (thin + probe + abs(thin - probe)) / 2
end

* Track |Vgd| of the thin-oxide devices
foreach drain xdut.xpath_a.xp1 xdut.xpath_a.xp2 xdut.xpath_a.xp4
  let probe = abs(v(xdut.xpath_a.gp) - v($drain))
  let thin = (thin + probe + abs(thin - probe)) / 2
end
foreach drain xdut.xpath_a.xn1 xdut.xpath_a.xn2 xdut.xpath_a.xn4
  let probe = abs(v(xdut.xpath_a.gn) - v($drain))
  let thin = (thin + probe + abs(thin - probe)) / 2
end
foreach drain xdut.xpath_b.xp1 xdut.xpath_b.xp2 xdut.xpath_b.xp4
  let probe = abs(v(xdut.xpath_b.gp) - v($drain))
  let thin = (thin + probe + abs(thin - probe)) / 2
end
foreach drain xdut.xpath_b.xn1 xdut.xpath_b.xn2 xdut.xpath_b.xn4
  let probe = abs(v(xdut.xpath_b.gn) - v($drain))
  let thin = (thin + probe + abs(thin - probe)) / 2
end
foreach drain xdut.vb xdut.xbias.xf xdut.xbias.xp xdut.xbias.xs xdut.xbias.xv
  let probe = abs(v(xdut.xbias.xr) - v($drain))
  let thin = (thin + probe + abs(thin - probe)) / 2
end
let probe = abs(v(xdut.vb) - v(xdut.xbias.xrep))
let thin = (thin + probe + abs(thin - probe)) / 2

* Track |Vgs| of the thick-oxide cascodes
let thick = 0 * time
foreach source xdut.xpath_a.xp1 xdut.xpath_a.xn1
  let probe = abs(v(xdut.cg_a1) - v($source))
  let thick = (thick + probe + abs(thick - probe)) / 2
end
foreach source xdut.xpath_a.xp2 xdut.xpath_a.xn2
  let probe = abs(v(xdut.cg_a2) - v($source))
  let thick = (thick + probe + abs(thick - probe)) / 2
end
foreach source xdut.xpath_a.xp4 xdut.xpath_a.xn4
  let probe = abs(v(xdut.cg_a4) - v($source))
  let thick = (thick + probe + abs(thick - probe)) / 2
end
foreach source xdut.xpath_b.xp1 xdut.xpath_b.xn1
  let probe = abs(v(xdut.cg_b1) - v($source))
  let thick = (thick + probe + abs(thick - probe)) / 2
end
foreach source xdut.xpath_b.xp2 xdut.xpath_b.xn2
  let probe = abs(v(xdut.cg_b2) - v($source))
  let thick = (thick + probe + abs(thick - probe)) / 2
end
foreach source xdut.xpath_b.xp4 xdut.xpath_b.xn4
  let probe = abs(v(xdut.cg_b4) - v($source))
  let thick = (thick + probe + abs(thick - probe)) / 2
end

* Track |Vgs| of the thick-oxide bias devices, gate then source
let probe = abs(v(xdut.xbias.drep) - v(xdut.xbias.vsf))
let thick = (thick + probe + abs(thick - probe)) / 2
foreach source xdut.xbias.xr xdut.xbias.xf xdut.xbias.xp xdut.xbias.xs xdut.xbias.xv
  let probe = abs(v(iref) - v($source))
  let thick = (thick + probe + abs(thick - probe)) / 2
end
foreach gate xdut.xbias.pr xdut.xbias.vpc
  let probe = abs(v($gate) - v(vdd_pin))
  let thick = (thick + probe + abs(thick - probe)) / 2
end
foreach source xdut.xbias.prm xdut.xbias.ppm xdut.xbias.psm
  let probe = abs(v(xdut.xbias.vpc) - v($source))
  let thick = (thick + probe + abs(thick - probe)) / 2
end
let probe = abs(v(xdut.vcasc) - v(xdut.xbias.xrep))
let thick = (thick + probe + abs(thick - probe)) / 2
let probe = abs(v(xdut.xbias.s1))
let thick = (thick + probe + abs(thick - probe)) / 2
let probe = abs(v(xdut.xbias.vfg) - v(xdut.vcasc))
let thick = (thick + probe + abs(thick - probe)) / 2
let probe = abs(v(xdut.xbias.vfg) - v(xdut.vcg))
let thick = (thick + probe + abs(thick - probe)) / 2

* Track |Vgs| of the thick-oxide enable drivers
foreach node en_a0 en_a1 en_a2 en_b0 en_b1 en_b2
  let probe = abs(v($node))
  let thick = (thick + probe + abs(thick - probe)) / 2
  let probe = abs(v($node) - v(vdd_pin))
  let thick = (thick + probe + abs(thick - probe)) / 2
end
foreach node xdut.xen_a0.enb xdut.xen_a1.enb xdut.xen_a2.enb xdut.xen_b0.enb xdut.xen_b1.enb xdut.xen_b2.enb
  let probe = abs(v($node))
  let thick = (thick + probe + abs(thick - probe)) / 2
  let probe = abs(v($node) - v(xdut.vcg))
  let thick = (thick + probe + abs(thick - probe)) / 2
end
