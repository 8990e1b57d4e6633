* ============================================================================
* channel_bench.inc    Supplies and references of the channel
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdda        vdda        0  {vdd}
Vddd        vddd        0  {vddd}

* ----------------------------------------------------------------------------
* Bias references, drawn from vdda through each block's diode
* ----------------------------------------------------------------------------
Ibias_csa   ibias_csa   0  1u
Rbias_csa   ibias_csa   0  100meg
Ibias_gain  ibias_gain  0  1u
Rbias_gain  ibias_gain  0  100meg
Ibias_comp  ibias_comp  0  {ibias_comp}
Rbias_comp  ibias_comp  0  100meg
Ibias_dac   ibias_dac   0  {ibias_dac}
Rbias_dac   ibias_dac   0  10g
Ifeedback   vdda        ifeedback  {ifeedback}
Rfeedback   ifeedback   0  10g

* ----------------------------------------------------------------------------
* Levels, 1 kOhm sources
* ----------------------------------------------------------------------------
Vvref       vref_src    0  {vref}
Rvref       vref_src    vref  1k
Vvth        vth_src     0  {vref + vth_offset}
Rvth        vth_src     vth   1k
Rvhigh      vhigh_src   vhigh 1k
Rvlow       vlow_src    vlow  1k
