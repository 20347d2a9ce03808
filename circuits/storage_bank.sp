* LOGIC GATES

.subckt storage_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ two fins, as the kit's x1 gates
Nn y a vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ two fins, as the kit's x1 gates
.ends storage_inv

.subckt storage_slow a y vdd vss
Np y a vdd vdd pmos_lvt l=60n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ long and narrow to set a delay with few stages
Nn y a vss vss nmos_lvt l=60n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ long and narrow to set a delay with few stages
.ends storage_slow

.subckt storage_drive a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n m=2 $ drives 32 pass-gate fins and the line wire
Nn y a vss vss nmos_lvt l=20n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n m=2 $ drives 32 pass-gate fins and the line wire
.ends storage_drive

.subckt storage_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1 pull-up
Npb y b vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1 pull-up
Nna y a mid vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ upper of the stack
Nnb mid b vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ lower of the stack
Cw_mid mid vss {0.15f*cscale}
.ends storage_nand2

.subckt storage_nor2 a b y vdd vss
Npa mid a vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ upper of the stack
Npb y b mid vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ lower of the stack
Nna y a vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1 pull-down
Nnb y b vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1 pull-down
Cw_mid mid vss {0.15f*cscale}
.ends storage_nor2

.subckt storage_nor3 a b c y vdd vss
Npa mid1 a vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of three, off the critical path
Npb mid2 b mid1 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of three, off the critical path
Npc y c mid2 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of three, off the critical path
Nna y a vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1 pull-down
Nnb y b vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1 pull-down
Nnc y c vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1 pull-down
Cw_mid1 mid1 vss {0.15f*cscale}
Cw_mid2 mid2 vss {0.15f*cscale}
.ends storage_nor3

.subckt storage_nand4 a b c d y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ slot decode has half a reference period
Npb y b vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ slot decode has half a reference period
Npc y c vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ slot decode has half a reference period
Npd y d vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ slot decode has half a reference period
Nna y a mid1 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of four, off the critical path
Nnb mid1 b mid2 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of four, off the critical path
Nnc mid2 c mid3 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of four, off the critical path
Nnd mid3 d vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of four, off the critical path
Cw_mid1 mid1 vss {0.15f*cscale}
Cw_mid2 mid2 vss {0.15f*cscale}
Cw_mid3 mid3 vss {0.15f*cscale}
.ends storage_nand4

* FLIP-FLOP

* Positive edge, static, asynchronous reset to q = 0. The reset sits in the
* loop gates of both latches, so it holds while the clock runs.
.subckt storage_dff d clk rst rstb q qb vdd vss
Nck_p clkb clk vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ local clock, x1
Nck_n clkb clk vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ local clock, x1
Nin_n m clkb d vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ master input gate, minimum
Nin_p m clk d vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ master input gate, minimum
Nmr_pa mn m vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ master gate, minimum
Nmr_pb mn rstb vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ reset pull-up, minimum
Nmr_na mn m mmid vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of two
Nmr_nb mmid rstb vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of two
Nmf_p mf mn vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ master feedback, minimum
Nmf_n mf mn vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ master feedback, minimum
Nmfg_n m clk mf vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ feedback gate, minimum
Nmfg_p m clkb mf vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ feedback gate, minimum
Nsl_n s clk mn vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ slave input gate, minimum
Nsl_p s clkb mn vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ slave input gate, minimum
Nsr_pa smid s vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of two, drives q
Nsr_pb q rst smid vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ stack of two, drives q
Nsr_na q s vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ drives q
Nsr_nb q rst vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ reset pull-down
Nsf_p qb q vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ slave feedback, also the qb output
Nsf_n qb q vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ slave feedback, also the qb output
Nsfg_n s clkb qb vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ feedback gate, minimum
Nsfg_p s clk qb vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ feedback gate, minimum
Cw_clkb clkb vss {0.15f*cscale}
Cw_m m vss {0.15f*cscale}
Cw_mn mn vss {0.15f*cscale}
Cw_mmid mmid vss {0.15f*cscale}
Cw_mf mf vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_smid smid vss {0.15f*cscale}
.ends storage_dff

* WINDOW REPLICA

* A ring stage at 1/8 of its band units, supplied from vwin. The band bits switch its
* fingers as they switch the ring's, so its drive follows the ring's enabled width. Bits
* 1 and 0 add ring current alone and have no slice here. The base has 10 units where the
* ring's 22 / 8 would give 2.75, because the ring's off slices still load it and share
* charge across its four stages, while the replica's idle between pulses. With 6 base units
* the window at band 35 came out 0.03 UI under the one at band 9 (tt).
.subckt storage_stage inp inn outp outn vr b2 b3 b4 b5 bb2 bb3 bb4 bb5 vdd vss

* SWITCHES
Nswp_base rbase vss vr vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=10 $ always on, as the ring's base switch
Nswn_base nbase vdd vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=10 $ always on
Nswp5 r5 bb5 vr vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=4
Nswn5 n5 b5 vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4
Nswp4 r4 bb4 vr vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=2
Nswn4 n4 b4 vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=2
Nswp3 r3 bb3 vr vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=1
Nswn3 n3 b3 vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=1
Nswp2 r2 bb2 vr vdd pmos_lvt l=20n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n
Nswn2 n2 b2 vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n

* BASE
Np1_base outn inp rbase vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=10 $ main inverter at l=20n as in the ring; 10 units where 22 / 8 would give 2.75
Nn1_base outn inp nbase vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=10
Np2_base outp inn rbase vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=10
Nn2_base outp inn nbase vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=10
Np3_base outn outp rbase vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=5 $ keeper on every second unit, as in the ring
Nn3_base outn outp nbase vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=5
Np4_base outp outn rbase vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=5
Nn4_base outp outn nbase vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=5

* BAND BITS 5 TO 3, 32, 16 AND 8 UNITS / 8
Np1_5 outn inp r5 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4
Nn1_5 outn inp n5 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4
Np2_5 outp inn r5 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4
Nn2_5 outp inn n5 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4
Np3_5 outn outp r5 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2
Nn3_5 outn outp n5 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2
Np4_5 outp outn r5 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2
Nn4_5 outp outn n5 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2
Np1_4 outn inp r4 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=2
Nn1_4 outn inp n4 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=2
Np2_4 outp inn r4 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=2
Nn2_4 outp inn n4 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=2
Np3_4 outn outp r4 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Nn3_4 outn outp n4 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Np4_4 outp outn r4 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Nn4_4 outp outn n4 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Np1_3 outn inp r3 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=1
Nn1_3 outn inp n3 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=1
Np2_3 outp inn r3 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=1
Nn2_3 outp inn n3 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=1
Np3_3 outn outp r3 vdd pmos_lvt l=40n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1 $ keeper at half strength by length
Nn3_3 outn outp n3 vss nmos_lvt l=40n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Np4_3 outp outn r3 vdd pmos_lvt l=40n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Nn4_3 outp outn n3 vss nmos_lvt l=40n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1

* BAND BIT 2, HALF A UNIT
Np1_2 outn inp r2 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1 $ half a unit by fins
Nn1_2 outn inp n2 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Np2_2 outp inn r2 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Nn2_2 outp inn n2 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Np3_2 outn outp r2 vdd pmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1 $ keeper at a quarter strength by length
Nn3_2 outn outp n2 vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Np4_2 outp outn r2 vdd pmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Nn4_2 outp outn n2 vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1

Cw_rbase rbase vss {0.15f*cscale}
Cw_nbase nbase vss {0.15f*cscale}
Cw_r5 r5 vss {0.15f*cscale}
Cw_n5 n5 vss {0.15f*cscale}
Cw_r4 r4 vss {0.15f*cscale}
Cw_n4 n4 vss {0.15f*cscale}
Cw_r3 r3 vss {0.15f*cscale}
Cw_n3 n3 vss {0.15f*cscale}
Cw_r2 r2 vss {0.15f*cscale}
Cw_n2 n2 vss {0.15f*cscale}
.ends storage_stage

* Drives a replica input with the vwin swing, so its NMOS is not overdriven.
.subckt storage_drive_low a y vr vdd vss
Np y a vr vdd pmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4 $ a ring-like edge into the first replica stage
Nn y a vss vss nmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4 $ a ring-like edge into the first replica stage
.ends storage_drive_low

* Restores a replica output to vdd. The two small vwin inverters stand for the
* phase buffer's input.
.subckt storage_sense inp inn out vr vdd vss
Nip wn inp vr vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ about a phase buffer input at 1/8
Nin wn inp vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ about a phase buffer input at 1/8
Njp wp inn vr vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ about a phase buffer input at 1/8
Njn wp inn vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ about a phase buffer input at 1/8
Nna xb wp vss vss nmos_lvt l=20n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n $ must beat the load at vwin = 0.33 V, ss
Nnb x wn vss vss nmos_lvt l=20n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n $ must beat the load at vwin = 0.33 V, ss
Npa xb x vdd vdd pmos_lvt l=200n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ weak cross-coupled load
Npb x xb vdd vdd pmos_lvt l=200n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ weak cross-coupled load
Nop out xb vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1 output
Non out xb vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1 output
Cw_wn wn vss {0.15f*cscale}
Cw_wp wp vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_xb xb vss {0.15f*cscale}
.ends storage_sense

* STORAGE CELLS

* Master-slave cell. The master follows the cell above, or the cell below
* while a step up is pending, and floats only while the slave takes it. It
* has no keeper: in the 2 ns high half of a 250 MHz reference at ss, 125 C, a
* floating master drifts 34 mV. The slave holds the state on sb with a weak
* keeper.
.subckt storage_cell_set below above shu shu_b shd shd_b xfer xfer_b pre s vdd vss
Nup_n m shu below vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate into the master
Nup_p m shu_b below vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate into the master
Ndn_n m shd above vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate into the master
Ndn_p m shd_b above vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate into the master
Nmi_p mb m vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ writes the slave through its keeper
Nmi_n mb m vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ writes the slave through its keeper
Nxf_n sb xfer mb vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate, beats the slave keeper
Nxf_p sb xfer_b mb vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate, beats the slave keeper
Nso_p s sb vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ drives the unit switch and two write gates
Nso_n s sb vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ drives the unit switch and two write gates
Nsk_p sb s vdd vdd pmos_lvt l=100n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ weak keeper
Nsk_n sb s vss vss nmos_lvt l=100n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ weak keeper
Npre sb pre vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ preset to one, beats the keeper
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
.ends storage_cell_set

.subckt storage_cell_clear below above shu shu_b shd shd_b xfer xfer_b pre s vdd vss
Nup_n m shu below vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate into the master
Nup_p m shu_b below vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate into the master
Ndn_n m shd above vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate into the master
Ndn_p m shd_b above vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate into the master
Nmi_p mb m vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ writes the slave through its keeper
Nmi_n mb m vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ writes the slave through its keeper
Nxf_n sb xfer mb vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate, beats the slave keeper
Nxf_p sb xfer_b mb vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ write gate, beats the slave keeper
Nso_p s sb vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ drives the unit switch and two write gates
Nso_n s sb vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ drives the unit switch and two write gates
Nsk_p sb s vdd vdd pmos_lvt l=100n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ weak keeper
Nsk_n sb s vss vss nmos_lvt l=100n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ weak keeper
Npre sb pre vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ preset to zero (pre is presetb), beats the keeper
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
.ends storage_cell_clear

* WINDOW FEED

.subckt storage_feed_unit on vm copy vdd vss
Ncopy copy gate vdd vdd pmos_lvt l=160n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ a quarter of the ring's unit source, same l
Npass gate on vm vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ ties the gate to the master when its cell is on
Noff gate on vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ parks the gate at vdd when off
Cw_gate gate vss {0.15f*cscale}
.ends storage_feed_unit

* The replicas draw charge only when they fire, so the copy of the ring feed is sized
* above their mean draw and a shunt takes the rest. The shunt's amplifier holds vwin at
* vring. It senses vring on a gate alone, so vring carries no replica current.
.subckt storage_feed vicp vring vwin s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 vdd vss

* FEED COPY
Ncopy vwin vicp vdd vdd pmos_lvt l=160n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=176 $ a quarter of the 704-fin main feed and three to five times the replicas' mean draw, the band comes in on vicp
xunit0 s0 vicp vwin vdd vss storage_feed_unit
xunit1 s1 vicp vwin vdd vss storage_feed_unit
xunit2 s2 vicp vwin vdd vss storage_feed_unit
xunit3 s3 vicp vwin vdd vss storage_feed_unit
xunit4 s4 vicp vwin vdd vss storage_feed_unit
xunit5 s5 vicp vwin vdd vss storage_feed_unit
xunit6 s6 vicp vwin vdd vss storage_feed_unit
xunit7 s7 vicp vwin vdd vss storage_feed_unit
xunit8 s8 vicp vwin vdd vss storage_feed_unit
xunit9 s9 vicp vwin vdd vss storage_feed_unit
xunit10 s10 vicp vwin vdd vss storage_feed_unit
xunit11 s11 vicp vwin vdd vss storage_feed_unit
xunit12 s12 vicp vwin vdd vss storage_feed_unit
xunit13 s13 vicp vwin vdd vss storage_feed_unit
xunit14 s14 vicp vwin vdd vss storage_feed_unit
xunit15 s15 vicp vwin vdd vss storage_feed_unit
xunit16 s16 vicp vwin vdd vss storage_feed_unit
xunit17 s17 vicp vwin vdd vss storage_feed_unit
xunit18 s18 vicp vwin vdd vss storage_feed_unit
xunit19 s19 vicp vwin vdd vss storage_feed_unit
xunit20 s20 vicp vwin vdd vss storage_feed_unit
xunit21 s21 vicp vwin vdd vss storage_feed_unit
xunit22 s22 vicp vwin vdd vss storage_feed_unit
xunit23 s23 vicp vwin vdd vss storage_feed_unit
xunit24 s24 vicp vwin vdd vss storage_feed_unit
xunit25 s25 vicp vwin vdd vss storage_feed_unit
xunit26 s26 vicp vwin vdd vss storage_feed_unit
xunit27 s27 vicp vwin vdd vss storage_feed_unit
xunit28 s28 vicp vwin vdd vss storage_feed_unit
xunit29 s29 vicp vwin vdd vss storage_feed_unit
xunit30 s30 vicp vwin vdd vss storage_feed_unit
xunit31 s31 vicp vwin vdd vss storage_feed_unit

* SHUNT AMPLIFIER
Nbias tbias vicp vdd vdd pmos_lvt l=160n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=16 $ tail follows the band, so the loop's poles move together
Ntdiode tbias tbias vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=4
Ntail tail tbias vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=24 $ six times the diode, so the amplifier slews through Cc as fast as vwin recovers from a firing
Nsense amp vring tail vss nmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=128 $ gate only on vring; m=128 for a 1.3 mV offset, which vwin follows at 0.4% of window a mV
Nfollow mirror vwin tail vss nmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=128 $ m=128 for offset, as Nsense
Nmirror mirror mirror vdd vdd pmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=128 $ m=128 for offset; in weak inversion, as the pair, so its offset reaches the input at 0.9
Nload amp mirror vdd vdd pmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=128 $ m=128 for offset, as Nmirror
Nshunt vwin amp vss vss nmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=16 $ takes the copy less the replicas' mean draw
Cc amp comp {0.25p*cscale} $ Miller cap across the shunt, so the amplifier's output is the dominant pole and the shunt with Cdec the second
Rz comp vwin {4k*rscale} $ puts the Miller zero in the left half plane; near 1/gm of the pair, since above the zero the loop gain flattens at about gm Rz
Rlift vdd vwin {4k*rscale} $ gives vwin a firm dc path, without which the bank found no operating point, and the shunt a floor of current at low bands
Cw_tbias tbias vss {0.15f*cscale}
Cw_tail tail vss {0.15f*cscale}
Cw_amp amp vss {0.15f*cscale}
Cw_mirror mirror vss {0.15f*cscale}
Cw_comp comp vss {0.15f*cscale}
Rfloor vdd tbias {25k*rscale} $ floor under the tail at low bands, where vicp alone leaves the loop too slow to settle within a reference cycle
.ends storage_feed

* STORAGE BANK

.subckt storage_bank up dn ref en preset vicp vring b0 b1 b2 b3 b4 b5 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
+ s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ stup stdn top bottom vdd vss

* Each pulse's rising edge sets a hold latch, so the replicas see a step and
* even the shortest lagging pulse (70 ps) gets through them at low vwin. The
* latches clear themselves once the last replica outputs have both fired.
xhu0 up_hold_b clear up_hold vdd vss storage_nor2
xhu1 up up_hold up_hold_b vdd vss storage_nor2
xhd0 dn_hold_b clear dn_hold vdd vss storage_nor2
xhd1 dn dn_hold dn_hold_b vdd vss storage_nor2
xdone cap_up_x cap_dn_x done vdd vss storage_nor2
xdn1 done done1 vdd vss storage_slow
xdn2 done1 done2 vdd vss storage_slow
xdn3 done2 done3 vdd vss storage_slow
xclr done3 presetb clear vdd vss storage_nand2

* Replica paths: up through two stages, dn through two stages. The stup
* comparator races up after two stages against dn after one, and stdn the mirror.
xupb up_hold upb vdd vss storage_inv
xdnb dn_hold dnb vdd vss storage_inv
xwu0 upb upw vwin vdd vss storage_drive_low
xwu1 up_hold upw_b vwin vdd vss storage_drive_low
xu1 upw upw_b u1p u1n vwin b2 b3 b4 b5 bb2 bb3 bb4 bb5 vdd vss storage_stage
xu2 u1p u1n u2p u2n vwin b2 b3 b4 b5 bb2 bb3 bb4 bb5 vdd vss storage_stage
xwd0 dnb dnw vwin vdd vss storage_drive_low
xwd1 dn_hold dnw_b vwin vdd vss storage_drive_low
xd1 dnw dnw_b d1p d1n vwin b2 b3 b4 b5 bb2 bb3 bb4 bb5 vdd vss storage_stage
xd2 d1p d1n d2p d2n vwin b2 b3 b4 b5 bb2 bb3 bb4 bb5 vdd vss storage_stage

xfeed vicp vring vwin s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 vdd vss storage_feed
Cdec vwin vss {3p*cscale} $ keeps the leading path's dip small, so that the lagging path's delay, and so the window, moves little with the lead
Cw_vwin vwin vss {0.15f*cscale}

* BAND BITS
xbb2 b2 bb2 vdd vss storage_inv
xbb3 b3 bb3 vdd vss storage_inv
xbb4 b4 bb4 vdd vss storage_inv
xbb5 b5 bb5 vdd vss storage_inv

* The last stages see a gate-only copy of a replica stage's input.
Nlu2p_n vss u2p vss vss nmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=108 $ next-stage input and lane load at 1/8, long for area; sets the window at 1/8 UI
Nlu2p_p vwin u2p vwin vdd pmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=108 $ next-stage input and lane load at 1/8, long for area; sets the window at 1/8 UI
Nlu2n_n vss u2n vss vss nmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=108 $ next-stage input and lane load at 1/8, long for area; sets the window at 1/8 UI
Nlu2n_p vwin u2n vwin vdd pmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=108 $ next-stage input and lane load at 1/8, long for area; sets the window at 1/8 UI
Nld2p_n vss d2p vss vss nmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=108 $ next-stage input and lane load at 1/8, long for area; sets the window at 1/8 UI
Nld2p_p vwin d2p vwin vdd pmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=108 $ next-stage input and lane load at 1/8, long for area; sets the window at 1/8 UI
Nld2n_n vss d2n vss vss nmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=108 $ next-stage input and lane load at 1/8, long for area; sets the window at 1/8 UI
Nld2n_p vwin d2n vwin vdd pmos_lvt l=40n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=108 $ next-stage input and lane load at 1/8, long for area; sets the window at 1/8 UI

xsu1 u1p u1n req_u1 vwin vdd vss storage_sense
xsu2 u2p u2n req_u2 vwin vdd vss storage_sense
xsd1 d1p d1n req_d1 vwin vdd vss storage_sense
xsd2 d2p d2n req_d2 vwin vdd vss storage_sense

* ARBITERS

* Each arbiter is a NAND mutex, so neither input has a setup offset. The loser's
* request, delayed past the mutex's resolution, clocks the grant into a flip-flop.
xmua req_u2 mux_up_b mux_up_a vdd vss storage_nand2
xmub req_d1 mux_up_a mux_up_b vdd vss storage_nand2
xgup mux_up_a grant_up vdd vss storage_inv
xgupx mux_up_b grant_up_x vdd vss storage_inv
xmda req_d2 mux_dn_b mux_dn_a vdd vss storage_nand2
xmdb req_u1 mux_dn_a mux_dn_b vdd vss storage_nand2
xgdn mux_dn_a grant_dn vdd vss storage_inv
xgdnx mux_dn_b grant_dn_x vdd vss storage_inv

xcu1 req_d1 cap_up1 vdd vss storage_slow
xcu2 cap_up1 cap_up2 vdd vss storage_slow
xcu3 cap_up2 cap_up3 vdd vss storage_slow
xcu4 cap_up3 cap_up vdd vss storage_slow
xcd1 req_u1 cap_dn1 vdd vss storage_slow
xcd2 cap_dn1 cap_dn2 vdd vss storage_slow
xcd3 cap_dn2 cap_dn3 vdd vss storage_slow
xcd4 cap_dn3 cap_dn vdd vss storage_slow
xcux req_u2 cap_up_x vdd vss storage_slow
xcdx req_d2 cap_dn_x vdd vss storage_slow

xaup grant_up cap_up preset presetb win_up win_up_b vdd vss storage_dff
xadn grant_dn cap_dn preset presetb win_dn win_dn_b vdd vss storage_dff
xoup win_up_b stup vdd vss storage_inv
xodn win_dn_b stdn vdd vss storage_inv

* STEP CONTROL

xpreb preset presetb vdd vss storage_inv
xrefb ref refb vdd vss storage_inv

xc0 count0_b ref preset presetb count0 count0_b vdd vss storage_dff
xc1 count1_b count0_b preset presetb count1 count1_b vdd vss storage_dff
xc2 count2_b count1_b preset presetb count2 count2_b vdd vss storage_dff
xslot count0 count1 count2 en slot_b vdd vss storage_nand4

xgoup slot_b win_up_b win_dn go_up vdd vss storage_nor3
xgodn slot_b win_dn_b win_up go_dn vdd vss storage_nor3
xcmu go_up refb preset presetb cmd_up cmd_up_b vdd vss storage_dff
xcmd go_dn refb preset presetb cmd_dn cmd_dn_b vdd vss storage_dff

* The register moves in the high half of the cycle after the decision. The
* chain keeps the master and slave gates apart by four slow inverters.
xidle cmd_up cmd_dn idle vdd vss storage_nor2
xrclk idle refb rclk vdd vss storage_nor2
xdl1 rclk dl1 vdd vss storage_slow
xdl2 dl1 dl2 vdd vss storage_slow
xdl3 dl2 dl3 vdd vss storage_slow
xdl4 dl3 dl4 vdd vss storage_slow
xme rclk dl4 master_en vdd vss storage_nor2
xshu0 master_en cmd_up shu_n vdd vss storage_nand2
xshu1 shu_n shu vdd vss storage_drive
xshu2 shu shu_b vdd vss storage_drive
xshd0 master_en cmd_up_b shd_n vdd vss storage_nand2
xshd1 shd_n shd vdd vss storage_drive
xshd2 shd shd_b vdd vss storage_drive
xxf0 rclk dl4 xfer_n vdd vss storage_nand2
xxf1 xfer_n xfer vdd vss storage_drive
xxf2 xfer xfer_b vdd vss storage_drive

* CELLS

x0 vdd s1 shu shu_b shd shd_b xfer xfer_b preset s0 vdd vss storage_cell_set
x1 s0 s2 shu shu_b shd shd_b xfer xfer_b preset s1 vdd vss storage_cell_set
x2 s1 s3 shu shu_b shd shd_b xfer xfer_b preset s2 vdd vss storage_cell_set
x3 s2 s4 shu shu_b shd shd_b xfer xfer_b preset s3 vdd vss storage_cell_set
x4 s3 s5 shu shu_b shd shd_b xfer xfer_b preset s4 vdd vss storage_cell_set
x5 s4 s6 shu shu_b shd shd_b xfer xfer_b preset s5 vdd vss storage_cell_set
x6 s5 s7 shu shu_b shd shd_b xfer xfer_b preset s6 vdd vss storage_cell_set
x7 s6 s8 shu shu_b shd shd_b xfer xfer_b preset s7 vdd vss storage_cell_set
x8 s7 s9 shu shu_b shd shd_b xfer xfer_b preset s8 vdd vss storage_cell_set
x9 s8 s10 shu shu_b shd shd_b xfer xfer_b preset s9 vdd vss storage_cell_set
x10 s9 s11 shu shu_b shd shd_b xfer xfer_b preset s10 vdd vss storage_cell_set
x11 s10 s12 shu shu_b shd shd_b xfer xfer_b preset s11 vdd vss storage_cell_set
x12 s11 s13 shu shu_b shd shd_b xfer xfer_b preset s12 vdd vss storage_cell_set
x13 s12 s14 shu shu_b shd shd_b xfer xfer_b preset s13 vdd vss storage_cell_set
x14 s13 s15 shu shu_b shd shd_b xfer xfer_b preset s14 vdd vss storage_cell_set
x15 s14 s16 shu shu_b shd shd_b xfer xfer_b preset s15 vdd vss storage_cell_set
x16 s15 s17 shu shu_b shd shd_b xfer xfer_b presetb s16 vdd vss storage_cell_clear
x17 s16 s18 shu shu_b shd shd_b xfer xfer_b presetb s17 vdd vss storage_cell_clear
x18 s17 s19 shu shu_b shd shd_b xfer xfer_b presetb s18 vdd vss storage_cell_clear
x19 s18 s20 shu shu_b shd shd_b xfer xfer_b presetb s19 vdd vss storage_cell_clear
x20 s19 s21 shu shu_b shd shd_b xfer xfer_b presetb s20 vdd vss storage_cell_clear
x21 s20 s22 shu shu_b shd shd_b xfer xfer_b presetb s21 vdd vss storage_cell_clear
x22 s21 s23 shu shu_b shd shd_b xfer xfer_b presetb s22 vdd vss storage_cell_clear
x23 s22 s24 shu shu_b shd shd_b xfer xfer_b presetb s23 vdd vss storage_cell_clear
x24 s23 s25 shu shu_b shd shd_b xfer xfer_b presetb s24 vdd vss storage_cell_clear
x25 s24 s26 shu shu_b shd shd_b xfer xfer_b presetb s25 vdd vss storage_cell_clear
x26 s25 s27 shu shu_b shd shd_b xfer xfer_b presetb s26 vdd vss storage_cell_clear
x27 s26 s28 shu shu_b shd shd_b xfer xfer_b presetb s27 vdd vss storage_cell_clear
x28 s27 s29 shu shu_b shd shd_b xfer xfer_b presetb s28 vdd vss storage_cell_clear
x29 s28 s30 shu shu_b shd shd_b xfer xfer_b presetb s29 vdd vss storage_cell_clear
x30 s29 s31 shu shu_b shd shd_b xfer xfer_b presetb s30 vdd vss storage_cell_clear
x31 s30 vss shu shu_b shd shd_b xfer xfer_b presetb s31 vdd vss storage_cell_clear

* RAIL FLAGS

xtop0 s31 top_n vdd vss storage_inv
xtop1 top_n top vdd vss storage_inv
xbot s0 bottom vdd vss storage_inv

* WIRE LOAD

Cw_up_hold up_hold vss {0.15f*cscale}
Cw_up_hold_b up_hold_b vss {0.15f*cscale}
Cw_dn_hold dn_hold vss {0.15f*cscale}
Cw_dn_hold_b dn_hold_b vss {0.15f*cscale}
Cw_done done vss {0.15f*cscale}
Cw_done1 done1 vss {0.15f*cscale}
Cw_done2 done2 vss {0.15f*cscale}
Cw_done3 done3 vss {0.15f*cscale}
Cw_clear clear vss {0.15f*cscale}
Cw_upb upb vss {0.15f*cscale}
Cw_dnb dnb vss {0.15f*cscale}
Cw_upw upw vss {0.15f*cscale}
Cw_upw_b upw_b vss {0.15f*cscale}
Cw_dnw dnw vss {0.15f*cscale}
Cw_dnw_b dnw_b vss {0.15f*cscale}
Cw_u1p u1p vss {0.15f*cscale}
Cw_u1n u1n vss {0.15f*cscale}
Cw_u2p u2p vss {0.15f*cscale}
Cw_u2n u2n vss {0.15f*cscale}
Cw_d1p d1p vss {0.15f*cscale}
Cw_d1n d1n vss {0.15f*cscale}
Cw_d2p d2p vss {0.15f*cscale}
Cw_d2n d2n vss {0.15f*cscale}
Cw_req_u1 req_u1 vss {0.15f*cscale}
Cw_req_u2 req_u2 vss {0.15f*cscale}
Cw_req_d1 req_d1 vss {0.15f*cscale}
Cw_req_d2 req_d2 vss {0.15f*cscale}
Cw_mux_up_a mux_up_a vss {0.15f*cscale}
Cw_mux_up_b mux_up_b vss {0.15f*cscale}
Cw_mux_dn_a mux_dn_a vss {0.15f*cscale}
Cw_mux_dn_b mux_dn_b vss {0.15f*cscale}
Cw_grant_up grant_up vss {0.15f*cscale}
Cw_grant_up_x grant_up_x vss {0.15f*cscale}
Cw_grant_dn grant_dn vss {0.15f*cscale}
Cw_grant_dn_x grant_dn_x vss {0.15f*cscale}
Cw_cap_up1 cap_up1 vss {0.15f*cscale}
Cw_cap_up2 cap_up2 vss {0.15f*cscale}
Cw_cap_up3 cap_up3 vss {0.15f*cscale}
Cw_cap_up cap_up vss {0.15f*cscale}
Cw_cap_dn1 cap_dn1 vss {0.15f*cscale}
Cw_cap_dn2 cap_dn2 vss {0.15f*cscale}
Cw_cap_dn3 cap_dn3 vss {0.15f*cscale}
Cw_cap_dn cap_dn vss {0.15f*cscale}
Cw_cap_up_x cap_up_x vss {0.15f*cscale}
Cw_cap_dn_x cap_dn_x vss {0.15f*cscale}
Cw_win_up win_up vss {0.15f*cscale}
Cw_win_up_b win_up_b vss {0.15f*cscale}
Cw_win_dn win_dn vss {0.15f*cscale}
Cw_win_dn_b win_dn_b vss {0.15f*cscale}
Cw_presetb presetb vss {0.15f*cscale}
Cw_refb refb vss {0.15f*cscale}
Cw_count0 count0 vss {0.15f*cscale}
Cw_count0_b count0_b vss {0.15f*cscale}
Cw_count1 count1 vss {0.15f*cscale}
Cw_count1_b count1_b vss {0.15f*cscale}
Cw_count2 count2 vss {0.15f*cscale}
Cw_count2_b count2_b vss {0.15f*cscale}
Cw_slot_b slot_b vss {0.15f*cscale}
Cw_go_up go_up vss {0.15f*cscale}
Cw_go_dn go_dn vss {0.15f*cscale}
Cw_cmd_up cmd_up vss {0.15f*cscale}
Cw_cmd_up_b cmd_up_b vss {0.15f*cscale}
Cw_cmd_dn cmd_dn vss {0.15f*cscale}
Cw_cmd_dn_b cmd_dn_b vss {0.15f*cscale}
Cw_idle idle vss {0.15f*cscale}
Cw_rclk rclk vss {0.15f*cscale}
Cw_dl1 dl1 vss {0.15f*cscale}
Cw_dl2 dl2 vss {0.15f*cscale}
Cw_dl3 dl3 vss {0.15f*cscale}
Cw_dl4 dl4 vss {0.15f*cscale}
Cw_master_en master_en vss {0.15f*cscale}
Cw_shu_n shu_n vss {0.15f*cscale}
Cw_shu shu vss {0.15f*cscale}
Cw_shu_b shu_b vss {0.15f*cscale}
Cw_shd_n shd_n vss {0.15f*cscale}
Cw_shd shd vss {0.15f*cscale}
Cw_shd_b shd_b vss {0.15f*cscale}
Cw_xfer_n xfer_n vss {0.15f*cscale}
Cw_xfer xfer vss {0.15f*cscale}
Cw_xfer_b xfer_b vss {0.15f*cscale}
Cw_top_n top_n vss {0.15f*cscale}
Cw_bb2 bb2 vss {0.15f*cscale}
Cw_bb3 bb3 vss {0.15f*cscale}
Cw_bb4 bb4 vss {0.15f*cscale}
Cw_bb5 bb5 vss {0.15f*cscale}
.ends storage_bank
