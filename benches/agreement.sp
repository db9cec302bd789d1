agreement: the channel tone, one chopped pair from the first edge after reset
.param t_period=4u t_first=0.5u t_quarter=1u t_high=1.999u chopped=1 t_release=0.1u
.include rig.spice

* the phase is 30 degrees at every rising edge of clk_i (0.5 us + k * 4 us)
vrx rxsrc 0 sin({vcm} 0.4 250k 0 0 -15)

.control
save v(xdut.vcmb)
tran 1n 6.45u 0 10n
.endc
.end
