* noise: ENC of the channel from .noise and a one-electron transient
* ============================================================================
* noise.sp    Equivalent noise charge at the gain-stage output
* ============================================================================
.include $ROOT/benches/channel_params.inc
.include $ROOT/blocks/gpf_core.sp
.include $ROOT/blocks/gpf_channel.sp
.include $ROOT/benches/channel_bench.inc
.include $ROOT/benches/channel_sensor.inc

* ----------------------------------------------------------------------------
* Channel at mid code, strobe low
* ----------------------------------------------------------------------------
.param q_probe = 100
.param t_probe = 0.4u

.include $ROOT/benches/channel_static.inc

* probe charge, small enough to stay linear and below the threshold
Iprobe      in 0 dc 0 ac 1 pwl(0 0 {t_probe} 0 {t_probe + 0.5n} {q_probe*electron/1.5n}
+                    {t_probe + 1.5n} {q_probe*electron/1.5n} {t_probe + 2n} 0)

.control
tran 0.2n 1u
let vd = v(xdut.outp) - v(xdut.outn)
meas tran base find vd at=0.39u
meas tran peak max vd from=0.4u to=0.8u
meas tran peak_time max_at vd from=0.4u to=0.8u
let signal_v_per_e = (peak - base)/100
let peaking_ns = (peak_time - 0.4u)*1e9
echo "signal_v_per_e = $&signal_v_per_e"
echo "peaking_ns = $&peaking_ns"
meas tran out_rest_v find v(xdut.out) at=0.39u
noise v(xdut.outp, xdut.outn) Iprobe dec 20 1k 1G 1
setplot noise2
print all
.endc
.end
