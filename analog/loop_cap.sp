.subckt loop_cap vctrl vss
Cfilter vctrl vss {200f*cap_scale} $ K about 0.1 to 0.3 at the lock points with the pump table
.ends loop_cap
