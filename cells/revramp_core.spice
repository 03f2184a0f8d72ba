*-------------------------------------------------------------------------------
* revramp_core.spice  threshold comparator with both ramp sources
*-------------------------------------------------------------------------------
.include comparator.spice
.include phase_latch.spice
.include coarse_source.spice
.include fine_source.spice

.subckt revramp_core VDD VSS VC VO VCM VANT CRST CLKP PR RUN T0 T1 T2 T3
+ IBPRE IBTHR IBCRS IBFIN S STB Q1 Q2
xcmp   VDD VSS VC VCM VANT e1 CRST IBPRE IBTHR cmp comparator
xphase VDD VSS cmp CLKP PR RUN e1 e1b e2 e2b S STB Q1 Q2 phase_latch
xi1    VDD VSS VO e1 e1b IBCRS coarse_source
xi2    VDD VSS VO e2 e2b IBFIN T0 T1 T2 T3 fine_source
.ends revramp_core
