slow_tone: 125 kHz, 400 mV tone at 30 degrees, warm-up pair then one chopped pair opened by the window
.param t_period=8u t_first=1u t_quarter=2u t_high=3.999u chopped=1 t_release=0.5u
.include rig.spice

* the phase is 30 degrees at every rising edge of clk_i (1 us + k * 8 us)
vrx rxsrc 0 sin({vcm} 0.4 125k 0 0 -15)

.control
save v(xdut.vcmb)
tran 1n 27.95u 0 10n
.endc
.end
