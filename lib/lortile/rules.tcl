# SKY130 rule table

# Values are in micrometres, keyed by the rule name of the SKY130 periphery
# rules. Where Magic's rule deck combines two rules into one spacing, the key
# names both, as the deck does.
namespace eval lortile {
    variable rules
    array set rules {
        difftap.1      0.15
        difftap.2      0.42
        difftap.3      0.27
        difftap.7      0.13
        difftap.14     0.29
        difftap.15a    0.30
        difftap.15b    0.37
        difftap.17     0.33
        difftap.19     0.33
        difftap.9      0.34
        difftap.11     0.13
        difftap.20     0.76
        difftap.22+23  0.36
        hvi.5          0.70
        nwell.1        0.84
        nwell.2a       1.27
        nwell.8        2.00
        nwell.5a       0.40
        nwell.5a,7     1.03
        dnwell.2       3.00
        poly.1a        0.15
        poly.2         0.21
        poly.4         0.075
        poly.7         0.25
        poly.8         0.13
        poly.13        0.50
        licon.1        0.17
        licon.2        0.17
        licon.5a       0.04
        licon.5c       0.06
        licon.7        0.12
        licon.8        0.05
        licon.8a       0.08
        licon.11       0.055
        licon.14       0.19
        li.1           0.17
        li.3           0.17
        li.5           0.08
        li.6           0.0561
        mcon.1         0.17
        mcon.2         0.19
        met1.1         0.14
        met1.2         0.14
        met1.4         0.03
        met1.5         0.06
        via.1a         0.15
        via.4a         0.055
        via.5a         0.085
        met2.1         0.14
        met2.2         0.14
        met2.4         0.055
        met2.5         0.085
        met2.3b        0.28
        met1.6         0.083
        met2.6         0.0676
        via2.4a        0.085
        met3.3d        0.40
        met3.4         0.065
        met3.6         0.24
        via2.1a        0.20
        via2.4         0.04
        met3.1         0.30
        met3.2         0.30
        via3.1         0.20
        via3.4         0.06
        met4.1         0.30
        met4.3         0.065
        capm.1         1.00
        capm.2a        0.84
        capm.3         0.14
        capm.4         0.14
        poly.9         0.48
        licon.1b       0.19
        licon.1c       2.00
        p+poly.1a      0.35
    }
}

# Look up one rule in nanometres
proc lortile::rule {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "lortile: rule $name is not in the rule table"
    }
    return [expr {round($rules($name) * 1000)}]
}

# Look up one area rule in square nanometres
proc lortile::area_rule {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "lortile: rule $name is not in the rule table"
    }
    return [expr {round($rules($name) * 1e6)}]
}
