# Driver pair sizes

# Written by design/sizing.tcl -output-pf 0.1272 -array 6,56,8,137.5 from unit_finger.tsv. Path A and
# path B keep their own entries, so a change to one path reaches that path alone.
# A unit is two input fingers under two cascode fingers, and each segment
# weight maps to its units per side. Voltages are the tt design values, IREF
# is in A, ratio is a side's quiescent current over IREF, and branches is the
# bias current drawn from VDD in units of IREF.
set params {
    path_a {
        input    {device nfet_01v8 w 6 l 0.15}
        cascode  {device nfet_g5v0d10v5 w 8 l 0.5}
        segments {1 4 2 8 4 16}
        coupling {w 28 l 28 count 3}
        bias_resistor {device res_high_po_0p35 l 5.07}
        cg_decap {1 {w 14 l 14 count 1} 2 {w 19 l 19 count 1} 4 {w 27 l 27 count 1}}
    }
    path_b {
        input    {device nfet_01v8 w 6 l 0.15}
        cascode  {device nfet_g5v0d10v5 w 8 l 0.5}
        segments {1 4 2 8 4 16}
        coupling {w 28 l 28 count 3}
        bias_resistor {device res_high_po_0p35 l 5.07}
        cg_decap {1 {w 14 l 14 count 1} 2 {w 19 l 19 count 1} 4 {w 27 l 27 count 1}}
    }
    bias {
        vb 0.822
        vx 0.65
        vcasc 1.837
        vcg 1.837
        iref 100e-6
        ratio 77
        branches 6.188
        replica {input {device nfet_01v8 w 6 l 0.15} cascode {device nfet_g5v0d10v5 w 8 l 0.5} fingers 2}
        vb_follower {device nfet_g5v0d10v5 w 4 l 0.5 fingers 4}
        level_shift {resistor {device res_high_po_0p35 l 2.76} bypass {w 29 l 29 count 2}}
        stack {diode {device nfet_g5v0d10v5 w 1.2 l 1 fingers 1} resistor {device res_high_po_0p35 l 0.77}}
        followers {device nfet_05v0_nvt w 5 l 1.5 matched 34 vcg 68 drain_shift {device res_high_po_0p35 l 5.07}}
        sink {input {device nfet_01v8 w 2 l 1} cascode {device nfet_g5v0d10v5 w 2 l 0.5} reference 4 feed 2 vpc 1 shift 1 vcg 4 vb 4}
        source {device pfet_g5v0d10v5 w 10 l 1 reference 24 replica 129 stack 36}
        vpc {device pfet_g5v0d10v5 w 7 l 1 fingers 1}
        compensation {w 28 l 28 count 5}
        vb_decap {w 23 l 23 count 1}
        vcasc_decap {w 23 l 23 count 2}
        vfg_decap {w 23 l 23 count 2}
        reservoir {w 30 l 30 count 55}
    }
    enable {
        1 {wn 5 wp 5 l 0.5 first {2 2} output {2 4}}
        2 {wn 5 wp 5 l 0.5 first {2 2} output {2 8}}
        4 {wn 5 wp 5 l 0.5 first {2 4} output {4 16}}
    }
    load {output_pf 0.1272 c200_pf 2.5254 c100_pf 5.1780}
}
