comparator_ramp: comparator recovery from a 0.3 mV/ns falling input
* ============================================================================
* comparator_ramp.sp    Comparator out of saturation on a falling ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param vcm    = 0.4
.param vstart = 30m
.param slope  = 0.3e6
.param tramp  = 300n
.param tspan  = 200n

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
ibias ib   0 1u

* the differential source crosses zero 100 ns after the ramp starts
vsp sp 0 pwl(0 {vcm+vstart/2} {tramp} {vcm+vstart/2} {tramp+tspan} {vcm+vstart/2-0.5*slope*tspan})
vsn sn 0 pwl(0 {vcm-vstart/2} {tramp} {vcm-vstart/2} {tramp+tspan} {vcm-vstart/2+0.5*slope*tspan})
rsp sp inp 190k
rsn sn inn 190k

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------
xdut  inp inn out ib vdda 0 gpf_comparator
xload bufout out vddd 0 sg13g2_buf_1
cload bufout 0 2f

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 50p 500n

meas tran vsupply avg v(vdda) from=100n to=150n
let half = vsupply/2
meas tran tzero when v(sp)=v(sn) fall=1 from=250n
meas tran tfall when v(out)=half fall=1 from=250n
let recovery_ns = (tfall - tzero)*1e9
echo "recovery_ns = $&recovery_ns"
.endc
.end
