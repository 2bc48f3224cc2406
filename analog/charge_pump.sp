.subckt charge_pump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd vss

* unit current copies
Nref_n pmirror nbias vss vss nmos_lvt l=42n nfin=2 $ 2 fins: one unit from nbias, the only load on nbias
Nref_pd pmirror pmirror vdd vdd pmos_lvt l=42n nfin=2 $ 2 fins: one unit, amplifier tail reference
Nref_p nmirror pmirror vdd vdd pmos_lvt l=42n nfin=2 $ 2 fins: one unit into the sink diode
Nref_nd nmirror nmirror vss vss nmos_lvt l=42n nfin=2 $ 2 fins: one unit, sink gate reference

* leg enables
* A leg runs only while its code bit is set and preset_en is low.
Npre_p presetb preset_en vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the preset gates and four nands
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
Npg0_n pfast en0 pg0 vss nmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Npg0_p pfast enb0 pg0 vdd pmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Npg0_off pg0 en0 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds an idle leg off
Nng0_n nmirror en0 ng0 vss nmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Nng0_p nmirror enb0 ng0 vdd pmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Nng0_off ng0 enb0 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds an idle leg off
Npg1_n pfast en1 pg1 vss nmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Npg1_p pfast enb1 pg1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Npg1_off pg1 en1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds an idle leg off
Nng1_n nmirror en1 ng1 vss nmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Nng1_p nmirror enb1 ng1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Nng1_off ng1 enb1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds an idle leg off
Npg2_n pfast en2 pg2 vss nmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Npg2_p pfast enb2 pg2 vdd pmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Npg2_off pg2 en2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds an idle leg off
Nng2_n nmirror en2 ng2 vss nmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Nng2_p nmirror enb2 ng2 vdd pmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Nng2_off ng2 enb2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds an idle leg off
Npg3_n pfast en3 pg3 vss nmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Npg3_p pfast enb3 pg3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Npg3_off pg3 en3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds an idle leg off
Nng3_n nmirror en3 ng3 vss nmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Nng3_p nmirror enb3 ng3 vdd pmos_lvt l=21n nfin=1 $ 1 fin: carries gate charge only
Nng3_off ng3 enb3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds an idle leg off

* binary legs
* Each source steers between vctrl and dummy through transmission gates, so it never
* leaves saturation between pulses and both halves switch near mid-rail at any vctrl.
Nsrc0_p psrc0 pg0 vdd vdd pmos_lvt l=42n nfin=4 $ 4 fins a unit: stays in saturation at vctrl 0.50 v, 0.665 v, 125 c
Nsw0_up vctrl upb psrc0 vdd pmos_lvt l=21n nfin=1 $ 1 fin a unit: under 40 mv drop at the 0.50 v end
Nsw0_upn vctrl up psrc0 vss nmos_lvt l=21n nfin=1 $ 1 fin a unit: carries the low end of vctrl
Nsw0_upd dummy up psrc0 vdd pmos_lvt l=21n nfin=1 $ matches nsw0_up
Nsw0_updn dummy upb psrc0 vss nmos_lvt l=21n nfin=1 $ matches nsw0_upn
Nsw0_dn vctrl dn nsrc0 vss nmos_lvt l=21n nfin=1 $ 1 fin a unit: under 40 mv drop at the 0.15 v end
Nsw0_dnp vctrl dnb nsrc0 vdd pmos_lvt l=21n nfin=1 $ 1 fin a unit: carries the high end of vctrl
Nsw0_dnd dummy dnb nsrc0 vss nmos_lvt l=21n nfin=1 $ matches nsw0_dn
Nsw0_dndp dummy dn nsrc0 vdd pmos_lvt l=21n nfin=1 $ matches nsw0_dnp
Nsrc0_n nsrc0 ng0 vss vss nmos_lvt l=42n nfin=2 $ 2 fins: one unit of down current

Nsrc1_p psrc1 pg1 vdd vdd pmos_lvt l=42n nfin=8 $ 8 fins: two units of up current
Nsw1_up vctrl upb psrc1 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin a unit
Nsw1_upn vctrl up psrc1 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin a unit
Nsw1_upd dummy up psrc1 vdd pmos_lvt l=21n nfin=2 $ matches nsw1_up
Nsw1_updn dummy upb psrc1 vss nmos_lvt l=21n nfin=2 $ matches nsw1_upn
Nsw1_dn vctrl dn nsrc1 vss nmos_lvt l=21n nfin=2 $ 2 fins: 1 fin a unit
Nsw1_dnp vctrl dnb nsrc1 vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1 fin a unit
Nsw1_dnd dummy dnb nsrc1 vss nmos_lvt l=21n nfin=2 $ matches nsw1_dn
Nsw1_dndp dummy dn nsrc1 vdd pmos_lvt l=21n nfin=2 $ matches nsw1_dnp
Nsrc1_n nsrc1 ng1 vss vss nmos_lvt l=42n nfin=4 $ 4 fins: two units of down current

Nsrc2_p psrc2 pg2 vdd vdd pmos_lvt l=42n nfin=16 $ 16 fins: four units of up current
Nsw2_up vctrl upb psrc2 vdd pmos_lvt l=21n nfin=4 $ 4 fins: 1 fin a unit
Nsw2_upn vctrl up psrc2 vss nmos_lvt l=21n nfin=4 $ 4 fins: 1 fin a unit
Nsw2_upd dummy up psrc2 vdd pmos_lvt l=21n nfin=4 $ matches nsw2_up
Nsw2_updn dummy upb psrc2 vss nmos_lvt l=21n nfin=4 $ matches nsw2_upn
Nsw2_dn vctrl dn nsrc2 vss nmos_lvt l=21n nfin=4 $ 4 fins: 1 fin a unit
Nsw2_dnp vctrl dnb nsrc2 vdd pmos_lvt l=21n nfin=4 $ 4 fins: 1 fin a unit
Nsw2_dnd dummy dnb nsrc2 vss nmos_lvt l=21n nfin=4 $ matches nsw2_dn
Nsw2_dndp dummy dn nsrc2 vdd pmos_lvt l=21n nfin=4 $ matches nsw2_dnp
Nsrc2_n nsrc2 ng2 vss vss nmos_lvt l=42n nfin=8 $ 8 fins: four units of down current

Nsrc3_p psrc3 pg3 vdd vdd pmos_lvt l=42n nfin=32 $ 32 fins: eight units of up current
Nsw3_up vctrl upb psrc3 vdd pmos_lvt l=21n nfin=8 $ 8 fins: 1 fin a unit
Nsw3_upn vctrl up psrc3 vss nmos_lvt l=21n nfin=8 $ 8 fins: 1 fin a unit
Nsw3_upd dummy up psrc3 vdd pmos_lvt l=21n nfin=8 $ matches nsw3_up
Nsw3_updn dummy upb psrc3 vss nmos_lvt l=21n nfin=8 $ matches nsw3_upn
Nsw3_dn vctrl dn nsrc3 vss nmos_lvt l=21n nfin=8 $ 8 fins: 1 fin a unit
Nsw3_dnp vctrl dnb nsrc3 vdd pmos_lvt l=21n nfin=8 $ 8 fins: 1 fin a unit
Nsw3_dnd dummy dnb nsrc3 vss nmos_lvt l=21n nfin=8 $ matches nsw3_dn
Nsw3_dndp dummy dn nsrc3 vdd pmos_lvt l=21n nfin=8 $ matches nsw3_dnp
Nsrc3_n nsrc3 ng3 vss vss nmos_lvt l=42n nfin=16 $ 16 fins: eight units of down current

* steering dummy
* The capacitor takes each pulse's idle current and the few picoseconds where up and dn edges
* differ, and the buffer below returns the node to vctrl before the next reference edge.
Cdummy dummy vss {30f*cap_scale} $ 30 ff: skew charge of 75 ua over 4 ps moves it 10 mv

* dummy buffer
* Left to the idle currents, the node walks off vctrl after one-sided pulses and returns charge
* on later switching. Both input pairs share one output, as in the replica amplifier, to cover
* 0.15 to 0.50 v.
Nbuf_tn buf_tn nmirror vss vss nmos_lvt l=42n nfin=2 $ 2 fins: one unit of tail
Nbuf_na buf_la vctrl buf_tn vss nmos_lvt l=42n nfin=4 $ 4 fins: weak inversion, small gate load on vctrl
Nbuf_nb buf_lb dummy buf_tn vss nmos_lvt l=42n nfin=4 $ matches nbuf_na
Nbuf_tp buf_tp pmirror vdd vdd pmos_lvt l=42n nfin=2 $ 2 fins: one unit of tail
Nbuf_pa buf_ma vctrl buf_tp vdd pmos_lvt l=42n nfin=4 $ 4 fins: weak inversion, small gate load on vctrl
Nbuf_pb buf_mb dummy buf_tp vdd pmos_lvt l=42n nfin=4 $ matches nbuf_pa
Nbuf_la buf_la buf_la vdd vdd pmos_lvt l=42n nfin=2 $ 2 fins: one unit at balance
Nbuf_lb buf_lb buf_lb vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: half a unit
Nbuf_lb2 buf_ma buf_lb vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: 1:1 turn of the n-pair side
Nbuf_ma buf_ma buf_ma vss vss nmos_lvt l=42n nfin=2 $ 2 fins: one unit at balance
Nbuf_mb buf_mb buf_mb vss vss nmos_lvt l=42n nfin=1 $ 1 fin: half a unit
Nbuf_mb2 buf_la buf_mb vss vss nmos_lvt l=42n nfin=1 $ 1 fin: 1:1 turn of the p-pair side
Nbuf_op dummy buf_la vdd vdd pmos_lvt l=42n nfin=4 $ 4 fins: 1:2 output, two units idle
Nbuf_on dummy buf_ma vss vss nmos_lvt l=42n nfin=4 $ 4 fins: 1:2 output, two units idle

* replica leg
* Four units with both switches on; the amplifier sets the up gate so that this leg balances
* at vctrl, which matches up and dn in every leg at that vctrl.
Nrep_src_p rep_p pfast vdd vdd pmos_lvt l=42n nfin=16 $ 16 fins: four up units, lowers the replica's own mismatch
Nrep_sw_p replica vss rep_p vdd pmos_lvt l=21n nfin=4 $ 4 fins: on-state copy of the up gate
Nrep_sw_pn replica vdd rep_p vss nmos_lvt l=21n nfin=4 $ 4 fins: on-state copy of the up gate
Nrep_sw_n replica vdd rep_n vss nmos_lvt l=21n nfin=4 $ 4 fins: on-state copy of the down gate
Nrep_sw_np replica vss rep_n vdd pmos_lvt l=21n nfin=4 $ 4 fins: on-state copy of the down gate
Nrep_src_n rep_n nmirror vss vss nmos_lvt l=42n nfin=8 $ 8 fins: four units

* replica amplifier
* Both input pairs feed one output, so the gain holds across 0.15 to 0.50 v at 0.665 v.
Namp_tn tail_n nmirror vss vss nmos_lvt l=42n nfin=1 $ 1 fin: half a unit of tail
Namp_na la replica tail_n vss nmos_lvt l=42n nfin=2 $ 2 fins: weak inversion for headroom
Namp_nb lb vctrl tail_n vss nmos_lvt l=42n nfin=2 $ 2 fins: weak inversion for headroom
Namp_tp tail_p pmirror vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: half a unit of tail
Namp_pa ma replica tail_p vdd pmos_lvt l=42n nfin=2 $ 2 fins: weak inversion for headroom
Namp_pb mb vctrl tail_p vdd pmos_lvt l=42n nfin=2 $ 2 fins: weak inversion for headroom
Namp_la la la vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: mirror load
Namp_lb lb lb vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: mirror load
Namp_lb2 ma lb vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: 1:1 turn of the n-pair side
Namp_ma ma ma vss vss nmos_lvt l=42n nfin=1 $ 1 fin: mirror load
Namp_mb mb mb vss vss nmos_lvt l=42n nfin=1 $ 1 fin: mirror load
Namp_mb2 la mb vss vss nmos_lvt l=42n nfin=1 $ 1 fin: 1:1 turn of the p-pair side
Namp_op pgate la vdd vdd pmos_lvt l=42n nfin=1 $ 1 fin: 1:1 output
Namp_on pgate ma vss vss nmos_lvt l=42n nfin=1 $ 1 fin: 1:1 output

* loop compensation
Ccomp pgate vss {20f*cap_scale} $ 20 ff: keeps pgate quiet against switching
Cmiller pgate miller {40f*cap_scale} $ 40 ff: splits the amplifier and replica poles, 86 deg margin
Rzero miller replica {10k*res_scale} $ 10 kohm: near 1/gm of the replica, cancels the rhp zero

* up gate buffer
* The legs hang on a diode, so the charge of a leg gate at enable settles in
* tens of picoseconds instead of through the slow amplifier.
Nfold_p nfold pgate vdd vdd pmos_lvt l=42n nfin=2 $ 2 fins: about one unit
Nfold_nd nfold nfold vss vss nmos_lvt l=42n nfin=2 $ 2 fins: diode
Nfold_n pfast nfold vss vss nmos_lvt l=42n nfin=2 $ 2 fins: 1:1
Npfast pfast pfast vdd vdd pmos_lvt l=42n nfin=4 $ 4 fins: one unit at the legs' fins a unit, up gate for legs and replica

* preset
* The dummy is tied to vctrl as well, so it starts at vctrl when the legs come back on.
Npset_n vctrl preset_en vpreset vss nmos_lvt l=21n nfin=10 $ 10 fins: 1.5 kohm with its partner at ss, 200 ff in 2 ns
Npset_p vctrl presetb vpreset vdd pmos_lvt l=21n nfin=10 $ 10 fins: as above
Nshort_n dummy preset_en vctrl vss nmos_lvt l=21n nfin=2 $ 2 fins: no current flows, only equalizes
Nshort_p dummy presetb vctrl vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above

* wire
Cw_vctrl vctrl vss {0.15f*wire_scale}
Cw_pmirror pmirror vss {0.15f*wire_scale}
Cw_nmirror nmirror vss {0.15f*wire_scale}
Cw_presetb presetb vss {0.15f*wire_scale}
Cw_enb0 enb0 vss {0.15f*wire_scale}
Cw_enb1 enb1 vss {0.15f*wire_scale}
Cw_enb2 enb2 vss {0.15f*wire_scale}
Cw_enb3 enb3 vss {0.15f*wire_scale}
Cw_en0 en0 vss {0.15f*wire_scale}
Cw_en1 en1 vss {0.15f*wire_scale}
Cw_en2 en2 vss {0.15f*wire_scale}
Cw_en3 en3 vss {0.15f*wire_scale}
Cw_stack0 stack0 vss {0.15f*wire_scale}
Cw_stack1 stack1 vss {0.15f*wire_scale}
Cw_stack2 stack2 vss {0.15f*wire_scale}
Cw_stack3 stack3 vss {0.15f*wire_scale}
Cw_pg0 pg0 vss {0.15f*wire_scale}
Cw_pg1 pg1 vss {0.15f*wire_scale}
Cw_pg2 pg2 vss {0.15f*wire_scale}
Cw_pg3 pg3 vss {0.15f*wire_scale}
Cw_ng0 ng0 vss {0.15f*wire_scale}
Cw_ng1 ng1 vss {0.15f*wire_scale}
Cw_ng2 ng2 vss {0.15f*wire_scale}
Cw_ng3 ng3 vss {0.15f*wire_scale}
Cw_psrc0 psrc0 vss {0.15f*wire_scale}
Cw_psrc1 psrc1 vss {0.15f*wire_scale}
Cw_psrc2 psrc2 vss {0.15f*wire_scale}
Cw_psrc3 psrc3 vss {0.15f*wire_scale}
Cw_nsrc0 nsrc0 vss {0.15f*wire_scale}
Cw_nsrc1 nsrc1 vss {0.15f*wire_scale}
Cw_nsrc2 nsrc2 vss {0.15f*wire_scale}
Cw_nsrc3 nsrc3 vss {0.15f*wire_scale}
Cw_dummy dummy vss {0.15f*wire_scale}
Cw_rep_p rep_p vss {0.15f*wire_scale}
Cw_rep_n rep_n vss {0.15f*wire_scale}
Cw_replica replica vss {0.15f*wire_scale}
Cw_tail_n tail_n vss {0.15f*wire_scale}
Cw_tail_p tail_p vss {0.15f*wire_scale}
Cw_la la vss {0.15f*wire_scale}
Cw_lb lb vss {0.15f*wire_scale}
Cw_ma ma vss {0.15f*wire_scale}
Cw_mb mb vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_miller miller vss {0.15f*wire_scale}
Cw_nfold nfold vss {0.15f*wire_scale}
Cw_pfast pfast vss {0.15f*wire_scale}
Cw_buf_tn buf_tn vss {0.15f*wire_scale}
Cw_buf_tp buf_tp vss {0.15f*wire_scale}
Cw_buf_la buf_la vss {0.15f*wire_scale}
Cw_buf_lb buf_lb vss {0.15f*wire_scale}
Cw_buf_ma buf_ma vss {0.15f*wire_scale}
Cw_buf_mb buf_mb vss {0.15f*wire_scale}
.ends charge_pump
