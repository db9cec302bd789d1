offset: one chopped pair at 1 us spacing with rxin held at vcm
.param t_period=2u t_first=0.5u t_quarter=1u t_high=0.999u chopped=1 t_release=0.1u
.include rig.spice

vrx rxsrc 0 {vcm}

.control
save v(xdut.vcmb) v(vcm_in)
tran 1n 4.45u 0 10n
meas tran vcmb0 avg v(xdut.vcmb) from=0.40u to=0.50u
meas tran vcmb1 avg v(xdut.vcmb) from=2.40u to=2.50u
meas tran vin0 avg v(vcm_in) from=0.40u to=0.50u
let buffer_error0_mv = (vcmb0 - vin0) * 1000
let buffer_error1_mv = (vcmb1 - vin0) * 1000
let buffer_unchopped_mv = (buffer_error0_mv + buffer_error1_mv) / 2
print buffer_error0_mv buffer_error1_mv buffer_unchopped_mv
.endc
.end
