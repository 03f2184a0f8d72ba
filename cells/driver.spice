*-------------------------------------------------------------------------------
* driver.spice  switch drivers and high-half timing from the clock
*-------------------------------------------------------------------------------
* Logic levels arrive on the L* ports from the sequencer. The clock edge reaches
* the gates here before any sequencer output moves, so every window below opens
* ahead of the levels that it gates.
.subckt driver VDD VSS CLK S Q1
+ LRUN LINSW LCRST LXSEL_A LXSEL_B LSUM_A LSUM_B LSMP_A LSMP_B
+ LTOV_A LDP_A LDZ_A LDN_A LTOV_B LDP_B LDZ_B LDN_B LOS_A LOS_B
+ CLKP PR RUN INSW CRST PRESET XCON_A XCON_B SUM_A SUM_B
+ TOV_A DP_A DZ_A DN_A TOV_B DP_B DZ_B DN_B OS_A OS_B EARLY

*---------------------------------------- clock and delay taps
xclk  CLK  VSS VSS VDD VDD CLKP sky130_fd_sc_hd__clkbuf_2
xb0   CLKP VSS VSS VDD VDD a0   sky130_fd_sc_hd__buf_1

xr1   a0 r1 VSS sky130_fd_pr__res_high_po w=0.35 l=15    $ tap 1, 2.5 ns with c1
xc1   r1 VSS    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xb1   r1 VSS VSS VDD VDD a1 sky130_fd_sc_hd__buf_1
xr2   a1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=120   $ tap 2, 22 ns later: comparator auto-zero
xc2   r2 VSS    sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xb2   r2 VSS VSS VDD VDD a2 sky130_fd_sc_hd__buf_1
xr3   a2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=15
xc3   r3 VSS    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xb3   r3 VSS VSS VDD VDD a3 sky130_fd_sc_hd__buf_1
xr4   a3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=15
xc4   r4 VSS    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xb4   r4 VSS VSS VDD VDD a4 sky130_fd_sc_hd__buf_1

*---------------------------------------- windows
* The phase latch keeps Q1 and Q2 until PR, a tap after the rising edge, so the
* sequencer reads them at that edge with a tap of hold margin. The comparator
* resets its input and cancels its offset from tap 1 to tap 2, which needs
* 20 ns at ss_cold.
xpr   a1   VSS VSS VDD VDD PR   sky130_fd_sc_hd__buf_1
xcrw  a2   a1 VSS VSS VDD VDD crw sky130_fd_sc_hd__and2b_1    $ reset from tap 1 to tap 2
xcrs  LCRST crw VSS VSS VDD VDD CRST sky130_fd_sc_hd__or2_1
xa3n  a3   VSS VSS VDD VDD a3n  sky130_fd_sc_hd__inv_1
xxok  CLKP a3n VSS VSS VDD VDD xok sky130_fd_sc_hd__nand2_1   $ comparator free from the edge to tap 3
xa4n  a4   VSS VSS VDD VDD a4n  sky130_fd_sc_hd__inv_1
xdok  CLKP a4n VSS VSS VDD VDD dok sky130_fd_sc_hd__nand2_1   $ capacitor switches free until tap 4
xhh   CLKP a4  VSS VSS VDD VDD hh  sky130_fd_sc_hd__and2_2    $ late high half

*---------------------------------------- early coarse decision
* Q1 is held from the fall of tap 2, 24 to 40 ns into the low half. A coarse
* decision by then with no fine one marks a residue below the range. Above it
* the fine decision goes missing only after a coarse decision later than 75 ns,
* or none at all. The latch opens again at tap 2 of the high half, after PR has
* cleared Q1. A kit flip-flop in its place flipped with D low in a conversion
* deck under trapezoidal integration (design note 1.5).
xear  Q1   a2  VSS VSS VDD VDD EARLY sky130_fd_sc_hd__dlxtp_1

*---------------------------------------- stage controls
xrun  LRUN  VSS VSS VDD VDD RUN  sky130_fd_sc_hd__buf_1

* LINSW is high from reset to the sampling edge, so INSW is opened until tap 4
* in every high half while the input bootstrap recharges. The input is tracked
* in the late high half, in which SUM closes at the same tap.
xins  LINSW dok VSS VSS VDD VDD INSW sky130_fd_sc_hd__and2_1
xpre  LRUN  hh  VSS VSS VDD VDD PRESET sky130_fd_sc_hd__and2_1

xxa   LXSEL_A xok VSS VSS VDD VDD XCON_A sky130_fd_sc_hd__and2_1
xxb   LXSEL_B xok VSS VSS VDD VDD XCON_B sky130_fd_sc_hd__and2_1

* The sampling set closes its summing switch in the late high half and holds it
* through S in the low half. S rises up to a nanosecond after hh falls, so the
* hold is bridged until tap 1. A gap of 0.3 ns let the bootstrap lose a tenth
* of its charge and the switch went resistive at ss_cold.
xbr   a1   a4 VSS VSS VDD VDD bridge sky130_fd_sc_hd__and2_1   $ late high half, to tap 1 after the edge
xsa   LSUM_A hh LSMP_A S LSMP_A bridge VSS VSS VDD VDD sum_an sky130_fd_sc_hd__a222oi_1
xsb   LSUM_B hh LSMP_B S LSMP_B bridge VSS VSS VDD VDD sum_bn sky130_fd_sc_hd__a222oi_1
xsai  sum_an VSS VSS VDD VDD SUM_A sky130_fd_sc_hd__inv_1
xsbi  sum_bn VSS VSS VDD VDD SUM_B sky130_fd_sc_hd__inv_1

*---------------------------------------- capacitor set A
xta   LTOV_A dok VSS VSS VDD VDD TOV_A sky130_fd_sc_hd__and2_1
xpa   LDP_A  dok VSS VSS VDD VDD DP_A  sky130_fd_sc_hd__and2_1
xza   LDZ_A  dok VSS VSS VDD VDD DZ_A  sky130_fd_sc_hd__and2_1
xna   LDN_A  dok VSS VSS VDD VDD DN_A  sky130_fd_sc_hd__and2_1
xoa   LOS_A  dok VSS VSS VDD VDD OS_A  sky130_fd_sc_hd__and2_1

*---------------------------------------- capacitor set B
xtb   LTOV_B dok VSS VSS VDD VDD TOV_B sky130_fd_sc_hd__and2_1
xpb   LDP_B  dok VSS VSS VDD VDD DP_B  sky130_fd_sc_hd__and2_1
xzb   LDZ_B  dok VSS VSS VDD VDD DZ_B  sky130_fd_sc_hd__and2_1
xnb   LDN_B  dok VSS VSS VDD VDD DN_B  sky130_fd_sc_hd__and2_1
xob   LOS_B  dok VSS VSS VDD VDD OS_B  sky130_fd_sc_hd__and2_1
.ends driver
