# Stand-in params, 9.3 fF under the between case's path A and 9.0 fF over its path B
set params {
    load {output_pf 0.1090 c200_pf 2.5436 c100_pf 5.1962}
}
