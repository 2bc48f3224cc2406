.subckt charge_pump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd vss

* internal references
Nref_n pmirror nbias vss vss nmos_lvt l=42n nfin=2 $ 2 fins: one unit copied from nbias
Nref_pd pmirror pmirror vdd vdd pmos_lvt l=42n nfin=2 $ 2 fins: pmos reference at one unit
Nref_p nmirror pmirror vdd vdd pmos_lvt l=42n nfin=2 $ 2 fins: one unit back into the nmos diode
Nref_nd nmirror nmirror vss vss nmos_lvt l=42n nfin=2 $ 2 fins: sink gate, keeps leg gating kicks off nbias

* leg enables
Npre_p presetb preset_en vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the preset gate and four nands
Npre_n presetb preset_en vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as above
Nnand0_pa enb0 code0 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand0_pb enb0 presetb vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand0_na enb0 code0 stack0 vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand0_nb stack0 presetb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nen0_p en0 enb0 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nen0_n en0 enb0 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand1_pa enb1 code1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand1_pb enb1 presetb vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand1_na enb1 code1 stack1 vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand1_nb stack1 presetb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nen1_p en1 enb1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nen1_n en1 enb1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand2_pa enb2 code2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand2_pb enb2 presetb vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand2_na enb2 code2 stack2 vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand2_nb stack2 presetb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nen2_p en2 enb2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nen2_n en2 enb2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand3_pa enb3 code3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand3_pb enb3 presetb vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand3_na enb3 code3 stack3 vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nnand3_nb stack3 presetb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nen3_p en3 enb3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nen3_n en3 enb3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic

* leg gate selection
Npg0_n pgate en0 pg0 vss nmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Npg0_p pgate enb0 pg0 vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Npg0_off pg0 en0 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds an unused leg off
Nng0_n nmirror en0 ng0 vss nmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Nng0_p nmirror enb0 ng0 vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Nng0_off ng0 enb0 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds an unused leg off
Npg1_n pgate en1 pg1 vss nmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Npg1_p pgate enb1 pg1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Npg1_off pg1 en1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds an unused leg off
Nng1_n nmirror en1 ng1 vss nmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Nng1_p nmirror enb1 ng1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Nng1_off ng1 enb1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds an unused leg off
Npg2_n pgate en2 pg2 vss nmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Npg2_p pgate enb2 pg2 vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Npg2_off pg2 en2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds an unused leg off
Nng2_n nmirror en2 ng2 vss nmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Nng2_p nmirror enb2 ng2 vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Nng2_off ng2 enb2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds an unused leg off
Npg3_n pgate en3 pg3 vss nmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Npg3_p pgate enb3 pg3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Npg3_off pg3 en3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds an unused leg off
Nng3_n nmirror en3 ng3 vss nmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Nng3_p nmirror enb3 ng3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate charge only
Nng3_off ng3 enb3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds an unused leg off

* binary legs
Nsrc0_p psrc0 pg0 vdd vdd pmos_lvt l=42n nfin=2 $ 2 fins: 1 unit(s) of up current
Nsw0_up vctrl upb psrc0 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 2 fins a unit, cascode above 0.35 v
Nsw0_upd dummy up psrc0 vdd pmos_lvt l=21n nfin=2 $ 2 fins: same as its partner so psrc0 does not move
Nsw0_dn vctrl dn nsrc0 vss nmos_lvt l=21n nfin=2 $ 2 fins: 2 fins a unit, cascode above 0.3 v
Nsw0_dnd dummy dnb nsrc0 vss nmos_lvt l=21n nfin=2 $ 2 fins: same as its partner
Nsrc0_n nsrc0 ng0 vss vss nmos_lvt l=42n nfin=2 $ 2 fins: 1 unit(s) of down current
Nsrc1_p psrc1 pg1 vdd vdd pmos_lvt l=42n nfin=4 $ 4 fins: 2 unit(s) of up current
Nsw1_up vctrl upb psrc1 vdd pmos_lvt l=21n nfin=4 $ 4 fins: 2 fins a unit, cascode above 0.35 v
Nsw1_upd dummy up psrc1 vdd pmos_lvt l=21n nfin=4 $ 4 fins: same as its partner so psrc1 does not move
Nsw1_dn vctrl dn nsrc1 vss nmos_lvt l=21n nfin=4 $ 4 fins: 2 fins a unit, cascode above 0.3 v
Nsw1_dnd dummy dnb nsrc1 vss nmos_lvt l=21n nfin=4 $ 4 fins: same as its partner
Nsrc1_n nsrc1 ng1 vss vss nmos_lvt l=42n nfin=4 $ 4 fins: 2 unit(s) of down current
Nsrc2_p psrc2 pg2 vdd vdd pmos_lvt l=42n nfin=8 $ 8 fins: 4 unit(s) of up current
Nsw2_up vctrl upb psrc2 vdd pmos_lvt l=21n nfin=8 $ 8 fins: 2 fins a unit, cascode above 0.35 v
Nsw2_upd dummy up psrc2 vdd pmos_lvt l=21n nfin=8 $ 8 fins: same as its partner so psrc2 does not move
Nsw2_dn vctrl dn nsrc2 vss nmos_lvt l=21n nfin=8 $ 8 fins: 2 fins a unit, cascode above 0.3 v
Nsw2_dnd dummy dnb nsrc2 vss nmos_lvt l=21n nfin=8 $ 8 fins: same as its partner
Nsrc2_n nsrc2 ng2 vss vss nmos_lvt l=42n nfin=8 $ 8 fins: 4 unit(s) of down current
Nsrc3_p psrc3 pg3 vdd vdd pmos_lvt l=42n nfin=16 $ 16 fins: 8 unit(s) of up current
Nsw3_up vctrl upb psrc3 vdd pmos_lvt l=21n nfin=16 $ 16 fins: 2 fins a unit, cascode above 0.35 v
Nsw3_upd dummy up psrc3 vdd pmos_lvt l=21n nfin=16 $ 16 fins: same as its partner so psrc3 does not move
Nsw3_dn vctrl dn nsrc3 vss nmos_lvt l=21n nfin=16 $ 16 fins: 2 fins a unit, cascode above 0.3 v
Nsw3_dnd dummy dnb nsrc3 vss nmos_lvt l=21n nfin=16 $ 16 fins: same as its partner
Nsrc3_n nsrc3 ng3 vss vss nmos_lvt l=42n nfin=16 $ 16 fins: 8 unit(s) of down current

* replica unit
Nrep_src_p rep_p pgate vdd vdd pmos_lvt l=42n nfin=2 $ 2 fins: one leg unit
Nrep_sw_p replica vss rep_p vdd pmos_lvt l=21n nfin=2 $ 2 fins: on-state up switch
Nrep_sw_n replica vdd rep_n vss nmos_lvt l=21n nfin=2 $ 2 fins: on-state down switch
Nrep_src_n rep_n nmirror vss vss nmos_lvt l=42n nfin=2 $ 2 fins: one leg unit

* replica amplifier
* Both input pairs feed one output, so the gain holds over the 0.15 to 0.50 v window at 0.665 v.
Namp_tn tail_n nmirror vss vss nmos_lvt l=42n nfin=1 $ 1 fin: half a unit of tail
Namp_na la replica tail_n vss nmos_lvt l=42n nfin=2 $ 2 fins: weak inversion for headroom
Namp_nb lb vctrl tail_n vss nmos_lvt l=42n nfin=2 $ 2 fins: weak inversion for headroom
Namp_tp tail_p pmirror vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: half a unit of tail
Namp_pa ma replica tail_p vdd pmos_lvt l=42n nfin=2 $ 2 fins: weak inversion for headroom
Namp_pb mb vctrl tail_p vdd pmos_lvt l=42n nfin=2 $ 2 fins: weak inversion for headroom
Namp_la la la vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: mirror load
Namp_lb lb lb vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: mirror load
Namp_lb2 ma lb vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: 1:1 copy
Namp_ma ma ma vss vss nmos_lvt l=42n nfin=1 $ 1 fin: mirror load
Namp_mb mb mb vss vss nmos_lvt l=42n nfin=1 $ 1 fin: mirror load
Namp_mb2 la mb vss vss nmos_lvt l=42n nfin=1 $ 1 fin: 1:1 copy
Namp_op pgate la vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: 1:1 output
Namp_on pgate ma vss vss nmos_lvt l=42n nfin=1 $ 1 fin: 1:1 output
Ccomp pgate vss {20f*cap_scale} $ dominant pole of the replica loop

* preset switch
Npset_n vctrl preset_en vpreset vss nmos_lvt l=21n nfin=10 $ 10 fins: about 1.5 kohm with its partner at ss
Npset_p vctrl presetb vpreset vdd pmos_lvt l=21n nfin=10 $ 10 fins: as above

* wire
Cw_pmirror pmirror vss {0.15f*wire_scale}
Cw_nmirror nmirror vss {0.15f*wire_scale}
Cw_presetb presetb vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_replica replica vss {0.15f*wire_scale}
Cw_rep_p rep_p vss {0.15f*wire_scale}
Cw_rep_n rep_n vss {0.15f*wire_scale}
Cw_dummy dummy vss {0.15f*wire_scale}
Cw_tail_n tail_n vss {0.15f*wire_scale}
Cw_tail_p tail_p vss {0.15f*wire_scale}
Cw_la la vss {0.15f*wire_scale}
Cw_lb lb vss {0.15f*wire_scale}
Cw_ma ma vss {0.15f*wire_scale}
Cw_mb mb vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}
Cw_enb0 enb0 vss {0.15f*wire_scale}
Cw_en0 en0 vss {0.15f*wire_scale}
Cw_stack0 stack0 vss {0.15f*wire_scale}
Cw_pg0 pg0 vss {0.15f*wire_scale}
Cw_ng0 ng0 vss {0.15f*wire_scale}
Cw_psrc0 psrc0 vss {0.15f*wire_scale}
Cw_nsrc0 nsrc0 vss {0.15f*wire_scale}
Cw_enb1 enb1 vss {0.15f*wire_scale}
Cw_en1 en1 vss {0.15f*wire_scale}
Cw_stack1 stack1 vss {0.15f*wire_scale}
Cw_pg1 pg1 vss {0.15f*wire_scale}
Cw_ng1 ng1 vss {0.15f*wire_scale}
Cw_psrc1 psrc1 vss {0.15f*wire_scale}
Cw_nsrc1 nsrc1 vss {0.15f*wire_scale}
Cw_enb2 enb2 vss {0.15f*wire_scale}
Cw_en2 en2 vss {0.15f*wire_scale}
Cw_stack2 stack2 vss {0.15f*wire_scale}
Cw_pg2 pg2 vss {0.15f*wire_scale}
Cw_ng2 ng2 vss {0.15f*wire_scale}
Cw_psrc2 psrc2 vss {0.15f*wire_scale}
Cw_nsrc2 nsrc2 vss {0.15f*wire_scale}
Cw_enb3 enb3 vss {0.15f*wire_scale}
Cw_en3 en3 vss {0.15f*wire_scale}
Cw_stack3 stack3 vss {0.15f*wire_scale}
Cw_pg3 pg3 vss {0.15f*wire_scale}
Cw_ng3 ng3 vss {0.15f*wire_scale}
Cw_psrc3 psrc3 vss {0.15f*wire_scale}
Cw_nsrc3 nsrc3 vss {0.15f*wire_scale}
.ends charge_pump
