* ============================================================================
* channel_static.inc    Channel at code 16 with the strobe low
* ============================================================================
Xdut in comp strobe trim0 trim1 trim2 trim3 trim4 vref vth
+ ibias_csa ibias_gain ibias_dac ibias_comp ifeedback vhigh vlow vdda vddd 0 gpf_channel
Vhigh       vhigh_src   0  {vhigh}
Vlow        vlow_src    0  {vhigh - 0.064}
Vstrobe     strobe      0  0
Vtrim0      trim0       0  0
Vtrim1      trim1       0  0
Vtrim2      trim2       0  0
Vtrim3      trim3       0  0
Vtrim4      trim4       0  {vddd}
Ccomp_load  comp        0  5f
