hold_long: mixer sample after a 0.5 ms track against one after a 100 ns track
.param t_edge=499.958u
.include hold.spice
.end
