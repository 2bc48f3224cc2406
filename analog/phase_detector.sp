.subckt phase_detector ref fb rst_n up upb dn dnb early in_window late vdd vss

* input buffers
* Both inputs see one equal inverter, and the up and dn clocks take equal branches, so the paths to the two flops match.
Nref1_n ref_b ref vss vss nmos_lvt l=21n nfin=2 $ 2 fins: same load on ref as on fb
Nref1_p ref_b ref vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nref2_n ref_up ref_b vss vss nmos_lvt l=21n nfin=2 $ 2 fins: one flop clock, copied on the fb side
Nref2_p ref_up ref_b vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nref3_n ref_s ref_b vss vss nmos_lvt l=21n nfin=2 $ 2 fins: arm clock, two sampler clocks and the window delay
Nref3_p ref_s ref_b vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nfb1_n fb_b fb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: same load on fb as on ref
Nfb1_p fb_b fb vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nfb2_n fb_dn fb_b vss vss nmos_lvt l=21n nfin=2 $ 2 fins: copy of the up clock branch
Nfb2_p fb_dn fb_b vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nfb3_n fb_s fb_b vss vss nmos_lvt l=21n nfin=2 $ 2 fins: copy of the sampler branch on the ref side
Nfb3_p fb_s fb_b vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above

* reset in
Nrst_n rst rst_n vss vss nmos_lvt l=21n nfin=1 $ 1 fin: two gates of load
Nrst_p rst rst_n vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above

* arm flop
* The reference edge that launches the line sets arm, so up and dn first count the next pair of edges.
Xarm vss vdd ref_s vdd rst_n vdd arm_n DFFASRHQNx1_ASAP7_75t_L

* up and dn flops
* They store the inverted level and are cleared through their set pins, because set reaches QN about 20 ps sooner than reset.
Xup vss vdd ref_up arm_n vdd clear_n up_a DFFASRHQNx1_ASAP7_75t_L
Xdn vss vdd fb_dn arm_n vdd clear_n dn_a DFFASRHQNx1_ASAP7_75t_L

* clear when both are active, or while held in reset
Nclear_na clear_n up_a clear_s vss nmos_lvt l=21n nfin=3 $ 3 fins: series pair pulls two set pins low in about 10 ps
Nclear_nb clear_s dn_a vss vss nmos_lvt l=21n nfin=3 $ 3 fins: as above
Nclear_nc clear_n rst vss vss nmos_lvt l=21n nfin=1 $ 1 fin: reset hold, not timed
Nclear_pa clear_p up_a vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: release is off the timing path
Nclear_pb clear_p dn_a vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nclear_pc clear_n rst clear_p vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above

* up and upb drivers
* The pass gate stands in for the middle stage of the other branch, so up and upb cross within a few ps.
Nup_in_n up_inv up_a vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeps the flop output light for the clear loop
Nup_in_p up_inv up_a vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nupb_pre_n up_mid up_inv vss vss nmos_lvt l=21n nfin=2 $ 2 fins: middle stage of upb
Nupb_pre_p up_mid up_inv vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nupb_n upb up_mid vss vss nmos_lvt l=21n nfin=4 $ 4 fins: 30 fins of switch gates in about 10 ps
Nupb_p upb up_mid vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as above
Nup_tn up_pass vdd up_inv vss nmos_lvt l=21n nfin=1 $ 1 fin: always on, stands in for the middle stage of upb
Nup_tp up_pass vss up_inv vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nup_n up up_pass vss vss nmos_lvt l=21n nfin=4 $ 4 fins: as upb
Nup_p up up_pass vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as upb

* dn and dnb drivers
Ndn_in_n dn_inv dn_a vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeps the flop output light for the clear loop
Ndn_in_p dn_inv dn_a vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Ndnb_pre_n dn_mid dn_inv vss vss nmos_lvt l=21n nfin=2 $ 2 fins: middle stage of dnb
Ndnb_pre_p dn_mid dn_inv vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Ndnb_n dnb dn_mid vss vss nmos_lvt l=21n nfin=4 $ 4 fins: 30 fins of switch gates in about 10 ps
Ndnb_p dnb dn_mid vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as above
Ndn_tn dn_pass vdd dn_inv vss nmos_lvt l=21n nfin=1 $ 1 fin: always on, stands in for the middle stage of dnb
Ndn_tp dn_pass vss dn_inv vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Ndn_n dn dn_pass vss vss nmos_lvt l=21n nfin=4 $ 4 fins: as dnb
Ndn_p dn dn_pass vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as dnb

* window delays
Nrefc_n ref_sb ref_s vss vss nmos_lvt l=21n nfin=1 $ 1 fin: sampler clock complement
Nrefc_p ref_sb ref_s vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nrefd_n ref_db ref_sb vss vss nmos_lvt l=42n nfin=1 $ long: part of the late window edge
Nrefd_p ref_db ref_sb vdd vdd pmos_lvt l=42n nfin=1 $ long: as above
Nrefe_n ref_d ref_db vss vss nmos_lvt l=42n nfin=1 $ long: as above
Nrefe_p ref_d ref_db vdd vdd pmos_lvt l=42n nfin=1 $ long: as above
Nfbd1_n fb_sb fb_s vss vss nmos_lvt l=42n nfin=1 $ long: part of the early window edge
Nfbd1_p fb_sb fb_s vdd vdd pmos_lvt l=42n nfin=1 $ long: as above
Nfbd2_n fb_d fb_sb vss vss nmos_lvt l=42n nfin=1 $ long: as above
Nfbd2_p fb_d fb_sb vdd vdd pmos_lvt l=42n nfin=1 $ long: as above

* early sampler: fb at ref
Nearly_mpd early_m1 fb_s vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: master input
Nearly_mpc early_m ref_s early_m1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: open while the clock is low
Nearly_mnc early_m ref_sb early_m2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_mnd early_m2 fb_s vss vss nmos_lvt l=21n nfin=1 $ 1 fin: master input
Nearly_mi_n early_mq early_m vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeper drive
Nearly_mi_p early_mq early_m vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_mkpd early_m3 early_mq vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: master keeper
Nearly_mkpc early_m ref_sb early_m3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: closed while the clock is high
Nearly_mknc early_m ref_s early_m4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_mknd early_m4 early_mq vss vss nmos_lvt l=21n nfin=1 $ 1 fin: master keeper
Nearly_spd early_s1 early_m vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: slave input
Nearly_spc early_q ref_sb early_s1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: open while the clock is high
Nearly_snc early_q ref_s early_s2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_snd early_s2 early_m vss vss nmos_lvt l=21n nfin=1 $ 1 fin: slave input
Nearly_si_n early_qb early_q vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeper and flag gate
Nearly_si_p early_qb early_q vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_skpd early_s3 early_qb vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: slave keeper
Nearly_skpc early_q ref_s early_s3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: closed while the clock is low
Nearly_sknc early_q ref_sb early_s4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_sknd early_s4 early_qb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: slave keeper
Nearly_pa early_s early_qb vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static flag
Nearly_pb early rst early_s vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_na early early_qb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_nb early rst vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above

* window samplers: delayed fb at ref, inverted fb at delayed ref
Nahead_mpd ahead_m1 fb_d vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: master input
Nahead_mpc ahead_m ref_s ahead_m1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: open while the clock is low
Nahead_mnc ahead_m ref_sb ahead_m2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nahead_mnd ahead_m2 fb_d vss vss nmos_lvt l=21n nfin=1 $ 1 fin: master input
Nahead_mi_n ahead_mq ahead_m vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeper drive
Nahead_mi_p ahead_mq ahead_m vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nahead_mkpd ahead_m3 ahead_mq vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: master keeper
Nahead_mkpc ahead_m ref_sb ahead_m3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: closed while the clock is high
Nahead_mknc ahead_m ref_s ahead_m4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nahead_mknd ahead_m4 ahead_mq vss vss nmos_lvt l=21n nfin=1 $ 1 fin: master keeper
Nahead_spd ahead_s1 ahead_m vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: slave input
Nahead_spc ahead ref_sb ahead_s1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: open while the clock is high
Nahead_snc ahead ref_s ahead_s2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nahead_snd ahead_s2 ahead_m vss vss nmos_lvt l=21n nfin=1 $ 1 fin: slave input
Nahead_si_n ahead_b ahead vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeper and flag gate
Nahead_si_p ahead_b ahead vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nahead_skpd ahead_s3 ahead_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: slave keeper
Nahead_skpc ahead ref_s ahead_s3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: closed while the clock is low
Nahead_sknc ahead ref_sb ahead_s4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nahead_sknd ahead_s4 ahead_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: slave keeper
Nbehind_mpd behind_m1 fb_sb vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: master input
Nbehind_mpc behind_m ref_db behind_m1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: open while the clock is low
Nbehind_mnc behind_m ref_d behind_m2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nbehind_mnd behind_m2 fb_sb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: master input
Nbehind_mi_n behind_mq behind_m vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeper drive
Nbehind_mi_p behind_mq behind_m vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nbehind_mkpd behind_m3 behind_mq vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: master keeper
Nbehind_mkpc behind_m ref_d behind_m3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: closed while the clock is high
Nbehind_mknc behind_m ref_db behind_m4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nbehind_mknd behind_m4 behind_mq vss vss nmos_lvt l=21n nfin=1 $ 1 fin: master keeper
Nbehind_spd behind_s1 behind_m vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: slave input
Nbehind_spc behind ref_d behind_s1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: open while the clock is high
Nbehind_snc behind ref_db behind_s2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nbehind_snd behind_s2 behind_m vss vss nmos_lvt l=21n nfin=1 $ 1 fin: slave input
Nbehind_si_n behind_b behind vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeper and flag gate
Nbehind_si_p behind_b behind vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nbehind_skpd behind_s3 behind_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: slave keeper
Nbehind_skpc behind ref_db behind_s3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: closed while the clock is low
Nbehind_sknc behind ref_d behind_s4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nbehind_sknd behind_s4 behind_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: slave keeper
Nlate_pa late_s behind_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static flag
Nlate_pb late rst late_s vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nlate_na late behind_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nlate_nb late rst vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nwin_pa win_s1 behind vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static flag
Nwin_pb win_s2 ahead win_s1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nwin_pc in_window rst win_s2 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nwin_na in_window behind vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nwin_nb in_window ahead vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nwin_nc in_window rst vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above

Cw_ref_b ref_b vss {0.15f*wire_scale}
Cw_ref_up ref_up vss {0.15f*wire_scale}
Cw_ref_s ref_s vss {0.15f*wire_scale}
Cw_fb_b fb_b vss {0.15f*wire_scale}
Cw_fb_dn fb_dn vss {0.15f*wire_scale}
Cw_fb_s fb_s vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}
Cw_arm_n arm_n vss {0.15f*wire_scale}
Cw_up_a up_a vss {0.15f*wire_scale}
Cw_dn_a dn_a vss {0.15f*wire_scale}
Cw_clear_n clear_n vss {0.15f*wire_scale}
Cw_clear_s clear_s vss {0.15f*wire_scale}
Cw_clear_p clear_p vss {0.15f*wire_scale}
Cw_ux up_inv vss {0.15f*wire_scale}
Cw_uy up_mid vss {0.15f*wire_scale}
Cw_up_pass up_pass vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dx dn_inv vss {0.15f*wire_scale}
Cw_dy dn_mid vss {0.15f*wire_scale}
Cw_dn_pass dn_pass vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_ref_sb ref_sb vss {0.15f*wire_scale}
Cw_ref_db ref_db vss {0.15f*wire_scale}
Cw_ref_d ref_d vss {0.15f*wire_scale}
Cw_fb_sb fb_sb vss {0.15f*wire_scale}
Cw_fb_d fb_d vss {0.15f*wire_scale}
Cw_early_q early_q vss {0.15f*wire_scale}
Cw_early_qb early_qb vss {0.15f*wire_scale}
Cw_early_s early_s vss {0.15f*wire_scale}
Cw_early early vss {0.15f*wire_scale}
Cw_ahead ahead vss {0.15f*wire_scale}
Cw_ahead_b ahead_b vss {0.15f*wire_scale}
Cw_behind behind vss {0.15f*wire_scale}
Cw_behind_b behind_b vss {0.15f*wire_scale}
Cw_late_s late_s vss {0.15f*wire_scale}
Cw_late late vss {0.15f*wire_scale}
Cw_win_s1 win_s1 vss {0.15f*wire_scale}
Cw_win_s2 win_s2 vss {0.15f*wire_scale}
Cw_in_window in_window vss {0.15f*wire_scale}
Cw_early_m1 early_m1 vss {0.15f*wire_scale}
Cw_early_m2 early_m2 vss {0.15f*wire_scale}
Cw_early_m early_m vss {0.15f*wire_scale}
Cw_early_mq early_mq vss {0.15f*wire_scale}
Cw_early_m3 early_m3 vss {0.15f*wire_scale}
Cw_early_m4 early_m4 vss {0.15f*wire_scale}
Cw_early_s1 early_s1 vss {0.15f*wire_scale}
Cw_early_s2 early_s2 vss {0.15f*wire_scale}
Cw_early_s3 early_s3 vss {0.15f*wire_scale}
Cw_early_s4 early_s4 vss {0.15f*wire_scale}
Cw_ahead_m1 ahead_m1 vss {0.15f*wire_scale}
Cw_ahead_m2 ahead_m2 vss {0.15f*wire_scale}
Cw_ahead_m ahead_m vss {0.15f*wire_scale}
Cw_ahead_mq ahead_mq vss {0.15f*wire_scale}
Cw_ahead_m3 ahead_m3 vss {0.15f*wire_scale}
Cw_ahead_m4 ahead_m4 vss {0.15f*wire_scale}
Cw_ahead_s1 ahead_s1 vss {0.15f*wire_scale}
Cw_ahead_s2 ahead_s2 vss {0.15f*wire_scale}
Cw_ahead_s3 ahead_s3 vss {0.15f*wire_scale}
Cw_ahead_s4 ahead_s4 vss {0.15f*wire_scale}
Cw_behind_m1 behind_m1 vss {0.15f*wire_scale}
Cw_behind_m2 behind_m2 vss {0.15f*wire_scale}
Cw_behind_m behind_m vss {0.15f*wire_scale}
Cw_behind_mq behind_mq vss {0.15f*wire_scale}
Cw_behind_m3 behind_m3 vss {0.15f*wire_scale}
Cw_behind_m4 behind_m4 vss {0.15f*wire_scale}
Cw_behind_s1 behind_s1 vss {0.15f*wire_scale}
Cw_behind_s2 behind_s2 vss {0.15f*wire_scale}
Cw_behind_s3 behind_s3 vss {0.15f*wire_scale}
Cw_behind_s4 behind_s4 vss {0.15f*wire_scale}
.ends phase_detector
