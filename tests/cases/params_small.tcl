# Sizes unlike the design, so the netlist shows where each value lands
set params {
    path_a {
        input    {device nfet_01v8      w 2.5 l 0.18}
        cascode  {device nfet_g5v0d10v5 w 3.0 l 0.6}
        segments {1 1 2 3 4 5}
    }
    path_b {
        input    {device nfet_01v8      w 4.0 l 0.15}
        cascode  {device nfet_g5v0d10v5 w 4.0 l 0.5}
        segments {1 4 2 8 4 16}
    }
    bias {
        vb    0.8
        vcasc 2.2
    }
}
