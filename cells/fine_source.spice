*-------------------------------------------------------------------------------
* fine_source.spice  cascoded NMOS fine ramp current I2 with trim
*-------------------------------------------------------------------------------
.subckt fine_source VDD VSS OUT EN ENB IREF T0 T1 T2 T3

*---------------------------------------- trim inverters
xinv_p0        trim_n0     T0          VDD        VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n0        trim_n0     T0          VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_p1        trim_n1     T1          VDD        VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n1        trim_n1     T1          VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_p2        trim_n2     T2          VDD        VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n2        trim_n2     T2          VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_p3        trim_n3     T3          VDD        VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n3        trim_n3     T3          VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58

*---------------------------------------- reference, 46 units
* IREF is the cascode gate of the reference, 5 uA x R above its bottom gate.
xr_ref         IREF        ref_gate    VSS  sky130_fd_pr__res_high_po w=1 l=213 $ 70 kOhm gives 0.18 V VDS at the mirror
xref_cas       ref_gate    IREF        ref_mid    VSS  sky130_fd_pr__nfet_01v8 w=4     l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58
xref           ref_mid     ref_gate    VSS        VSS  sky130_fd_pr__nfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=46 mult=46   $ 0.11 uA units, weak inversion

*---------------------------------------- first DAC, 15 + code units
xdac1_cas      mirror_gate IREF        dac1_mid   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the reference cascode
xdac1_fixed        dac1_mid    ref_gate    VSS        VSS  sky130_fd_pr__nfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15 mult=15   $ fixed part
xdac1_bit3       dac1_mid    dac1_gate3  VSS        VSS  sky130_fd_pr__nfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8   $ bit 3
xdac1_bit2       dac1_mid    dac1_gate2  VSS        VSS  sky130_fd_pr__nfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4   $ bit 2
xdac1_bit1       dac1_mid    dac1_gate1  VSS        VSS  sky130_fd_pr__nfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2   $ bit 1
xdac1_29       dac1_mid    dac1_gate0  VSS        VSS  sky130_fd_pr__nfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0
* Only the unit gates are switched, so no switch carries output current.
xdac1_on_n0    dac1_gate0  T0          ref_gate   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_on_p0    dac1_gate0  trim_n0     ref_gate   VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_off0     dac1_gate0  trim_n0     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_on_n1    dac1_gate1  T1          ref_gate   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_on_p1    dac1_gate1  trim_n1     ref_gate   VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_off1     dac1_gate1  trim_n1     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_on_n2    dac1_gate2  T2          ref_gate   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_on_p2    dac1_gate2  trim_n2     ref_gate   VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_off2     dac1_gate2  trim_n2     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_on_n3    dac1_gate3  T3          ref_gate   VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_on_p3    dac1_gate3  trim_n3     ref_gate   VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1_off3     dac1_gate3  trim_n3     VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58

*---------------------------------------- PMOS diode, 23 units
xmirror        mirror_gate mirror_gate VDD        VDD  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=23 mult=23   $ same unit as the second DAC

*---------------------------------------- second DAC, 15 + code units
xdac2_fixed        out_gate    mirror_gate VDD        VDD  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15 mult=15   $ fixed part
xdac2_bit3       out_gate    dac2_gate3  VDD        VDD  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8   $ bit 3
xdac2_bit2       out_gate    dac2_gate2  VDD        VDD  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4   $ bit 2
xdac2_bit1       out_gate    dac2_gate1  VDD        VDD  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2   $ bit 1
xdac2_29       out_gate    dac2_gate0  VDD        VDD  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0
xdac2_on_n0    dac2_gate0  T0          mirror_gate VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_on_p0    dac2_gate0  trim_n0     mirror_gate VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_off0     dac2_gate0  T0          VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_on_n1    dac2_gate1  T1          mirror_gate VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_on_p1    dac2_gate1  trim_n1     mirror_gate VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_off1     dac2_gate1  T1          VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_on_n2    dac2_gate2  T2          mirror_gate VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_on_p2    dac2_gate2  trim_n2     mirror_gate VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_off2     dac2_gate2  T2          VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_on_n3    dac2_gate3  T3          mirror_gate VSS  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_on_p3    dac2_gate3  trim_n3     mirror_gate VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_off3     dac2_gate3  T3          VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58

*---------------------------------------- output cascode bias
xcb_source     cas_bias    mirror_gate VDD        VDD  sky130_fd_pr__pfet_01v8 w=2     l=2     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=23 mult=23   $ copy of the PMOS diode
xcb_replica    cas_bias    cas_bias    cas_res    VSS  sky130_fd_pr__nfet_01v8 w=5.33  l=0.9   ad=1.55 as=1.55 pd=11.24 ps=11.24 $ density of the output cascode
xr_cas         cas_res     VSS         VSS  sky130_fd_pr__res_high_po w=1 l=150 $ 2.5 uA x 50 kOhm is the VDS of the mirror
xc_cas         cas_bias    VSS         sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF

*---------------------------------------- output diode and 6x mirror
xdiode_cas     out_gate    cas_bias    diode_mid  VSS  sky130_fd_pr__nfet_01v8 w=5.33  l=0.9   ad=1.55 as=1.55 pd=11.24 ps=11.24 $ one sixth of the output cascode
xdiode         diode_mid   out_gate    VSS        VSS  sky130_fd_pr__nfet_01v8 w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2   $ 1.25 uA units
xout           out_mid     out_gate    VSS        VSS  sky130_fd_pr__nfet_01v8 w=8     l=1     ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12 mult=12   $ 6 x the diode
xout_cas       OUT         cas_gate    out_mid    VSS  sky130_fd_pr__nfet_01v8 w=32    l=0.9   ad=9.28 as=9.28 pd=64.58 ps=64.58 $ L = 0.9 for 10 MOhm at 0.4 V
xc_out_gate    out_gate    VSS         sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF slows what is left of the gate kick

*---------------------------------------- cascode gate switch
xsw_on         cas_gate    EN          cas_bias   VSS  sky130_fd_pr__nfet_01v8 w=16    l=0.15  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, cas_bias is near VDD - VT at ss_cold
xsw_off        cas_gate    ENB         VSS        VSS  sky130_fd_pr__nfet_01v8 w=8     l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I2 below 10% in 0.2 ns
* The precharge capacitor sits at VDD while I2 is off and supplies most of the
* cascode gate charge at turn-on, so cas_bias does not dip.
xsw_share      precharge   EN          cas_gate   VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_fill       precharge   EN          VDD        VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_precharge   precharge   VSS         sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 0.7x the cascode gate

*---------------------------------------- gate charge compensation
* The output units give up channel charge as they enter saturation at turn-on.
* These units, with source and drain on ENB, take up a matching charge at the
* same edge, so I2 settles within 2% in about 3 ns instead of tens of ns.
xkick          ENB         out_gate    ENB        VSS  sky130_fd_pr__nfet_01v8 w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7   $ 3.5 / 12 of the output area

.ends fine_source
