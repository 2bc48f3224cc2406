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
Nrst_n rst rst_n vss vss nmos_lvt l=21n nfin=1 $ 1 fin: clear gate and three flag gates, not timed
Nrst_p rst rst_n vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above

* arm flop
* The reference edge that launches the line sets arm, so up and dn first count the next pair of edges.
Xarm vss vdd ref_s vdd rst_n vdd arm_n DFFASRHQNx1_ASAP7_75t_L

* up and dn flops
* They store the inverted level and are cleared through their set pins, because set reaches QN about 20 ps sooner than reset.
Xup vss vdd ref_up arm_n vdd clear_n up_a DFFASRHQNx1_ASAP7_75t_L
Xdn vss vdd fb_dn arm_n vdd clear_n dn_a DFFASRHQNx1_ASAP7_75t_L

* clear when both are active, or while held in reset
Nclear_na clear_n up_a clear_s vss nmos_lvt l=21n nfin=6 $ 6 fins: series pair pulls two set pins low in about 10 ps
Nclear_nb clear_s dn_a vss vss nmos_lvt l=21n nfin=6 $ 6 fins: as above
Nclear_nc clear_n rst vss vss nmos_lvt l=21n nfin=1 $ 1 fin: reset hold, not timed
Nclear_pa clear_p up_a vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: releases the set pins before the next edge at ss, 125 C
Nclear_pb clear_p dn_a vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nclear_pc clear_n rst clear_p vdd pmos_lvt l=21n nfin=3 $ 3 fins: in series with one of the pair, so a little wider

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
* Both window samplers take a rising data edge, which they still capture until their clock complement falls, so
* each window edge sits about 16 ps of sampler resolution ahead of ref_sb or ref_delay4 falling.
Nrefc_n ref_sb ref_s vss vss nmos_lvt l=21n nfin=1 $ 1 fin: sampler clock complement
Nrefc_p ref_sb ref_s vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nrefd1_n ref_delay1 ref_sb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: about the gate load of the long stage it replaced on ref_sb
Nrefd1_p ref_delay1 ref_sb vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nrefd2_n ref_delay2 ref_delay1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: short devices, as in the fb stages
Nrefd2_p ref_delay2 ref_delay1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nrefd3_n ref_delay3 ref_delay2 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: late sampler clock, sets the late edge at +12.5 ps at tt with refd4
Nrefd3_p ref_delay3 ref_delay2 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nrefd4_n ref_delay4 ref_delay3 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: late sampler clock complement, whose fall closes the capture
Nrefd4_p ref_delay4 ref_delay3 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nfbd1_n fb_sb fb_s vss vss nmos_lvt l=21n nfin=4 $ 4 fins: fast fb_d, sets the early edge at -12.5 ps at tt
Nfbd1_p fb_sb fb_s vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as above
Nfbd2_n fb_d fb_sb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: ahead sampler data
Nfbd2_p fb_d fb_sb vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nref_load_n ref_load ref_s vss vss nmos_lvt l=21n nfin=3 $ 3 fins: dummy, the gate load that fbd1's extra fins and the late sampler add to fb_s
Nref_load_p ref_load ref_s vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: as above

* early sampler: fb at ref
Nearly_sampler_mpd early_sampler_master_stack1 fb_s vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: master input
Nearly_sampler_mpc early_sampler_master ref_s early_sampler_master_stack1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: open while the clock is low
Nearly_sampler_mnc early_sampler_master ref_sb early_sampler_master_stack2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_sampler_mnd early_sampler_master_stack2 fb_s vss vss nmos_lvt l=21n nfin=1 $ 1 fin: master input
Nearly_sampler_mi_n early_sampler_master_b early_sampler_master vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeper drive
Nearly_sampler_mi_p early_sampler_master_b early_sampler_master vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_sampler_mkpd early_sampler_master_stack3 early_sampler_master_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: master keeper
Nearly_sampler_mkpc early_sampler_master ref_sb early_sampler_master_stack3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: closed while the clock is high
Nearly_sampler_mknc early_sampler_master ref_s early_sampler_master_stack4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_sampler_mknd early_sampler_master_stack4 early_sampler_master_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: master keeper
Nearly_sampler_spd early_sampler_slave_stack1 early_sampler_master vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: slave input
Nearly_sampler_spc early_level ref_sb early_sampler_slave_stack1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: open while the clock is high
Nearly_sampler_snc early_level ref_s early_sampler_slave_stack2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_sampler_snd early_sampler_slave_stack2 early_sampler_master vss vss nmos_lvt l=21n nfin=1 $ 1 fin: slave input
Nearly_sampler_si_n early_level_b early_level vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeper and flag gate
Nearly_sampler_si_p early_level_b early_level vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_sampler_skpd early_sampler_slave_stack3 early_level_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: slave keeper
Nearly_sampler_skpc early_level ref_s early_sampler_slave_stack3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: closed while the clock is low
Nearly_sampler_sknc early_level ref_sb early_sampler_slave_stack4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_sampler_sknd early_sampler_slave_stack4 early_level_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: slave keeper
Nearly_pa early_stack early_level_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static flag
Nearly_pb early rst early_stack vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_na early early_level_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nearly_nb early rst vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above

* window samplers: delayed fb at ref, fb at delayed ref
Nahead_sampler_mpd ahead_sampler_master_stack1 fb_d vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_mpc ahead_sampler_master ref_s ahead_sampler_master_stack1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_mnc ahead_sampler_master ref_sb ahead_sampler_master_stack2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_mnd ahead_sampler_master_stack2 fb_d vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_mi_n ahead_sampler_master_b ahead_sampler_master vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_mi_p ahead_sampler_master_b ahead_sampler_master vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_mkpd ahead_sampler_master_stack3 ahead_sampler_master_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_mkpc ahead_sampler_master ref_sb ahead_sampler_master_stack3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_mknc ahead_sampler_master ref_s ahead_sampler_master_stack4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_mknd ahead_sampler_master_stack4 ahead_sampler_master_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_spd ahead_sampler_slave_stack1 ahead_sampler_master vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_spc ahead ref_sb ahead_sampler_slave_stack1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_snc ahead ref_s ahead_sampler_slave_stack2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_snd ahead_sampler_slave_stack2 ahead_sampler_master vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_si_n ahead_b ahead vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_si_p ahead_b ahead vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_skpd ahead_sampler_slave_stack3 ahead_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_skpc ahead ref_s ahead_sampler_slave_stack3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_sknc ahead ref_sb ahead_sampler_slave_stack4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nahead_sampler_sknd ahead_sampler_slave_stack4 ahead_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_mpd behind_sampler_master_stack1 fb_s vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_mpc behind_sampler_master ref_delay3 behind_sampler_master_stack1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_mnc behind_sampler_master ref_delay4 behind_sampler_master_stack2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_mnd behind_sampler_master_stack2 fb_s vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_mi_n behind_sampler_master_b behind_sampler_master vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_mi_p behind_sampler_master_b behind_sampler_master vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_mkpd behind_sampler_master_stack3 behind_sampler_master_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_mkpc behind_sampler_master ref_delay4 behind_sampler_master_stack3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_mknc behind_sampler_master ref_delay3 behind_sampler_master_stack4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_mknd behind_sampler_master_stack4 behind_sampler_master_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_spd behind_sampler_slave_stack1 behind_sampler_master vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_spc behind_b ref_delay4 behind_sampler_slave_stack1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_snc behind_b ref_delay3 behind_sampler_slave_stack2 vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_snd behind_sampler_slave_stack2 behind_sampler_master vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_si_n behind behind_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_si_p behind behind_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_skpd behind_sampler_slave_stack3 behind vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_skpc behind_b ref_delay3 behind_sampler_slave_stack3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_sknc behind_b ref_delay4 behind_sampler_slave_stack4 vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nbehind_sampler_sknd behind_sampler_slave_stack4 behind vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as in the early sampler
Nlate_pa late_stack behind_b vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static flag
Nlate_pb late rst late_stack vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nlate_na late behind_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nlate_nb late rst vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nwindow_pa window_stack1 behind vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static flag
Nwindow_pb window_stack2 ahead window_stack1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nwindow_pc in_window rst window_stack2 vdd pmos_lvt l=21n nfin=1 $ 1 fin: as above
Nwindow_na in_window behind vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nwindow_nb in_window ahead vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above
Nwindow_nc in_window rst vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as above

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
Cw_ref_delay1 ref_delay1 vss {0.15f*wire_scale}
Cw_ref_delay2 ref_delay2 vss {0.15f*wire_scale}
Cw_ref_delay3 ref_delay3 vss {0.15f*wire_scale}
Cw_ref_delay4 ref_delay4 vss {0.15f*wire_scale}
Cw_fb_sb fb_sb vss {0.15f*wire_scale}
Cw_fb_d fb_d vss {0.15f*wire_scale}
Cw_ref_load ref_load vss {0.15f*wire_scale}
Cw_early_s early_stack vss {0.15f*wire_scale}
Cw_early early vss {0.15f*wire_scale}
Cw_ahead ahead vss {0.15f*wire_scale}
Cw_ahead_b ahead_b vss {0.15f*wire_scale}
Cw_behind behind vss {0.15f*wire_scale}
Cw_behind_b behind_b vss {0.15f*wire_scale}
Cw_late_s late_stack vss {0.15f*wire_scale}
Cw_late late vss {0.15f*wire_scale}
Cw_win_s1 window_stack1 vss {0.15f*wire_scale}
Cw_win_s2 window_stack2 vss {0.15f*wire_scale}
Cw_in_window in_window vss {0.15f*wire_scale}
Cw_early_sampler_master_stack1 early_sampler_master_stack1 vss {0.15f*wire_scale}
Cw_early_sampler_master_stack2 early_sampler_master_stack2 vss {0.15f*wire_scale}
Cw_early_sampler_master early_sampler_master vss {0.15f*wire_scale}
Cw_early_sampler_master_b early_sampler_master_b vss {0.15f*wire_scale}
Cw_early_sampler_master_stack3 early_sampler_master_stack3 vss {0.15f*wire_scale}
Cw_early_sampler_master_stack4 early_sampler_master_stack4 vss {0.15f*wire_scale}
Cw_early_sampler_slave_stack1 early_sampler_slave_stack1 vss {0.15f*wire_scale}
Cw_early_sampler_slave_stack2 early_sampler_slave_stack2 vss {0.15f*wire_scale}
Cw_early_level early_level vss {0.15f*wire_scale}
Cw_early_level_b early_level_b vss {0.15f*wire_scale}
Cw_early_sampler_slave_stack3 early_sampler_slave_stack3 vss {0.15f*wire_scale}
Cw_early_sampler_slave_stack4 early_sampler_slave_stack4 vss {0.15f*wire_scale}
Cw_ahead_sampler_master_stack1 ahead_sampler_master_stack1 vss {0.15f*wire_scale}
Cw_ahead_sampler_master_stack2 ahead_sampler_master_stack2 vss {0.15f*wire_scale}
Cw_ahead_sampler_master ahead_sampler_master vss {0.15f*wire_scale}
Cw_ahead_sampler_master_b ahead_sampler_master_b vss {0.15f*wire_scale}
Cw_ahead_sampler_master_stack3 ahead_sampler_master_stack3 vss {0.15f*wire_scale}
Cw_ahead_sampler_master_stack4 ahead_sampler_master_stack4 vss {0.15f*wire_scale}
Cw_ahead_sampler_slave_stack1 ahead_sampler_slave_stack1 vss {0.15f*wire_scale}
Cw_ahead_sampler_slave_stack2 ahead_sampler_slave_stack2 vss {0.15f*wire_scale}
Cw_ahead_sampler_slave_stack3 ahead_sampler_slave_stack3 vss {0.15f*wire_scale}
Cw_ahead_sampler_slave_stack4 ahead_sampler_slave_stack4 vss {0.15f*wire_scale}
Cw_behind_sampler_master_stack1 behind_sampler_master_stack1 vss {0.15f*wire_scale}
Cw_behind_sampler_master_stack2 behind_sampler_master_stack2 vss {0.15f*wire_scale}
Cw_behind_sampler_master behind_sampler_master vss {0.15f*wire_scale}
Cw_behind_sampler_master_b behind_sampler_master_b vss {0.15f*wire_scale}
Cw_behind_sampler_master_stack3 behind_sampler_master_stack3 vss {0.15f*wire_scale}
Cw_behind_sampler_master_stack4 behind_sampler_master_stack4 vss {0.15f*wire_scale}
Cw_behind_sampler_slave_stack1 behind_sampler_slave_stack1 vss {0.15f*wire_scale}
Cw_behind_sampler_slave_stack2 behind_sampler_slave_stack2 vss {0.15f*wire_scale}
Cw_behind_sampler_slave_stack3 behind_sampler_slave_stack3 vss {0.15f*wire_scale}
Cw_behind_sampler_slave_stack4 behind_sampler_slave_stack4 vss {0.15f*wire_scale}
.ends phase_detector
