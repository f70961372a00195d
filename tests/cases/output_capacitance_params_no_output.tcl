# Stand-in params whose load holds no output capacitance
set params {
    load {c200_pf 2.5343 c100_pf 5.1869}
}
