hold: mixer sample after a 20 us track against one after a 100 ns track
* make hold-long runs the same deck with a 0.5 ms track
.param t_edge=19.958u
.include hold.spice
.end
