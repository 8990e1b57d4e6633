* clearing: injection scale, start-up trim, then a large hit and 1500 e some crossings later
* ============================================================================
* clearing.sp    Second hit after a large hit on the trimmed channel
* ============================================================================
.include $ROOT/benches/channel_params.inc
.include $ROOT/blocks/gpf_core.sp
.include $ROOT/blocks/gpf_channel.sp
.include $ROOT/benches/channel_bench.inc
.include $ROOT/benches/channel_sensor.inc
.include $ROOT/benches/channel_logic.inc
.include $ROOT/benches/channel_run.inc

* ----------------------------------------------------------------------------
* Large hit, then the second hit gap crossings later
* ----------------------------------------------------------------------------
* The record ends 16.5 us in, so gaps up to 6 crossings keep a crossing of
* record after the second hit.
.param t_case    = 13.5u
.param q_first   = 20000
.param q_second  = 1500
.param gap       = 1

* trim charge from the end of the scale runs on
Vcharge_bench charge_bench 0 pwl(0 0 {t_scale_end} 0 {t_scale_end + 1n} {q_trim/1000})
Vrequest_bench request_bench 0 dc 0

Icase       in 0 pwl(0 0
+ {t_case} 0 {t_case + 0.5n} {q_first*electron/1.5n} {t_case + 1.5n} {q_first*electron/1.5n} {t_case + 2n} 0
+ {t_case + gap*period} 0 {t_case + gap*period + 0.5n} {q_second*electron/1.5n}
+ {t_case + gap*period + 1.5n} {q_second*electron/1.5n} {t_case + gap*period + 2n} 0)

.control
set wr_singlescale
set wr_vecnames
save v(clk_a) v(comp_a) v(hit_a) v(done_a) v(strobe_a) v(trim0_a) v(trim1_a) v(trim2_a) v(trim3_a) v(trim4_a)
+ v(xdut.out) v(xdut.outp) v(xdut.outn) v(vlow) v(vhigh)
stop when time = 2.9u
tran 0.5n 16.5u
.endc

.include $ROOT/benches/scale_control.inc

.control
resume
wrdata clearing.txt v(clk_a) v(comp_a) v(hit_a) v(done_a) v(strobe_a) v(trim0_a) v(trim1_a) v(trim2_a) v(trim3_a) v(trim4_a)
+ v(xdut.out) v(xdut.outp) v(xdut.outn)
.endc
.end
