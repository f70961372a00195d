# Rule table cut short

namespace eval lortile {
    variable rules
    array set rules {
        licon.1        0.17
        licon.11       0.055
