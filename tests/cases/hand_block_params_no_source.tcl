# Driver pair sizes of the hand check cases

# IREF is in A. The mirrors are given in fingers.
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
        vb 0.818
        vx 0.72
        vcasc 1.921
        vcg 1.921
        iref 100e-6
        ratio 77
        branches 6.25
        replica {input {device nfet_01v8 w 6 l 0.15} cascode {device nfet_g5v0d10v5 w 8 l 0.5} fingers 2}
        vb_follower {device nfet_g5v0d10v5 w 4 l 0.5 fingers 4}
        level_shift {resistor {device res_high_po_0p35 l 2.06} bypass {w 29 l 29 count 2}}
        stack {diode_fingers 1 resistor {device res_high_po_0p35 l 1.02} cascode_fingers 1}
        followers {device nfet_g5v0d10v5 w 5 l 1 matched 34 vcg 68}
        sink {input {device nfet_01v8 w 2 l 1} cascode {device nfet_g5v0d10v5 w 2 l 0.5} reference 4 feed 4 vcg 4 vb 4}
        compensation {w 28 l 28 count 5}
        vb_decap {w 23 l 23 count 1}
        vcasc_decap {w 23 l 23 count 2}
        vfg_decap {w 28 l 28 count 2}
        reservoir {w 30 l 30 count 45}
    }
    enable {
        1 {wn 5 wp 5 l 0.5 first {2 2} output {2 4}}
        2 {wn 5 wp 5 l 0.5 first {2 2} output {2 8}}
        4 {wn 5 wp 5 l 0.5 first {2 4} output {4 16}}
    }
    load {output_pf 0.0675 c200_pf 2.5851 c100_pf 5.2377}
}
