*-------------------------------------------------------------------------------
* revramp_stage.spice  residue stage, sub-ADC, references and switch drivers
*-------------------------------------------------------------------------------
.subckt revramp_stage VDD VSS VIN VREFP VCM VREFN CLK T0 T1 T2 T3
+ LRUN LINSW LCRST LXSEL_A LXSEL_B LSUM_A LSUM_B LSMP_A LSMP_B
+ LTOV_A LDP_A LDZ_A LDN_A LTOV_B LDP_B LDZ_B LDN_B LOS_A LOS_B
+ DH DL Q1 Q2 EARLY READY

*---------------------------------------- timing and switch drivers
xdrv  VDD VSS CLK s Q1
+ LRUN LINSW LCRST LXSEL_A LXSEL_B LSUM_A LSUM_B LSMP_A LSMP_B
+ LTOV_A LDP_A LDZ_A LDN_A LTOV_B LDP_B LDZ_B LDN_B LOS_A LOS_B
+ clkp pr run insw crst preset xcon_a xcon_b sum_a sum_b
+ tov_a dp_a dz_a dn_a tov_b dp_b dz_b dn_b os_a os_b EARLY driver

*---------------------------------------- core
xcore VDD VSS vc vo VCM vant crst clkp pr run T0 T1 T2 T3
+ ibpre ibthr ibcrs ibfin s stb Q1 Q2 revramp_core

*---------------------------------------- capacitor sets
xseta VDD VSS vo vc VCM VREFP VREFN sum_a xcon_a tov_a dp_a dz_a dn_a os_a cap_set
xsetb VDD VSS vo vc VCM VREFP VREFN sum_b xcon_b tov_b dp_b dz_b dn_b os_b cap_set

*---------------------------------------- sub-ADC, ladder, bias, switches
xadc  VDD VSS vo vthh vthl stb DH DL READY subadc
xlad  VSS VREFP VCM VREFN vthh vthl vant ladder
xbias VDD VSS ibpre ibthr ibfin ibcrs bias
xsw   VDD VSS VIN vo insw preset switches

*---------------------------------------- wire estimates
cwire_vo  vo  VSS 40f    $ output bus across sets, sources, latches
cwire_vc  vc  VSS 15f    $ summing bus from both sets to the comparator
cwire_s   s   VSS 10f
cwire_stb stb VSS 10f
.ends revramp_stage
