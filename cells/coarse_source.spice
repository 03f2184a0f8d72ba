*-------------------------------------------------------------------------------
* coarse_source.spice  cascoded PMOS coarse ramp current I1
*-------------------------------------------------------------------------------
.subckt coarse_source VDD VSS OUT EN ENB IREF

*---------------------------------------- reference, cascoded diode
xref           ref_mid     IREF        VDD        VDD  sky130_fd_pr__pfet_01v8 w=20    l=0.5   ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA unit, weak inversion
xref_cas       IREF        cas_bias    ref_mid    VDD  sky130_fd_pr__pfet_01v8 w=3.3   l=0.25  ad=0.957 as=0.957 pd=7.18 ps=7.18 $ same density as the output cascode

*---------------------------------------- cascode bias
xcb_source     sink_gate   IREF        VDD        VDD  sky130_fd_pr__pfet_01v8 w=20    l=0.5   ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA
xcb_diode      sink_gate   sink_gate   VSS        VSS  sky130_fd_pr__nfet_01v8 w=4     l=1     ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb_sink       cas_bias    sink_gate   VSS        VSS  sky130_fd_pr__nfet_01v8 w=4     l=1     ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb_replica    cas_bias    cas_bias    cas_res    VDD  sky130_fd_pr__pfet_01v8 w=3.3   l=0.25  ad=0.957 as=0.957 pd=7.18 ps=7.18 $ replica of the cascodes
xr_cas         VDD         cas_res     VSS  sky130_fd_pr__res_high_po w=1 l=120 $ 5 uA x 40 kOhm is the VSD of the mirror
xc_cas         cas_bias    VSS         sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF

*---------------------------------------- output, 24 units
xout           out_mid     IREF        VDD        VDD  sky130_fd_pr__pfet_01v8 w=20    l=0.5   ad=5.8 as=5.8 pd=40.58 ps=40.58 m=24 mult=24   $ 24 x 5 uA
xout_cas       OUT         cas_gate    out_mid    VDD  sky130_fd_pr__pfet_01v8 w=79.2  l=0.25  ad=23 as=23 pd=159 ps=159 $ L = 0.25 keeps I1 within 2% up to VDD - 0.2 V

*---------------------------------------- cascode gate switch
xsw_on         cas_gate    EN          cas_bias   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_off        cas_gate    EN          VDD        VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ I1 below 10% in 0.35 ns
* The precharge capacitor sits at VSS while I1 is off and is shared with the
* cascode gate at turn-on. It takes most of the gate charge, so cas_bias does
* not jump when the gate comes down from VDD.
xsw_share      precharge   EN          cas_gate   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_empty      precharge   ENB         VSS        VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_precharge   precharge   VSS         sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 2x the cascode gate

*---------------------------------------- gate charge compensation
* When the output units enter saturation they give up channel charge, which
* would pull IREF down and raise I1 by tens of percent for tens of ns. These units, with
* source and drain on EN, take up a matching charge at the same edge.
xkick          EN          IREF        EN         VDD  sky130_fd_pr__pfet_01v8 w=20    l=0.5   ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4   $ sized for all three corners

.ends coarse_source
