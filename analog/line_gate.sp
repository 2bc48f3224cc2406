.subckt line_gate in en out en_sync vdd vss

* latch clock and data delay
Nclk_n inb in vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives the latch clocks and the delay chain
Nclk_p inb in vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Ndelay1_n delay1 inb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: delay stage
Ndelay1_p delay1 inb vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: delay stage
Ndelay2_n delay2 delay1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: delay stage
Ndelay2_p delay2 delay1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: delay stage
Ndelay3_n delay3 delay2 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives the nand
Ndelay3_p delay3 delay2 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the nand

* enable latch, transparent while in is low
* The data path to the nand lags the latch clock by three stages, so en_sync has settled before the edge it lets through.
Nlatch_pd latch_pd en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static data
Nlatch_pc hold in latch_pd vdd pmos_lvt l=21n nfin=1 $ 1 fin: opens while in is low
Nlatch_nc hold inb latch_nd vss nmos_lvt l=21n nfin=1 $ 1 fin: opens while in is low
Nlatch_nd latch_nd en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static data
Nkeep_pd keep_pd en_sync vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: feedback, only holds the node
Nkeep_pc hold inb keep_pd vdd pmos_lvt l=21n nfin=1 $ 1 fin: closes the loop while in is high
Nkeep_nc hold in keep_nd vss nmos_lvt l=21n nfin=1 $ 1 fin: closes the loop while in is high
Nkeep_nd keep_nd en_sync vss vss nmos_lvt l=21n nfin=1 $ 1 fin: feedback, only holds the node
Nsync_n en_sync hold vss vss nmos_lvt l=21n nfin=3 $ 3 fins: drives the detector reset pins and the nand
Nsync_p en_sync hold vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: as above

* gate
Nnand_pa gated delay3 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: same rise as the output stage needs
Nnand_pb gated en_sync vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nnand_na gated delay3 nand_stack vss nmos_lvt l=21n nfin=3 $ 3 fins: two in series, fall near the rise
Nnand_nb nand_stack en_sync vss vss nmos_lvt l=21n nfin=3 $ 3 fins: as above
Nout_n out gated vss vss nmos_lvt l=21n nfin=3 $ 3 fins: cell 0 and a copy of the detector input, or the detector input and copies of cells 0 and 1
Nout_p out gated vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: as above

Cw_inb inb vss {0.15f*wire_scale}
Cw_delay1 delay1 vss {0.15f*wire_scale}
Cw_delay2 delay2 vss {0.15f*wire_scale}
Cw_delay3 delay3 vss {0.15f*wire_scale}
Cw_latch_pd latch_pd vss {0.15f*wire_scale}
Cw_latch_nd latch_nd vss {0.15f*wire_scale}
Cw_keep_pd keep_pd vss {0.15f*wire_scale}
Cw_keep_nd keep_nd vss {0.15f*wire_scale}
Cw_hold hold vss {0.15f*wire_scale}
Cw_en_sync en_sync vss {0.15f*wire_scale}
Cw_gated gated vss {0.15f*wire_scale}
Cw_nand_stack nand_stack vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends line_gate
