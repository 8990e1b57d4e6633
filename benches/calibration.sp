* calibration: injection scale, start-up trim, then a 900 to 1100 e staircase
* ============================================================================
* calibration.sp    Threshold after the start-up trim, in true electrons
* ============================================================================
.include $ROOT/benches/channel_params.inc
.include $ROOT/blocks/gpf_core.sp
.include $ROOT/blocks/gpf_channel.sp
.include $ROOT/benches/channel_bench.inc
.include $ROOT/benches/channel_sensor.inc
.include $ROOT/benches/channel_logic.inc
.include $ROOT/benches/channel_run.inc

* ----------------------------------------------------------------------------
* Staircase
* ----------------------------------------------------------------------------
* 21 injections of 900 to 1100 e, one every three crossings. The charge for
* each step is set a crossing after the previous release, while the plate
* sits on vhigh.
.param t_stair  = 13.0u
.param q_start  = 900
.param q_step   = 10
.param steps    = 21
.param spacing  = {3*period}

Bcharge_bench  charge_bench  0 v = time < {t_scale_end} ? 0 : (time < {t_stair - period} ? {q_trim/1000} :
+   ({q_start} + {q_step}*min(floor((time - {t_stair} + {period})/{spacing}), {steps - 1}))/1000)
Vrequest_bench request_bench 0 pulse(0 {vddd} {t_stair} 1n 1n {period - 2n} {spacing})

.control
set wr_singlescale
set wr_vecnames
save v(clk_a) v(comp_a) v(hit_a) v(done_a) v(strobe_a) v(trim0_a) v(trim1_a) v(trim2_a) v(trim3_a) v(trim4_a)
+ v(xdut.xcore.xcsa.amp) v(vlow) v(vhigh)
stop when time = 2.9u
tran 0.5n 32.5u
.endc

.include $ROOT/benches/scale_control.inc

.control
resume
wrdata calibration.txt v(clk_a) v(comp_a) v(hit_a) v(done_a) v(strobe_a) v(trim0_a) v(trim1_a) v(trim2_a) v(trim3_a) v(trim4_a)
+ v(vhigh) v(vlow)
.endc
.end
