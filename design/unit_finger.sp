Unit fingers of the driver pair

* Corner lines, rewritten by design/sizing.tcl for each corner
* The model file named here is a placeholder. The sizing script puts the kit's
* combined sky130.lib.spice under PDK_ROOT in its place, so run the deck only
* through tclsh design/sizing.tcl -measure.
.lib sky130.lib.spice tt
.temp 27
.param vdd=3.3

* Junction sizes follow design/schematic.tcl for the same finger: the mean finger
* of a segment for the input and cascode fingers, and a finger inside a row for
* the others.

* Input fingers, drain at 0.4 V (a), 0.6 V (b), 0.8 V (c) and 1.1 V (d)
XI2A di2a gi2a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=1.57 pd=2.28 ps=3.57
XI2B di2b gi2b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=1.57 pd=2.28 ps=3.57
XI2C di2c gi2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=1.57 pd=2.28 ps=3.57
XI2D di2d gi2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=1.57 pd=2.28 ps=3.57
XI3A di3a gi3a 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=2.355 pd=3.28 ps=4.57
XI3B di3b gi3b 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=2.355 pd=3.28 ps=4.57
XI3C di3c gi3c 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=2.355 pd=3.28 ps=4.57
XI3D di3d gi3d 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=2.355 pd=3.28 ps=4.57
XI4A di4a gi4a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=3.14 pd=4.28 ps=5.57
XI4B di4b gi4b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=3.14 pd=4.28 ps=5.57
XI4C di4c gi4c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=3.14 pd=4.28 ps=5.57
XI4D di4d gi4d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=3.14 pd=4.28 ps=5.57
XI6A di6a gi6a 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.84 as=4.71 pd=6.28 ps=7.57
XI6B di6b gi6b 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.84 as=4.71 pd=6.28 ps=7.57
XI6C di6c gi6c 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.84 as=4.71 pd=6.28 ps=7.57
XI6D di6d gi6d 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.84 as=4.71 pd=6.28 ps=7.57
VMGI2A gin gi2a 0
VMGI2B gin gi2b 0
VMGI2C gin gi2c 0
VMGI2D gin gi2d 0
VMGI3A gin gi3a 0
VMGI3B gin gi3b 0
VMGI3C gin gi3c 0
VMGI3D gin gi3d 0
VMGI4A gin gi4a 0
VMGI4B gin gi4b 0
VMGI4C gin gi4c 0
VMGI4D gin gi4d 0
VMGI6A gin gi6a 0
VMGI6B gin gi6b 0
VMGI6C gin gi6c 0
VMGI6D gin gi6d 0
VMDI2A xa di2a 0
VMDI2B xb di2b 0
VMDI2C xc di2c 0
VMDI2D xd di2d 0
VMDI3A xa di3a 0
VMDI3B xb di3b 0
VMDI3C xc di3c 0
VMDI3D xd di3d 0
VMDI4A xa di4a 0
VMDI4B xb di4b 0
VMDI4C xc di4c 0
VMDI4D xd di4d 0
VMDI6A xa di6a 0
VMDI6B xb di6b 0
VMDI6C xc di6c 0
VMDI6D xd di6d 0
VGIN gin 0 0
VXA xa 0 0.4
VXB xb 0 0.6
VXC xc 0 0.8
VXD xd 0 1.1

* Cascode fingers, source at 0.6 V (a), 0.8 V (b) and 1.1 V (c), bulk at ground, drain at the supply
XC4A dc4a gc4a sc4a 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.44 as=0.56 pd=6.72 ps=4.28
XC4B dc4b gc4b sc4b 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.44 as=0.56 pd=6.72 ps=4.28
XC4C dc4c gc4c sc4c 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.44 as=0.56 pd=6.72 ps=4.28
XC6A dc6a gc6a sc6a 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=2.16 as=0.84 pd=9.72 ps=6.28
XC6B dc6b gc6b sc6b 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=2.16 as=0.84 pd=9.72 ps=6.28
XC6C dc6c gc6c sc6c 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=2.16 as=0.84 pd=9.72 ps=6.28
XC8A dc8a gc8a sc8a 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.88 as=1.12 pd=12.72 ps=8.28
XC8B dc8b gc8b sc8b 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.88 as=1.12 pd=12.72 ps=8.28
XC8C dc8c gc8c sc8c 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.88 as=1.12 pd=12.72 ps=8.28
VMGC4A gca gc4a 0
VMGC4B gcb gc4b 0
VMGC4C gcc gc4c 0
VMGC6A gca gc6a 0
VMGC6B gcb gc6b 0
VMGC6C gcc gc6c 0
VMGC8A gca gc8a 0
VMGC8B gcb gc8b 0
VMGC8C gcc gc8c 0
VMDC4A dtop dc4a 0
VMDC4B dtop dc4b 0
VMDC4C dtop dc4c 0
VMDC6A dtop dc6a 0
VMDC6B dtop dc6b 0
VMDC6C dtop dc6c 0
VMDC8A dtop dc8a 0
VMDC8B dtop dc8b 0
VMDC8C dtop dc8c 0
VMSC4A sa sc4a 0
VMSC4B sb sc4b 0
VMSC4C sc sc4c 0
VMSC6A sa sc6a 0
VMSC6B sb sc6b 0
VMSC6C sc sc6c 0
VMSC8A sa sc8a 0
VMSC8B sb sc8b 0
VMSC8C sc sc8c 0
VSA sa 0 0.6
VSB sb 0 0.8
VSC sc 0 1.1
VGCA gca 0 0.6
VGCB gcb 0 0.8
VGCC gcc 0 1.1
VTOP dtop 0 {vdd}

* Native follower finger in its own p-well, bulk on the source at 2.0 V
XF10 df10 gf10 sf sf sky130_fd_pr__nfet_05v0_nvt w=10 l=1.5 ad=1.4 as=1.4 pd=10.28 ps=10.28
VMGF10 gf gf10 0
VMDF10 dtop df10 0
VGF gf 0 2.0
VSF sf 0 2.0

* Enable driver switches, 50 mV across the channel
XU10 du10 gu10 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.4 as=1.4 pd=10.28 ps=10.28
XD10 dd10 gd10 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.4 as=1.4 pd=10.28 ps=10.28
VMGU10 gu gu10 0
VMGD10 gd gd10 0
VMDU10 du du10 0
VMDD10 dn dd10 0
VGU gu 0 0
VGD gd 0 0
VDU du 0 -0.05
VDN dn 0 0.05

* Mirror fingers, drain held at the gate voltage as in a diode
XP10 dp10 gp10 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=1.4 as=1.4 pd=10.28 ps=10.28
XN2 dn2 gn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
VMGP10 gp gp10 0
VMGN2 gm gn2 0
VMDP10 dp dp10 0
VMDN2 dm dn2 0
VGP gp 0 0
VGM gm 0 0
VDP dp 0 0
VDM dm 0 0

* Stack diode finger, drain held at the gate voltage
XS12 ds12 gs12 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.168 as=0.168 pd=1.48 ps=1.48
VMGS12 gst gs12 0
VMDS12 dst ds12 0
VGST gst 0 0
VDST dst 0 0

.control
set num_threads=1
let omega = 2*pi*1e6

* Step every gate over 61 points
let step = 0
repeat 61
  let vin = 0.025*const.step
  let vcas = 0.6 + 0.025*const.step
  let vfol = -0.3 + 0.025*const.step
  let vup = 0.05*const.step
  let vdown = 0.06*const.step
  let vmp = 0.5 + 0.03*const.step
  let vmn = 0.3 + 0.02*const.step
  let vst = 0.6 + 0.03*const.step
  alter vgin dc = vin
  alter vgca dc = 0.6 + vcas
  alter vgcb dc = 0.8 + vcas
  alter vgcc dc = 1.1 + vcas
  alter vgf dc = 2.0 + vfol
  alter vgu dc = -vup
  alter vgd dc = vdown
  alter vgp dc = -vmp
  alter vdp dc = -vmp
  alter vgm dc = vmn
  alter vdm dc = vmn
  alter vgst dc = vst
  alter vdst dc = vst

  * Drive the gates for Cgg
  alter @vgin[acmag] = 1
  alter @vgca[acmag] = 1
  alter @vgcb[acmag] = 1
  alter @vgcc[acmag] = 1
  alter @vgf[acmag] = 1
  alter @vgu[acmag] = 1
  alter @vgd[acmag] = 1
  alter @vgp[acmag] = 1
  alter @vgm[acmag] = 1
  alter @vgst[acmag] = 1
  alter @vxa[acmag] = 0
  alter @vxb[acmag] = 0
  alter @vxc[acmag] = 0
  alter @vxd[acmag] = 0
  alter @vtop[acmag] = 0
  alter @vdu[acmag] = 0
  alter @vdn[acmag] = 0
  alter @vdp[acmag] = 0
  alter @vdm[acmag] = 0
  alter @vdst[acmag] = 0
  ac lin 1 1e6 1e6
  set gates = $curplot
  foreach inst i2a i2b i2c i2d i3a i3b i3c i3d i4a i4b i4c i4d i6a i6b i6c i6d c4a c4b c4c c6a c6b c6c c8a c8b c8c f10 u10 d10 p10 n2 s12
    let cgg{$inst} = 1e15*abs(imag(i(vmg{$inst})))/const.omega
  end

  * Drive the cascode sources for Css, the load that the intermediate node sees
  alter @vgin[acmag] = 0
  alter @vgca[acmag] = 0
  alter @vgcb[acmag] = 0
  alter @vgcc[acmag] = 0
  alter @vgf[acmag] = 0
  alter @vgu[acmag] = 0
  alter @vgd[acmag] = 0
  alter @vgp[acmag] = 0
  alter @vgm[acmag] = 0
  alter @vgst[acmag] = 0
  alter @vsa[acmag] = 1
  alter @vsb[acmag] = 1
  alter @vsc[acmag] = 1
  ac lin 1 1e6 1e6
  set sources = $curplot
  foreach inst c4a c4b c4c c6a c6b c6c c8a c8b c8c
    let css{$inst} = 1e15*abs(imag(i(vms{$inst})))/const.omega
  end
  alter @vsa[acmag] = 0
  alter @vsb[acmag] = 0
  alter @vsc[acmag] = 0

  * Drive the drains for Cgd and Cdd
  alter @vgin[acmag] = 0
  alter @vgca[acmag] = 0
  alter @vgcb[acmag] = 0
  alter @vgcc[acmag] = 0
  alter @vgf[acmag] = 0
  alter @vgu[acmag] = 0
  alter @vgd[acmag] = 0
  alter @vgp[acmag] = 0
  alter @vgm[acmag] = 0
  alter @vgst[acmag] = 0
  alter @vxa[acmag] = 1
  alter @vxb[acmag] = 1
  alter @vxc[acmag] = 1
  alter @vxd[acmag] = 1
  alter @vtop[acmag] = 1
  alter @vdu[acmag] = 1
  alter @vdn[acmag] = 1
  alter @vdp[acmag] = 1
  alter @vdm[acmag] = 1
  alter @vdst[acmag] = 1
  ac lin 1 1e6 1e6
  foreach inst i2a i2b i2c i2d i3a i3b i3c i3d i4a i4b i4c i4d i6a i6b i6c i6d c4a c4b c4c c6a c6b c6c c8a c8b c8c f10 u10 d10 p10 n2 s12
    let cgd{$inst} = 1e15*abs(imag(i(vmg{$inst})))/const.omega
    let cgs{$inst} = {$gates}.cgg{$inst} - cgd{$inst}
    let cdd{$inst} = 1e15*abs(imag(i(vmd{$inst})))/const.omega
  end
  foreach inst c4a c4b c4c c6a c6b c6c c8a c8b c8c
    let css{$inst} = {$sources}.css{$inst}
  end

  * Read the operating point of every finger
  foreach inst i2a i2b i2c i2d i3a i3b i3c i3d i4a i4b i4c i4d i6a i6b i6c i6d n2
    let id{$inst} = 1e6*@m.x{$inst}.msky130_fd_pr__nfet_01v8[id]
    let gm{$inst} = 1e6*@m.x{$inst}.msky130_fd_pr__nfet_01v8[gm]
    let gds{$inst} = 1e6*@m.x{$inst}.msky130_fd_pr__nfet_01v8[gds]
  end
  foreach inst c4a c4b c4c c6a c6b c6c c8a c8b c8c d10 s12
    let id{$inst} = 1e6*@m.x{$inst}.msky130_fd_pr__nfet_g5v0d10v5[id]
    let gm{$inst} = 1e6*@m.x{$inst}.msky130_fd_pr__nfet_g5v0d10v5[gm]
    let gds{$inst} = 1e6*@m.x{$inst}.msky130_fd_pr__nfet_g5v0d10v5[gds]
  end
  let idf10 = 1e6*@m.xf10.msky130_fd_pr__nfet_05v0_nvt[id]
  let gmf10 = 1e6*@m.xf10.msky130_fd_pr__nfet_05v0_nvt[gm]
  let gdsf10 = 1e6*@m.xf10.msky130_fd_pr__nfet_05v0_nvt[gds]
  foreach inst u10 p10
    let id{$inst} = -1e6*@m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[id]
    let gm{$inst} = 1e6*@m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[gm]
    let gds{$inst} = 1e6*@m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[gds]
  end

  * Print one row per finger
  let vgs_in = {$gates}.vin
  let vgs_cas = {$gates}.vcas
  let vgs_fol = {$gates}.vfol
  let vgs_up = -{$gates}.vup
  let vgs_down = {$gates}.vdown
  let vgs_mp = -{$gates}.vmp
  let vgs_mn = {$gates}.vmn
  let vgs_st = {$gates}.vst
  let vds_cas_a = @vtop[dc] - 0.6
  let vds_cas_b = @vtop[dc] - 0.8
  let vds_cas_c = @vtop[dc] - 1.1
  let vds_fol = @vtop[dc] - 2.0
  echo row input 2 0.15 0.4 0 $&vgs_in $&idi2a $&gmi2a $&gdsi2a $&cgsi2a $&cgdi2a $&cddi2a 0
  echo row input 2 0.15 0.6 0 $&vgs_in $&idi2b $&gmi2b $&gdsi2b $&cgsi2b $&cgdi2b $&cddi2b 0
  echo row input 2 0.15 0.8 0 $&vgs_in $&idi2c $&gmi2c $&gdsi2c $&cgsi2c $&cgdi2c $&cddi2c 0
  echo row input 2 0.15 1.1 0 $&vgs_in $&idi2d $&gmi2d $&gdsi2d $&cgsi2d $&cgdi2d $&cddi2d 0
  echo row input 3 0.15 0.4 0 $&vgs_in $&idi3a $&gmi3a $&gdsi3a $&cgsi3a $&cgdi3a $&cddi3a 0
  echo row input 3 0.15 0.6 0 $&vgs_in $&idi3b $&gmi3b $&gdsi3b $&cgsi3b $&cgdi3b $&cddi3b 0
  echo row input 3 0.15 0.8 0 $&vgs_in $&idi3c $&gmi3c $&gdsi3c $&cgsi3c $&cgdi3c $&cddi3c 0
  echo row input 3 0.15 1.1 0 $&vgs_in $&idi3d $&gmi3d $&gdsi3d $&cgsi3d $&cgdi3d $&cddi3d 0
  echo row input 4 0.15 0.4 0 $&vgs_in $&idi4a $&gmi4a $&gdsi4a $&cgsi4a $&cgdi4a $&cddi4a 0
  echo row input 4 0.15 0.6 0 $&vgs_in $&idi4b $&gmi4b $&gdsi4b $&cgsi4b $&cgdi4b $&cddi4b 0
  echo row input 4 0.15 0.8 0 $&vgs_in $&idi4c $&gmi4c $&gdsi4c $&cgsi4c $&cgdi4c $&cddi4c 0
  echo row input 4 0.15 1.1 0 $&vgs_in $&idi4d $&gmi4d $&gdsi4d $&cgsi4d $&cgdi4d $&cddi4d 0
  echo row input 6 0.15 0.4 0 $&vgs_in $&idi6a $&gmi6a $&gdsi6a $&cgsi6a $&cgdi6a $&cddi6a 0
  echo row input 6 0.15 0.6 0 $&vgs_in $&idi6b $&gmi6b $&gdsi6b $&cgsi6b $&cgdi6b $&cddi6b 0
  echo row input 6 0.15 0.8 0 $&vgs_in $&idi6c $&gmi6c $&gdsi6c $&cgsi6c $&cgdi6c $&cddi6c 0
  echo row input 6 0.15 1.1 0 $&vgs_in $&idi6d $&gmi6d $&gdsi6d $&cgsi6d $&cgdi6d $&cddi6d 0
  echo row cascode 4 0.5 $&vds_cas_a 0.6 $&vgs_cas $&idc4a $&gmc4a $&gdsc4a $&cgsc4a $&cgdc4a $&cddc4a $&cssc4a
  echo row cascode 4 0.5 $&vds_cas_b 0.8 $&vgs_cas $&idc4b $&gmc4b $&gdsc4b $&cgsc4b $&cgdc4b $&cddc4b $&cssc4b
  echo row cascode 4 0.5 $&vds_cas_c 1.1 $&vgs_cas $&idc4c $&gmc4c $&gdsc4c $&cgsc4c $&cgdc4c $&cddc4c $&cssc4c
  echo row cascode 6 0.5 $&vds_cas_a 0.6 $&vgs_cas $&idc6a $&gmc6a $&gdsc6a $&cgsc6a $&cgdc6a $&cddc6a $&cssc6a
  echo row cascode 6 0.5 $&vds_cas_b 0.8 $&vgs_cas $&idc6b $&gmc6b $&gdsc6b $&cgsc6b $&cgdc6b $&cddc6b $&cssc6b
  echo row cascode 6 0.5 $&vds_cas_c 1.1 $&vgs_cas $&idc6c $&gmc6c $&gdsc6c $&cgsc6c $&cgdc6c $&cddc6c $&cssc6c
  echo row cascode 8 0.5 $&vds_cas_a 0.6 $&vgs_cas $&idc8a $&gmc8a $&gdsc8a $&cgsc8a $&cgdc8a $&cddc8a $&cssc8a
  echo row cascode 8 0.5 $&vds_cas_b 0.8 $&vgs_cas $&idc8b $&gmc8b $&gdsc8b $&cgsc8b $&cgdc8b $&cddc8b $&cssc8b
  echo row cascode 8 0.5 $&vds_cas_c 1.1 $&vgs_cas $&idc8c $&gmc8c $&gdsc8c $&cgsc8c $&cgdc8c $&cddc8c $&cssc8c
  echo row follower 10 1.5 $&vds_fol 0 $&vgs_fol $&idf10 $&gmf10 $&gdsf10 $&cgsf10 $&cgdf10 $&cddf10 0
  echo row pullup 10 0.5 -0.05 0 $&vgs_up $&idu10 $&gmu10 $&gdsu10 $&cgsu10 $&cgdu10 $&cddu10 0
  echo row pulldown 10 0.5 0.05 0 $&vgs_down $&idd10 $&gmd10 $&gdsd10 $&cgsd10 $&cgdd10 $&cddd10 0
  echo row mirror_p 10 1 $&vgs_mp 0 $&vgs_mp $&idp10 $&gmp10 $&gdsp10 $&cgsp10 $&cgdp10 $&cddp10 0
  echo row mirror_n 2 1 $&vgs_mn 0 $&vgs_mn $&idn2 $&gmn2 $&gdsn2 $&cgsn2 $&cgdn2 $&cddn2 0
  echo row stack 1.2 1 $&vgs_st 0 $&vgs_st $&ids12 $&gms12 $&gdss12 $&cgss12 $&cgds12 $&cdds12 0
  let const.step = const.step + 1
end
.endc
.end
