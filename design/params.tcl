# Driver path sizes

# These are hand-set starting values taken from the electrical budget of the
# architecture. design/sizing.tcl will replace this file once the unit-finger
# table exists. Path A and path B keep their own entries, so a change to one
# path reaches that path alone.

# A unit is two fingers of the input device under two fingers of the cascode
# device. Each segment weight maps to its number of units per side.
set params {
    path_a {
        input    {device nfet_01v8      w 4.0 l 0.15}
        cascode  {device nfet_g5v0d10v5 w 4.0 l 0.5}
        segments {1 4 2 8 4 16}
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
