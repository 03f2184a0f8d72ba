*-------------------------------------------------------------------------------
* logic_cosim.spice  sequencer RTL in Icarus through d_cosim
*-------------------------------------------------------------------------------
* The RTL is compiled by make into build/rtl/revramp_cosim.vvp, and d_cosim
* takes its vectors MSB first. The input bridge has one threshold, because
* Icarus counts 0 to x and x to 1 as two rising edges. The output bridges
* drive the kit gates of the switch drivers, as the flip-flops would, and the
* CODE and VALID pins.
.subckt revramp_logic VDD VSS CLK RST_N DH DL EARLY READY
+ LRUN LINSW LCRST LXSEL_A LXSEL_B LSUM_A LSUM_B LSMP_A LSMP_B
+ LTOV_A LDP_A LDZ_A LDN_A LTOV_B LDP_B LDZ_B LDN_B LOS_A LOS_B
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 VALID

*---------------------------------------- input gates, as the flip-flops load them
xiclk CLK   VSS VSS VDD VDD bclk  sky130_fd_sc_hd__clkbuf_1
xirst RST_N VSS VSS VDD VDD brst  sky130_fd_sc_hd__buf_1
xidh  DH    VSS VSS VDD VDD bdh   sky130_fd_sc_hd__buf_1
xidl  DL    VSS VSS VDD VDD bdl   sky130_fd_sc_hd__buf_1
xiea  EARLY VSS VSS VDD VDD bea   sky130_fd_sc_hd__buf_1
xird  READY VSS VSS VDD VDD brd   sky130_fd_sc_hd__buf_1

*---------------------------------------- sequencer
ain [brd bea bdl bdh brst bclk] [drd dea ddl ddh drst dclk] logic_in
adut [drd dea ddl ddh drst dclk]
+ [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dosb dosa
+  dtovb ddpb ddzb ddnb dtova ddpa ddza ddna
+  dsmpb dsmpa dsumb dsuma dxselb dxsela dcrst dinsw drun] null sequencer
aout [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dosb dosa
+  dtovb ddpb ddzb ddnb dtova ddpa ddza ddna
+  dsmpb dsmpa dsumb dsuma dxselb dxsela dcrst dinsw drun]
+ [VALID CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 LOS_B LOS_A
+  LTOV_B LDP_B LDZ_B LDN_B LTOV_A LDP_A LDZ_A LDN_A
+  LSMP_B LSMP_A LSUM_B LSUM_A LXSEL_B LXSEL_A LCRST LINSW LRUN] logic_out

.model logic_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model sequencer d_cosim (simulation="ivlng" sim_args=["revramp_cosim.vvp"] delay=0.3n)
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.15n t_fall=0.15n)

.ends revramp_logic
