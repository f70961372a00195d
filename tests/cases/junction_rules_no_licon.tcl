# Rule table without licon.5c

namespace eval lortile {
    variable rules
    array set rules {
        licon.1        0.17
        licon.11       0.055
        difftap.3      0.27
        difftap.15a    0.30
    }
}
