reset: sampling edges during reset, then the channel tone with its first I edge 200 ns after release
.param t_period=4u t_first=0.7u t_quarter=1u t_high=1.999u chopped=1 t_release=4.5u
.include rig.spice

* clk_i rises at 0.7 us and clk_q at 1.7 us in reset; the pair is I0 at 4.7 us to Q1 at 9.7 us
* the phase is 30 degrees at every rising edge of clk_i (0.7 us + k * 4 us)
vrx rxsrc 0 sin({vcm} 0.4 250k 0 0 -33)

.control
save v(xdut.vcmb)
tran 1n 10.65u 0 10n
.endc
.end
