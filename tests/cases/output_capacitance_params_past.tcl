# Stand-in params, 10.3 fF under the between case's path A and 8.0 fF over its path B
set params {
    load {output_pf 0.1080 c200_pf 2.5446 c100_pf 5.1972}
}
