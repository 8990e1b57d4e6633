* ============================================================================
* gpf_channel.sp    Analog channel with kit cells at its digital pins
* ============================================================================
.subckt gpf_channel in comp strobe trim0 trim1 trim2 trim3 trim4 vref vth
+ ibias_csa ibias_gain ibias_dac ibias_comp ifeedback vhigh vlow vdda vddd vssa

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
Xcore   in out ref vref vth ibias_csa ifeedback strobe_buf vhigh vlow vdda vddd vssa gpf_core
Xgain   out ref outp outn ibias_gain vdda vssa gpf_gain_stage
Xdac    outp outn trim0_buf trim1_buf trim2_buf trim3_buf trim4_buf ibias_dac vdda vddd vssa gpf_trim_dac
Xcomp   outp outn comp_int ibias_comp vdda vssa gpf_comparator

* ----------------------------------------------------------------------------
* Digital pins
* ----------------------------------------------------------------------------
Xbuf_comp    comp      comp_int  vddd vssa sg13g2_buf_1
Xbuf_strobe  strobe_buf strobe   vddd vssa sg13g2_buf_1
Xbuf_trim0   trim0_buf trim0     vddd vssa sg13g2_buf_1
Xbuf_trim1   trim1_buf trim1     vddd vssa sg13g2_buf_1
Xbuf_trim2   trim2_buf trim2     vddd vssa sg13g2_buf_1
Xbuf_trim3   trim3_buf trim3     vddd vssa sg13g2_buf_1
Xbuf_trim4   trim4_buf trim4     vddd vssa sg13g2_buf_1

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
Cw_out      out        vssa 10f
Cw_ref      ref        vssa 10f
Cw_outp     outp       vssa 5f
Cw_outn     outn       vssa 5f
Cw_comp     comp_int   vssa 3f
Cw_strobe   strobe_buf vssa 5f
.ends gpf_channel
