injector: charge per volt of the test-charge injector
* ============================================================================
* injector.sp    Injector charge at 64 mV and 128 mV steps
* ============================================================================

.param vvg    = 0.80
.param vhigh  = 0.40
.param vstep  = 0.064
.param cbench = 10p

* The bench capacitor moves only about 16 uV for 1000 e. Node 0 is therefore
* placed at the virtual ground, so that out is resolved near 0 V instead of
* within reltol of 0.8 V.
.option method=gear reltol=1e-5 vntol=1e-12 abstol=1e-15

* ----------------------------------------------------------------------------
* Supplies and levels
* ----------------------------------------------------------------------------
* vdda feeds nothing here, the injector runs on vddd alone
Vssa    vssa    0     {-vvg}
Vdda    vdda    vssa  {vdd}
Vddd    vddd    vssa  {vddd}
Vdrive  vdrive  vssa  {vddd}
Vhigh   vhigh   vssa  {vhigh}
Vlow    vlow    vssa  {vhigh - vstep}

* ----------------------------------------------------------------------------
* Strobe from a kit buffer
* ----------------------------------------------------------------------------
Vstrobe strobe_in vssa  PULSE(0 {vddd} 100n 0.2n 0.2n 300n 1u)
Xdrive  strobe    strobe_in  vdrive  vssa  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Injector into the bench capacitor
* ----------------------------------------------------------------------------
Xinj    out  strobe  vhigh  vlow  vddd  vssa  gpf_injector
Cbench  out     vssa  {cbench}
Rhold   out     0     100G

.control
set noaskquit

* one run for each step size
foreach n 1 2
  let size = 0.064*$n
  alterparam vstep = $&size
  reset
  tran 20p 700n

  * levels and edges
  let cb      = @cbench[capacitance]
  let stb     = v(strobe) - v(vssa)
  let ghigh   = v(xinj.gate_high) - v(vssa)
  let glow    = v(xinj.gate_low) - v(vssa)
  let half    = 0.5*(v(vddd)[0] - v(vssa)[0])
  let off     = 0.2*(v(vddd)[0] - v(vssa)[0])
  let perr    = abs(v(xinj.plate) - v(vlow))
  meas tran t_rise   when stb=$&half rise=1
  meas tran t_settle when perr=1e-4 cross=last from=100n to=390n

  * charge on the bench capacitor
  meas tran v_before find v(out) at=95n
  meas tran v_after  find v(out) at=380n
  meas tran v_back   find v(out) at=690n

  * dead time at both edges
  meas tran t_high_off when ghigh=$&off fall=1
  meas tran t_low_on   when glow=$&off  rise=1
  meas tran t_low_off  when glow=$&off  fall=1
  meas tran t_high_on  when ghigh=$&off rise=1
  meas tran i_static   find i(Vddd) at=380n

  let q_fall  = cb*(v_after - v_before)/1.602176634e-19
  let q_rise  = cb*(v_back - v_after)/1.602176634e-19
  let dv      = (v(vlow)[0] - v(vhigh)[0])*1e3
  let settle  = (t_settle - t_rise)*1e9
  let gap     = (t_low_on - t_high_off)*1e9
  let gap2    = (t_high_on - t_low_off)*1e9
  if gap2 < gap
    let gap   = gap2
  end
  let overlap = vecmax((ghigh + glow - abs(ghigh - glow))/2)
  let idd     = -i_static*1e9
end

* charge per volt and intercept, in e and mV
let echarge = 1.602176634e-19
let dv1     = tran1.dv
let dv2     = tran2.dv
let qf1     = tran1.q_fall
let qf2     = tran2.q_fall
let qr1     = tran1.q_rise
let qr2     = tran2.q_rise
let cap     = (qf2 - qf1)/(dv2 - dv1)
let cap_ff  = cap*echarge*1e18
let ft_e    = -(qf1 - cap*dv1)
let capr    = (qr2 - qr1)/(dv1 - dv2)
let capr_ff = capr*echarge*1e18
let ftr_e   = -(qr1 + capr*dv1)
let e64     = -qf1
let e128    = -qf2

* worst timing of the two runs
let settle  = tran1.settle
let gap     = tran1.gap
let overlap = tran1.overlap
if tran2.settle > settle
  let settle = tran2.settle
end
if tran2.gap < gap
  let gap = tran2.gap
end
if tran2.overlap > overlap
  let overlap = tran2.overlap
end
let idd     = tran1.idd

echo "cap_ff = $&cap_ff"
echo "feedthrough_e = $&ft_e"
echo "inj_q64_e = $&e64"
echo "inj_q128_e = $&e128"
echo "inj_return_cap_ff = $&capr_ff"
echo "inj_return_feedthrough_e = $&ftr_e"
echo "inj_settle_ns = $&settle"
echo "inj_gap_ns = $&gap"
echo "inj_gate_overlap_v = $&overlap"
echo "inj_iddd_static_na = $&idd"
.endc
.end
