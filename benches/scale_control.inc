* ============================================================================
* scale_control.inc    Injection scale, measured mid-run
* ============================================================================
.control
* Steps are peak minus a baseline extrapolated from two points before the
* charge, because the previous charge is still decaying.
let amp = v(xdut.out)
let step_volts = v(vhigh) - v(vlow)
meas tran ref_b1 find amp at=0.575u
meas tran ref_b2 find amp at=0.595u
meas tran ref_pk max amp from=0.6u to=0.7u
meas tran ref_t max_at amp from=0.6u to=0.7u
meas tran in1_b1 find amp at=1.175u
meas tran in1_b2 find amp at=1.195u
meas tran in1_pk max amp from=1.2u to=1.3u
meas tran in1_t max_at amp from=1.2u to=1.3u
meas tran in2_b1 find amp at=2.075u
meas tran in2_b2 find amp at=2.095u
meas tran in2_pk max amp from=2.1u to=2.2u
meas tran in2_t max_at amp from=2.1u to=2.2u
meas tran dv1 find step_volts at=1.19u
meas tran dv2 find step_volts at=2.09u
let ref_step = ref_pk - ref_b2 - (ref_b2 - ref_b1)*(ref_t - 0.595u)/20n
let in1_step = in1_pk - in1_b2 - (in1_b2 - in1_b1)*(in1_t - 1.195u)/20n
let in2_step = in2_pk - in2_b2 - (in2_b2 - in2_b1)*(in2_t - 2.095u)/20n
let q1 = 1000*in1_step/ref_step
let q2 = 1000*in2_step/ref_step
let slope = (q2 - q1)/(dv2 - dv1)
let intercept = q1 - slope*dv1
echo "injector_e_per_v = $&slope"
echo "injector_offset_e = $&intercept"
let kscale_new = 1000/slope
let koffset_new = -intercept/slope
alter @vkscale[dc] = kscale_new
alter @vkoffset[dc] = koffset_new
.endc
