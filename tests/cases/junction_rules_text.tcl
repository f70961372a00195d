# Rule table with a garbled licon.11

namespace eval lortile {
    variable rules
    array set rules {
        licon.1        0.17
        licon.11       0.o55
        licon.5c       0.06
        difftap.3      0.27
        difftap.15a    0.30
    }
}
