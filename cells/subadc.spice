*-------------------------------------------------------------------------------
* subadc.spice  two strobed latches comparing VO with the ladder taps
*-------------------------------------------------------------------------------
.subckt subadc VDD VSS VO VTHH VTHL STB DH DL READY

*---------------------------------------- strobe delay
* S opens the summing-node switch and strobes these latches at once. The
* kickback reaches VO within 30 ps of the strobe, while the bootstrapped switch
* needs up to 180 ps to open, so the strobe is delayed by 0.7 to 0.9 ns here.
xm_d1n    stb_d1  STB    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58  $ long channels set the delay
xm_d1p    stb_d1  STB    VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d2n    stb_d2  stb_d1 VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_d2p    stb_d2  stb_d1 VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d3n    stb_d3  stb_d2 VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_d3p    stb_d3  stb_d2 VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d4n    strobe  stb_d3 VSS    VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d4p    strobe  stb_d3 VDD    VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*---------------------------------------- high latch
* Every internal node, the tail included, is precharged to VDD while the
* strobe is low. The input gates then see no channel at any VO from 0.4 to
* 1.4 V, so VO is loaded by a small, nearly constant depletion capacitance.
xm_h_tail h_tail  strobe VSS    VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h_in   h_da    VO     h_tail VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 um2 for offset, small enough for the load on VO
xm_h_ref  h_db    VTHH   h_tail VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_h_na   h_oa    h_ob   h_da   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h_nb   h_ob    h_oa   h_db   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h_pa   h_oa    h_ob   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h_pb   h_ob    h_oa   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58

xm_h_roa  h_oa    strobe VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_h_rob  h_ob    strobe VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_h_rda  h_da    strobe VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_h_rdb  h_db    strobe VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_h_rt   h_tail  strobe VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* DH is taken from the reference side, so it is high while the latch is still
* precharged. A latch that has not resolved by the sequencer's edge then reads
* as VO above the tap, which is right whenever the fine decision comes late.
xm_h_on   h_above h_oa   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_h_op   h_above h_oa   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h_bn   h_below h_ob   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_h_bp   h_below h_ob   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h_xn   DH      h_below VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ drives the sequencer's input
xm_h_xp   DH      h_below VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------- low latch
xm_l_tail l_tail  strobe VSS    VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_l_in   l_da    VO     l_tail VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_l_ref  l_db    VTHL   l_tail VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_l_na   l_oa    l_ob   l_da   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_l_nb   l_ob    l_oa   l_db   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_l_pa   l_oa    l_ob   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_l_pb   l_ob    l_oa   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58

xm_l_roa  l_oa    strobe VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_l_rob  l_ob    strobe VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_l_rda  l_da    strobe VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_l_rdb  l_db    strobe VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_l_rt   l_tail  strobe VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

xm_l_on   l_above l_oa   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_l_op   l_above l_oa   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_l_bn   l_below l_ob   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_l_bp   l_below l_ob   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_l_xn   DL      l_below VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_l_xp   DL      l_below VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------- resolved flag
* READY rises once one output of each latch has fallen.
xready    h_above h_below l_above l_below VSS VSS VDD VDD READY sky130_fd_sc_hd__o22a_1

cwire_vo VO VSS 3f  $ wire estimate, VO to both latches

.ends subadc
