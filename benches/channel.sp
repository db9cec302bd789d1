channel: 250 kHz, 400 mV tone at 30 degrees, warm-up pair then one chopped pair
.param t_period=4u t_first=2u t_quarter=1u t_high=1.999u chopped=1 t_release=0.5u
.include rig.spice

* the phase is 30 degrees at every rising edge of clk_i (2 us + k * 4 us)
vrx rxsrc 0 sin({vcm} 0.4 250k 0 0 -150)

.control
save v(xdut.vcmb)
tran 1n 15.95u 0 10n
.endc
.end
