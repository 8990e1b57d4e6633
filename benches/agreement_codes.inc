* ============================================================================
* agreement_codes.inc    Transistor threshold of a list of trim codes
* ============================================================================

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* The trials step the injector one crossing at a time, as the start-up search
* does, and start once the operating point has settled.
.param t_search  = 1.2u
.param trials    = 5
.param spacing   = {3*period}
.param t_end     = {t_search + trials*spacing}
.param bit0      = 0
.param bit1      = 0
.param bit2      = 0
.param bit3      = 0
.param bit4      = 1

* ----------------------------------------------------------------------------
* Channel, code set by parameters
* ----------------------------------------------------------------------------
Xdut in comp strobe trim0 trim1 trim2 trim3 trim4 vref vth
+ ibias_csa ibias_gain ibias_dac ibias_comp ifeedback vhigh vlow vdda vddd 0 gpf_channel
Ccomp_load  comp        0  5f

Vtrim0      trim0_src   0  {bit0*vddd}
Vtrim1      trim1_src   0  {bit1*vddd}
Vtrim2      trim2_src   0  {bit2*vddd}
Vtrim3      trim3_src   0  {bit3*vddd}
Vtrim4      trim4_src   0  {bit4*vddd}
Rtrim0      trim0_src   trim0  100
Rtrim1      trim1_src   trim1  100
Rtrim2      trim2_src   trim2  100
Rtrim3      trim3_src   trim3  100
Rtrim4      trim4_src   trim4  100

* ----------------------------------------------------------------------------
* Injector trials
* ----------------------------------------------------------------------------
Vtrial      trial_src   0  pulse(0 {vddd} {t_search} 1n 1n {period - 2n} {spacing})
Rstrobe     trial_src   strobe  100
Vhigh       vhigh_src   0  {vhigh}
Vstep       trial_step  0  dc 0
Blow        vlow_src    0  v = {vhigh} - v(trial_step)

.csparam t_search = {t_search}
.csparam spacing  = {spacing}
.csparam period   = {period}
.csparam trials   = {trials}
.csparam t_end    = {t_end}
.csparam level    = {vddd/2}

* ----------------------------------------------------------------------------
* Bisection of each code
* ----------------------------------------------------------------------------
* codes, bits, and the bracket of each code in volts of injector step
* (low_volts, high_volts) come from the control block written ahead of this one.
.control
save v(comp) v(strobe)
let index = 0
while index < length(codes)
  let bit = bits0[index]
  alterparam bit0 = $&bit
  let bit = bits1[index]
  alterparam bit1 = $&bit
  let bit = bits2[index]
  alterparam bit2 = $&bit
  let bit = bits3[index]
  alterparam bit3 = $&bit
  let bit = bits4[index]
  alterparam bit4 = $&bit
  reset
  let low = low_volts[index]
  let high = high_volts[index]
  let trial = 0
  stop when time = 0.1u
  tran 0.5n $&t_end 0 2n
  * one pass more than trials, to judge the last trial before the end
  while trial <= trials
    let t_set = t_search + trial*spacing - period
    stop when time = $&t_set
    resume
    if trial > 0
      let t_from = t_search + (trial - 1)*spacing
      let t_to = t_from + period
      meas tran comp_peak max v(comp) from=$&t_from to=$&t_to
      if comp_peak > level
        let high = trial_volts
      else
        let low = trial_volts
      end
    end
    if trial < trials
      let trial_volts = (low + high)/2
      alter @vstep[dc] = trial_volts
    end
    let trial = trial + 1
  end
  resume
  let code = codes[index]
  echo "code $&code low_volts $&low high_volts $&high"
  delete all
  destroy all
  let index = index + 1
end
.endc
