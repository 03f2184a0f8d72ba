*-------------------------------------------------------------------------------
* phase_latch.spice  coarse and fine phase state machine
*-------------------------------------------------------------------------------
.subckt phase_latch VDD VSS CMP CLK PR RUN E1 E1B E2 E2B S STB Q1 Q2

*---------------------------------------- input inverters
xrunbn   RUNB     RUN      VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static input
xrunbp   RUNB     RUN      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ 2x for balance
xprbn    PRB      PR       VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, not timing critical
xprbp    PRB      PR       VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ 2x for balance
xcmpbn   CMPB     CMP      VSS      VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ first gate of the fine path
xcmpbp   CMPB     CMP      VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ 2x for balance

*---------------------------------------- low half active
xactp0   ACTIVE_1 CLK      VDD      VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3   ps=7.3   $ fans out to five gates
xactp1   ACTIVE   RUNB     ACTIVE_1 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3   ps=7.3   $ stack of 2
xactn0   ACTIVE   CLK      VSS      VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-down
xactn1   ACTIVE   RUNB     VSS      VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-down

*---------------------------------------- coarse state
* Q1 and Q2 hold from their set until PR rises, so the logic can read them at
* the rising clock edge.
xset1n0  SET1B_1  ACTIVE   VSS      VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ coarse path
xset1n1  SET1B    CMP      SET1B_1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ stack of 2
xset1p0  SET1B    CMP      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xset1p1  SET1B    ACTIVE   VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xq1n0    Q1_1     Q1B      VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, latch
xq1n1    Q1       SET1B    Q1_1     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ stack of 2
xq1p0    Q1       SET1B    VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xq1p1    Q1       Q1B      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xq1bn0   Q1B_1    PRB      VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, latch
xq1bn1   Q1B      Q1       Q1B_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ stack of 2
xq1bp0   Q1B      Q1       VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xq1bp1   Q1B      PRB      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up

*---------------------------------------- fine state
xset2n0  SET2B_1  ACTIVE   VSS      VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ fine path, CMPB at the output
xset2n1  SET2B_2  Q1       SET2B_1  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ stack of 3
xset2n2  SET2B    CMPB     SET2B_2  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ stack of 3
xset2p0  SET2B    CMPB     VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xset2p1  SET2B    Q1       VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xset2p2  SET2B    ACTIVE   VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xq2n0    Q2_1     Q2B      VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, latch
xq2n1    Q2       SET2B    Q2_1     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ stack of 2
xq2p0    Q2       SET2B    VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xq2p1    Q2       Q2B      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xq2bn0   Q2B_1    PRB      VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, latch
xq2bn1   Q2B      Q2       Q2B_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ stack of 2
xq2bp0   Q2B      Q2       VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xq2bp1   Q2B      PRB      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up

*---------------------------------------- coarse enable
* The E1 and E2 drivers are kept weak. With sharper enable edges a conversion
* at ss_cold went wrong at the lowest trim codes (design note 6.3).
xe1xn0   E1X_1    ACTIVE   VSS      VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ coarse path, drives two inverters
xe1xn1   E1X_2    Q1B      E1X_1    VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ stack of 3
xe1xn2   E1X      SET1B    E1X_2    VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ stack of 3
xe1xp0   E1X      SET1B    VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ parallel pull-up
xe1xp1   E1X      Q1B      VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ parallel pull-up
xe1xp2   E1X      ACTIVE   VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ parallel pull-up
xe1n     E1       E1X      VSS      VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ weak on purpose, see the note above
xe1p     E1       E1X      VDD      VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2x for balance
xe1in    E1I      E1X      VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, feeds E1B
xe1ip    E1I      E1X      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ 2x for balance
xe1bn    E1B      E1I      VSS      VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 30 fF load
xe1bp    E1B      E1I      VDD      VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 2x for balance

*---------------------------------------- fine enable
xe2xn0   E2X_1    ACTIVE   VSS      VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ fine path, SET2B at the output
xe2xn1   E2X_2    Q2B      E2X_1    VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ stack of 4
xe2xn2   E2X_3    Q1       E2X_2    VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ stack of 4
xe2xn3   E2X      SET2B    E2X_3    VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ stack of 4
xe2xp0   E2X      SET2B    VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ parallel pull-up
xe2xp1   E2X      Q1       VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ parallel pull-up
xe2xp2   E2X      Q2B      VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ parallel pull-up
xe2xp3   E2X      ACTIVE   VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ parallel pull-up
xe2n     E2       E2X      VSS      VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ weak on purpose, see the note above
xe2p     E2       E2X      VDD      VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2x for balance
xe2in    E2I      E2X      VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, feeds E2B
xe2ip    E2I      E2X      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ 2x for balance
xe2bn    E2B      E2I      VSS      VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 30 fF load
xe2bp    E2B      E2I      VDD      VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 2x for balance

*---------------------------------------- sample switch
xsxn0    SX_1     ACTIVE   VSS      VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ fine path, SET2B at the output
xsxn1    SX_2     Q2B      SX_1     VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ stack of 3
xsxn2    SX       SET2B    SX_2     VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ stack of 3
xsxp0    SX       SET2B    VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ parallel pull-up
xsxp1    SX       Q2B      VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ parallel pull-up
xsxp2    SX       ACTIVE   VDD      VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ parallel pull-up
xsn      S        SX       VSS      VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 30 fF load
xsp      S        SX       VDD      VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 2x for balance

*---------------------------------------- strobe
xdonen0  DONE_1   RUN      VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, not timing critical
xdonen1  DONE     Q2B      DONE_1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ stack of 2
xdonep0  DONE     Q2B      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xdonep1  DONE     RUN      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xstbxn0  STBX_1   DONE     VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, not timing critical
xstbxn1  STBX     PRB      STBX_1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ stack of 2
xstbxp0  STBX     PRB      VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xstbxp1  STBX     DONE     VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ parallel pull-up
xstbn    STB      STBX     VSS      VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 30 fF load, not timing critical
xstbp    STB      STBX     VDD      VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2x for balance

.ends phase_latch
