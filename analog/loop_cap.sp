.subckt loop_cap vctrl vss
Cfilter vctrl vss {200f*cap_scale} $ 200 ff: loop gain k near 0.16 at the band's pump code
.ends loop_cap
