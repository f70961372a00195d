# Sizes with a unit suffix on the input width
set params {
    path_a {
        input    {device nfet_01v8      w 4.0u l 0.15}
        cascode  {device nfet_g5v0d10v5 w 4.0 l 0.5}
        segments {1 4 2 8 4 16}
    }
    bias {
        vb    0.8
        vcasc 2.2
    }
}
