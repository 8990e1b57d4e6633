* ============================================================================
* gpf_core.sp    Drawn core: charge amplifier and injector
* ============================================================================
.subckt gpf_core in out ref vref vth ibias ifeedback strobe vhigh vlow vdda vddd vssa
Xcsa       in in out ref vref vth ibias ifeedback vdda vssa gpf_csa
Xinjector  in strobe vhigh vlow vddd vssa gpf_injector
.ends gpf_core
