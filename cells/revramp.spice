*-------------------------------------------------------------------------------
* revramp.spice  revramp macro, stage with its sequencer
*-------------------------------------------------------------------------------
* The sequencer, revramp_logic, comes from logic_cosim.spice (Icarus) or from the
* synthesised netlist build/logic/revramp_logic.spice; the deck includes one.
.include revramp_stage.spice

.subckt revramp VDD VSS VIN VREFP VCM VREFN CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 VALID
xstage VDD VSS VIN VREFP VCM VREFN CLK TRIM0 TRIM1 TRIM2 TRIM3
+ lrun linsw lcrst lxsel_a lxsel_b lsum_a lsum_b lsmp_a lsmp_b
+ ltov_a ldp_a ldz_a ldn_a ltov_b ldp_b ldz_b ldn_b los_a los_b
+ dh dl q1 q2 early ready revramp_stage
xlogic VDD VSS CLK RST_N dh dl early ready
+ lrun linsw lcrst lxsel_a lxsel_b lsum_a lsum_b lsmp_a lsmp_b
+ ltov_a ldp_a ldz_a ldn_a ltov_b ldp_b ldz_b ldn_b los_a los_b
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 VALID revramp_logic
.ends revramp
