# Bias of the driver pair

The bias makes three voltages for both paths from the 100 uA that enters at IREF: VB for the input gates, VCASC for the replica's cascode, and VCG, the rail of the enable drivers and so the gate voltage of every enabled cascode. Its standing current flows in VDD and counts in the supply-current row. The sizes below are those that `design/sizing.tcl` writes into `design/params.tcl`.

## Reference and mirrors

IREF is sunk by a cascoded NMOS mirror, four thin-oxide fingers of 2/1 um under four thick-oxide fingers of 2/0.5 um, 25 uA each. Its copies have the same cascode, with its gate on IREF. They sink the feed of the PMOS mirror (50 uA), the VPC branch (25 uA), the drain shift of the matched follower (25 uA) and the VCG follower's current (100 uA). The VB follower's sink (100 uA) is the only copy without a cascode, because its drain sits at VB and its current sets no figure. It keeps 0.45 V or more over its Vdsat.

The PMOS mirror copies the feed from VDD with a low-voltage cascode on every copy. Its fingers are 10/1 um at 2.1 uA, and each copy has as many cascode fingers as mirror fingers. The mirror fingers take their gate from the drain of the reference's cascode (a wide-swing mirror). The cascode gates sit at VPC, made by a diode of its own, one finger of 7/1 um at 25 uA, which is 17 times the current density of the mirror fingers. Nine times was too little in the block. The fingers run in weak inversion, where the diode's extra Vsg grows slowly with density, and the cascodes' body in the shared n-well takes 60 mV to 90 mV of the mirror finger's Vds, so at nine times the mirror fingers kept only 0.07 V over Vdsat. At 17 times they keep 0.115 V or more at the five points below. A cascoded copy then needs about 0.43 V under VDD at ss with -40 C and about 0.54 V at ss with 85 C. These are the sizing's estimates, which read 30 mV to 50 mV high against the block.

| Copy | Fingers | Current | Feeds |
| --- | --- | --- | --- |
| reference | 24 | 50 uA | the sink copy, and the gate PR of every mirror finger |
| replica | 129 | 269 uA | two input fingers under a thick cascode at VCASC, which set VB and with it the quiescent current of every side |
| stack | 36 | 75 uA | the matched follower and its drain shift, then the stack that sets VCASC |

The stack's copy only sets VCASC, which the replica and the segments both follow, so its current sets no figure by itself. It is cascoded all the same, and it keeps its headroom at ss with -40 C and 3.0 V, where its drain sits highest.

## VB loop

The replica is two input fingers of 6/0.15 um under two cascode fingers of 8/0.5 um with their gate at VCASC. A thick-oxide follower of four 4/0.5 um fingers from the replica drain drives VB through a level-shift resistor of 3.7 kOhm, bypassed by 3.4 pF, which closes the loop. The loop is compensated at the replica drain with 7.9 pF, and the stability bench probes it (`bias_pm_deg`).

The level shift puts the replica drain as high as the replica's cascoded copy allows at ss with -40 C and 3.0 V, where VB and the follower's Vgs are highest, and at ss with 85 C, where the copy's Vdsat are largest. The sizing puts the replica drain at 2.29 V at tt and 2.57 V at ss with -40 C. The segments' cascodes have VDD at their drains and the replica's about 1 V less, so their DIBL holds the segments' VX about 25 mV over the replica's (24 mV at tt) and their current about 2 % over the mirror's ratio. The replica's copy is therefore made 2 % smaller, 129 fingers where the ratio of 2.75 times IREF would give 132. With that, the quiescent current of a side stays within 2.2 % of 77 times IREF at the five points. Counted from the finger numbers alone, the ratio is 75.25, and the side current is 0.1 % to 3.7 % over that.

## VCASC and VX

VCASC is made by a stack from VSS that carries the stack copy's 50 uA: one thick-oxide diode finger of 1.2/1 um (`nfet_g5v0d10v5`, source and body at VSS), then a poly resistor of 1.72 kOhm (l 0.77 um) up to VCASC. The matched follower feeds the stack from above. VCASC drives gates only, the replica's cascode and, through the VCG follower, every enabled cascode, so VX of the replica and of the segments is VCASC less the Vgs of an 8/0.5 um cascode finger at its quiescent current.

The diode runs at about five times the current per square of the cascodes, so VX is the resistor's drop plus the difference of two overdrives of the same device. That difference grows as the mobility falls, by about 1.2 mV/K, while the threshold voltages and their temperature coefficients cancel. VX therefore falls when cold, where the gain and with it the current at the 1 dB drive are highest, and rises when hot, where op1db is lowest. At a length of 1 um the difference also holds over process (VX within 18 mV over tt, ss and ff at each temperature and supply), where a 0.5/0.5 um diode at the same density put VX about 0.1 V lower at ff than at ss, because the corner shift of its threshold grows at narrow widths.

| Point | tt, 27 C | tt, -40 C | tt, 85 C | ss, 85 C | ss, -40 C | ff, -40 C | ff, 85 C |
| --- | --- | --- | --- | --- | --- | --- | --- |
| VX of the segments | 0.653 V | 0.569 V | 0.725 V | 0.725 V | 0.566 V | 0.572 V | 0.708 V |

The table gives the operating point of the block schematic at each corner's supply (3.3 V at tt, 3.0 V at ss, 3.6 V at ff, and 3.0 V at ff with 85 C). VX moves 6.4 mV for 1 % of stack current, because the diode is strongly inverted, so an error of IREF moves VX as well as the quiescent current. The diode's Vgs has a sigma of 8.7 mV over 40 mismatch samples at tt, and it moves VX of both paths together, so the imbalance rows do not see it.

## VCG rail

VCG comes from a source follower from VDD, and its gate VFG sits on the stack above VCASC through a matched follower. The VCG follower has 68 fingers at 100 uA, and the matched follower 34 fingers at the stack's 50 uA, so both run at 0.29 uA/um. Both are native thick-oxide NMOS devices (`sky130_fd_pr__nfet_05v0_nvt`) with fingers of 5/1.5 um, each in its own isolated p-well with its body at its source, which the layout has yet to draw. The kit's shortest native length is 0.9 um. At 1 um the model puts the device in a bin whose DIBL moves its Vgs by 13 mV between 0.3 V and 1.6 V of Vds, which would hold VCG that much over VCASC. At 1.5 um it moves by 1.4 mV. Their Vgs at 0.3 uA/um is 0.11 V to 0.26 V over the corners and -40 C to 85 C, against 0.72 V to 0.95 V for `nfet_g5v0d10v5`, so VFG sits about 0.2 V over VCASC instead of 0.9 V.

A native device run as a diode fails its own headroom. Its threshold is near zero, so its Vds, which equals its Vgs, falls under its Vdsat when warm (0.11 V against 0.11 V at ff with 85 C). The matched follower's drain VFD therefore sits 0.15 V over its gate, through 6 kOhm from VFD to VFG and a sink copy of 25 uA from VFG, and the stack's copy carries these 25 uA as well. The matched follower then keeps 0.12 V over its Vdsat at ff with 85 C and 3.0 V, and its Vds is nearer the VCG follower's. VCG sits 1.2 mV over VCASC at tt and 1.5 mV over it at tt with 3.6 V.

The follower sources the charge of a CG line with a current that grows steeply with its Vgs, so the rail has no loop and needs no phase-margin row. The reservoir is at least 45 times the largest CG line and large enough for two weight-4 lines switching at once with 90 mV of charge sharing at the highest VCG, that of ss with 85 C (1.97 V), since the droop grows with VCG. It is 100 pF, 45.4 times the largest line, and the modes bench reads a droop of 68.3 mV at ss for a code change from 3 to 4 with both paths on.

## Start-up

Without IREF the stack carries no current, so VCASC and VFG stay near VSS. A native device still conducts at zero Vgs. A finger of 5/1.5 um with 3.6 V across it leaks 0.03 nA/um to 34 nA/um over the corners and -40 C to 85 C (single-device runs), so the VCG follower may charge the reservoir by up to about 0.2 V in the 2 us of the late-IREF case, and by less as its Vgs turns negative. The start-up bench does not read VCG before IREF arrives. When IREF arrives late, VB overshoots its settled value by 0.08 V at tt and 0.10 V at ff, and no thin-oxide device sees more than 0.95 V over the power-up at tt, ss and ff.

## Headroom

Every bias device keeps at least 100 mV of Vds above its Vdsat at tt, ss and ff, at ss with -40 C and 3.0 V and at ff with 85 C and 3.0 V. The row bias_headroom prints the least margin of every bias device from the operating point of the ac bench. The least margins are 0.133 V at tt, 0.144 V at ss, 0.117 V at ff, 0.115 V at ss with -40 C and 0.120 V at ff with 85 C. The PMOS mirror fingers are the tightest at tt, ss, ff and ss with -40 C, and the matched follower at ff with 85 C. The stack copy keeps 0.18 V under the most that its drain may reach at ss with 85 C, by the sizing's estimate, where VCASC is now highest.

## Standing current

The bias draws the feed of the PMOS mirror (50 uA), the VPC branch (25 uA), the replica's copy (269 uA), the stack's copy (75 uA), the VCG follower (100 uA) and the VB follower (100 uA), 619 uA in all. IREF itself comes from its own pin. Half of the total, 0.31 mA, counts in each path's supply current.

## Operating point

VX sets the class-AB trade between op1db and the path current at the 1 dB drive. op1db is lowest hot at ss, and the current is highest cold at tt and warm at ff, each at 3.6 V. The sizing lowers VX from the highest that the bias can hold until op1db at ss would fall under 8.7 dBm, with the current estimated at tt, ss, ff and tt at -40 C, and stops at 0.65 V at tt. In compression runs, 20 mV of VX moved the current by about 0.4 mA and op1db at ss by about 0.2 dB.

| Figure at the 1 dB drive | Worst | Where | Target |
| --- | --- | --- | --- |
| op1db into 100 ohm | 8.98 dBm | ss, 85 C, 3.0 V | 8.7 dBm |
| op1db into 100 ohm, crossings | 8.82 dBm | ss, 85 C, 3.0 V, low R and C | 8.7 dBm |
| path current | 23.83 mA | tt, -40 C, 3.6 V | 24.0 mA |
| path current, crossings | 24.14 mA | ff, 27 C, 3.6 V | 24.0 mA |

The first and third lines come from `signoff run signoff/driver_pair.toml`, which holds tt, ss and ff, tt at 3.0 V and 3.6 V, and tt and ss at -40 C. The crossings are single compression runs outside CI of tt, ss and ff at -40 C, 27 C and 85 C with 3.0 V, 3.3 V and 3.6 V, of sf and fs at 27 C with 3.0 V and 3.6 V, of ss at 85 C and -40 C with low R and C and of ff at -40 C and 85 C with high R and C. Every one of them holds op1db at 8.82 dBm or more and the path current at 24.14 mA or less, so no row fails there. The current at ff and at sf with 27 C and 3.6 V (24.14 and 24.12 mA) misses the 1 mA margin by up to 0.14 mA.
