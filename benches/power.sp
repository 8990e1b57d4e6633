* power: idle power of the channel, both supplies
* ============================================================================
* power.sp    Idle power from a transient
* ============================================================================
.include $ROOT/benches/channel_params.inc
.include $ROOT/blocks/gpf_core.sp
.include $ROOT/blocks/gpf_channel.sp
.include $ROOT/benches/channel_bench.inc
.include $ROOT/benches/channel_sensor.inc

* ----------------------------------------------------------------------------
* Channel at mid code, strobe low
* ----------------------------------------------------------------------------
* The bias references are drawn from vdda through the blocks' diodes, so
* the vdda current counts them.
.include $ROOT/benches/channel_static.inc

.control
tran 1n 3u
meas tran analog_current avg i(vdda) from=1u to=3u
meas tran digital_current avg i(vddd) from=1u to=3u
meas tran analog_volts avg v(vdda) from=1u to=3u
meas tran digital_volts avg v(vddd) from=1u to=3u
let analog_uw = -analog_current*analog_volts*1e6
let digital_uw = -digital_current*digital_volts*1e6
let power_uw = analog_uw + digital_uw
echo "analog_uw = $&analog_uw"
echo "digital_uw = $&digital_uw"
echo "power_uw = $&power_uw"
.endc
.end
