.subckt tap_mux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 sel0 sel1 sel2 sel3
+ out vdd vss

* select complements
Nsel0_n sel0_n sel0 vss vss nmos_lvt l=21n nfin=1 $ static level, minimum size
Nsel0_p sel0_n sel0 vdd vdd pmos_lvt l=21n nfin=1 $ static level, minimum size
Nsel1_n sel1_n sel1 vss vss nmos_lvt l=21n nfin=1 $ static level, minimum size
Nsel1_p sel1_n sel1 vdd vdd pmos_lvt l=21n nfin=1 $ static level, minimum size
Nsel2_n sel2_n sel2 vss vss nmos_lvt l=21n nfin=1 $ static level, minimum size
Nsel2_p sel2_n sel2 vdd vdd pmos_lvt l=21n nfin=1 $ static level, minimum size
Nsel3_n sel3_n sel3 vss vss nmos_lvt l=21n nfin=1 $ static level, minimum size
Nsel3_p sel3_n sel3 vdd vdd pmos_lvt l=21n nfin=1 $ static level, minimum size

* rank 1 on sel0
Npair0_tap0_n tap0 sel0_n pair0 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair0_tap0_p tap0 sel0 pair0 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair0_tap1_n tap1 sel0 pair0 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair0_tap1_p tap1 sel0_n pair0 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair1_tap2_n tap2 sel0_n pair1 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair1_tap2_p tap2 sel0 pair1 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair1_tap3_n tap3 sel0 pair1 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair1_tap3_p tap3 sel0_n pair1 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair2_tap4_n tap4 sel0_n pair2 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair2_tap4_p tap4 sel0 pair2 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair2_tap5_n tap5 sel0 pair2 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair2_tap5_p tap5 sel0_n pair2 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair3_tap6_n tap6 sel0_n pair3 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair3_tap6_p tap6 sel0 pair3 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair3_tap7_n tap7 sel0 pair3 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair3_tap7_p tap7 sel0_n pair3 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair4_tap8_n tap8 sel0_n pair4 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair4_tap8_p tap8 sel0 pair4 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair4_tap9_n tap9 sel0 pair4 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair4_tap9_p tap9 sel0_n pair4 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair5_tap10_n tap10 sel0_n pair5 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair5_tap10_p tap10 sel0 pair5 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair5_tap11_n tap11 sel0 pair5 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair5_tap11_p tap11 sel0_n pair5 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair6_tap12_n tap12 sel0_n pair6 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair6_tap12_p tap12 sel0 pair6 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair6_tap13_n tap13 sel0 pair6 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair6_tap13_p tap13 sel0_n pair6 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair7_tap14_n tap14 sel0_n pair7 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair7_tap14_p tap14 sel0 pair7 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair7_tap15_n tap15 sel0 pair7 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Npair7_tap15_p tap15 sel0_n pair7 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps

* rank 2 on sel1
Nquad0_pair0_n pair0 sel1_n quad0 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad0_pair0_p pair0 sel1 quad0 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad0_pair1_n pair1 sel1 quad0 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad0_pair1_p pair1 sel1_n quad0 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad1_pair2_n pair2 sel1_n quad1 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad1_pair2_p pair2 sel1 quad1 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad1_pair3_n pair3 sel1 quad1 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad1_pair3_p pair3 sel1_n quad1 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad2_pair4_n pair4 sel1_n quad2 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad2_pair4_p pair4 sel1 quad2 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad2_pair5_n pair5 sel1 quad2 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad2_pair5_p pair5 sel1_n quad2 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad3_pair6_n pair6 sel1_n quad3 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad3_pair6_p pair6 sel1 quad3 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad3_pair7_n pair7 sel1 quad3 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nquad3_pair7_p pair7 sel1_n quad3 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps

* rank 3 on sel2
Nhalf0_quad0_n quad0 sel2_n half0 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nhalf0_quad0_p quad0 sel2 half0 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nhalf0_quad1_n quad1 sel2 half0 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nhalf0_quad1_p quad1 sel2_n half0 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nhalf1_quad2_n quad2 sel2_n half1 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nhalf1_quad2_p quad2 sel2 half1 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nhalf1_quad3_n quad3 sel2 half1 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Nhalf1_quad3_p quad3 sel2_n half1 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps

* rank 4 on sel3
Ntree_half0_n half0 sel3_n tree vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Ntree_half0_p half0 sel3 tree vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Ntree_half1_n half1 sel3 tree vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps
Ntree_half1_p half1 sel3_n tree vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin adds 10 ps to every path, 3 fins save 3 ps

* polarity restore on sel0
* even taps reach out through two inversions and odd taps through one. the tree edge is slow,
* so each stage switches at its own threshold, and the sizes below hold odd taps within 1 ps of
* even ones at tt and 3 ps at every corner.
Ntree_inverted_n tree_inverted tree vss vss nmos_lvt l=21n nfin=1 $ 1 fin: light load on the tree
Ntree_inverted_p tree_inverted tree vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: raises the threshold to balance even and odd falls
Neven_enable_n out sel0_n even_low vss nmos_lvt l=21n nfin=2 $ 2 fins: drives the strobe predriver
Neven_data_n even_low tree_inverted vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives the strobe predriver
Neven_enable_p out sel0 even_high vdd pmos_lvt l=21n nfin=3 $ 3 fins: even rise within 1 ps of odd
Neven_data_p even_high tree_inverted vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: even rise within 1 ps of odd
Nodd_enable_n out sel0 odd_low vss nmos_lvt l=21n nfin=1 $ 1 fin: slows the single stage to match the even path
Nodd_data_n odd_low tree vss vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin makes odd falls 10 ps late
Nodd_enable_p out sel0_n odd_high vdd pmos_lvt l=21n nfin=1 $ 1 fin: slows the single stage to match the even path
Nodd_data_p odd_high tree vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin makes odd rises 10 ps late

* local wire
Cw_sel0_n sel0_n vss {0.15f*wire_scale}
Cw_sel1_n sel1_n vss {0.15f*wire_scale}
Cw_sel2_n sel2_n vss {0.15f*wire_scale}
Cw_sel3_n sel3_n vss {0.15f*wire_scale}
Cw_pair0 pair0 vss {0.15f*wire_scale}
Cw_pair1 pair1 vss {0.15f*wire_scale}
Cw_pair2 pair2 vss {0.15f*wire_scale}
Cw_pair3 pair3 vss {0.15f*wire_scale}
Cw_pair4 pair4 vss {0.15f*wire_scale}
Cw_pair5 pair5 vss {0.15f*wire_scale}
Cw_pair6 pair6 vss {0.15f*wire_scale}
Cw_pair7 pair7 vss {0.15f*wire_scale}
Cw_quad0 quad0 vss {0.15f*wire_scale}
Cw_quad1 quad1 vss {0.15f*wire_scale}
Cw_quad2 quad2 vss {0.15f*wire_scale}
Cw_quad3 quad3 vss {0.15f*wire_scale}
Cw_half0 half0 vss {0.15f*wire_scale}
Cw_half1 half1 vss {0.15f*wire_scale}
Cw_tree tree vss {0.15f*wire_scale}
Cw_tree_inverted tree_inverted vss {0.15f*wire_scale}
Cw_even_low even_low vss {0.15f*wire_scale}
Cw_even_high even_high vss {0.15f*wire_scale}
Cw_odd_low odd_low vss {0.15f*wire_scale}
Cw_odd_high odd_high vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends tap_mux
