.subckt loop_cap vctrl vss
Cfilter vctrl vss {200f*cap_scale} $ 200 ff: loop gain k near 0.2 near lock at tt with the pump table
.ends loop_cap
