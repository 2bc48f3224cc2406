.subckt preset_replica nbias vpreset vdd vss

* vctrl at 0.08 of the fixed current, for the search and the pump preset
Nrd feed feed vdd vdd pmos_lvt l=42n nfin=9 $ local pmos reference for the replica, 9:8 to nrf
Nrs feed nbias vss vss nmos_lvt l=42n nfin=6 $ 3 units into the local reference
Nrf vpreset feed vdd vdd pmos_lvt l=42n nfin=8 $ 13.3 uA into the replica, enough to preset the loop capacitor
Nrc vpreset vpreset rtail vss nmos_lvt l=42n nfin=40 $ 2.5 x the control device, fed 2.5 x 0.076 of ctrl_bias's fixed current, which the cells see as 0.08
Nrt rtail nbias vss vss nmos_lvt l=42n nfin=25 $ 2.5 x the tail, so the replica sees the same source drop
Nrt_r rtail nbias vss vss nmos_rvt l=42n nfin=42 $ 2.5 x the tail's regular-threshold part, to the nearest fin

Cw1 feed vss {0.15f*wire_scale}
Cw2 rtail vss {0.15f*wire_scale}
Cw3 vpreset vss {0.15f*wire_scale}
.ends
