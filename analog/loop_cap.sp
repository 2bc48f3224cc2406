.subckt loop_cap vctrl vss
Cfilter vctrl vss {340f*cap_scale} $ 340 ff: sets k with the pump table; large, so the pump runs more current against its charge offsets
.ends loop_cap
