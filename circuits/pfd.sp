* RESETTABLE FLIP-FLOP, D TIED HIGH
.subckt pfd_flop clk rst setb q qb vdd vss

* arm, charged while clk is low
Narm_rst_p arm_rst rst vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ in series, so reset never fights the charge path
Narm_clk_p arm clk arm_rst vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ recharges arm well within the 1.3 ns low phase
Narm_rst_n arm rst vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ fast discharge, inside the reset pulse
Narm_sense_n arm_keep arm vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ keeper sense, minimum
Narm_sense_p arm_keep arm vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ keeper sense, minimum
Narm_keep_n arm arm_keep vss vss nmos_lvt l=60n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ long and weak, overridden by the charge path
Narm_keep_p arm arm_keep vdd vdd pmos_lvt l=60n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ long and weak, overridden by the reset path

* set, fires on the rising clk edge
Nset_p setb arm vdd vdd pmos_lvt l=20n nfin=3 asej=2187a adej=2187a psej=216n pdej=216n $ fast release, inside the reset pulse
Nset_clk_n setb clk set_stack vss nmos_lvt l=20n nfin=3 asej=2187a adej=2187a psej=216n pdej=216n $ stack of two, sets the clk-to-output delay
Nset_arm_n set_stack arm vss vss nmos_lvt l=20n nfin=3 asej=2187a adej=2187a psej=216n pdej=216n $ stack of two, sets the clk-to-output delay
Nset_keep_n setb set vss vss nmos_lvt l=60n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ long and weak, holds setb through a missing edge
Nset_keep_p setb set vdd vdd pmos_lvt l=60n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ long and weak, holds setb through a missing edge

* complementary outputs
* The pass gate stands in for the inversion on the other side, so q and qb cross together.
Nset_inv_n set setb vss vss nmos_lvt l=20n nfin=5 asej=3645a adej=3645a psej=324n pdej=324n $ five fins, so qb rises as q falls at the buffered outputs
Nset_inv_p set setb vdd vdd pmos_lvt l=20n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n $ four fins, so upb and dnb fall with up and dn and not after them
Npass_n set_pass vdd setb vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ always on, one inverter delay
Npass_p set_pass vss setb vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ always on, one inverter delay
Nq_n q set_pass vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1, drives the output buffer
Nq_p q set_pass vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1, drives the output buffer
Nqb_n qb set vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1, drives the output buffer
Nqb_p qb set vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ x1, drives the output buffer

Cw_arm_rst arm_rst vss {0.15f*cscale}
Cw_arm arm vss {0.15f*cscale}
Cw_arm_keep arm_keep vss {0.15f*cscale}
Cw_set_stack set_stack vss {0.15f*cscale}
Cw_set set vss {0.15f*cscale}
Cw_set_pass set_pass vss {0.15f*cscale}
.ends pfd_flop

* PHASE-FREQUENCY DETECTOR
.subckt pfd ref fb en up upb dn dnb vdd vss

xup ref rst upsetb up_flop upb_flop vdd vss pfd_flop
xdn fb rst dnsetb dn_flop dnb_flop vdd vss pfd_flop

* OUTPUT BUFFERS
* Each output sees a 128-fin pump switch (up and upb p-type, dn and dnb n-type), and up
* and dn also a storage latch. upb is trimmed so that the pump's source and sink deliver
* equal charge at zero error (benches/charge.py). The n-type switch has less overdrive and
* leaves its current earlier in the edge, so upb stays low about a picosecond less than dn
* stays high.
Nup_mid_n up_mid up_flop vss vss nmos_lvt l=20n nfin=7 asej=5103a adej=5103a psej=432n pdej=432n $ one fin moved to the pull-down, for the p-switch's heavier load on the rise
Nup_mid_p up_mid up_flop vdd vdd pmos_lvt l=20n nfin=7 asej=5103a adej=5103a psej=432n pdej=432n $ one fin moved to the pull-down, for the p-switch's heavier load on the rise
Nup_n up up_mid vss vss nmos_lvt l=20n nfin=16 asej=11664a adej=11664a psej=918n pdej=918n $ 40 fins into 128 switch fins and a latch input, fanout 3.3
Nup_p up up_mid vdd vdd pmos_lvt l=20n nfin=24 asej=17496a adej=17496a psej=1350n pdej=1350n $ 40 fins into 128 switch fins and a latch input, fanout 3.3
Nupb_mid_n upb_mid upb_flop vss vss nmos_lvt l=20n nfin=7 asej=5103a adej=5103a psej=432n pdej=432n $ one fin moved to the pull-down, for an early upb rise
Nupb_mid_p upb_mid upb_flop vdd vdd pmos_lvt l=20n nfin=7 asej=5103a adej=5103a psej=432n pdej=432n $ one fin moved to the pull-down, for an early upb rise
Nupb_n upb upb_mid vss vss nmos_lvt l=20n nfin=14 asej=10206a adej=10206a psej=810n pdej=810n $ fins moved to the pull-up, so the source stops with the sink
Nupb_p upb upb_mid vdd vdd pmos_lvt l=20n nfin=26 asej=18954a adej=18954a psej=1458n pdej=1458n $ fins moved to the pull-up, so the source stops with the sink
Ndn_mid_n dn_mid dn_flop vss vss nmos_lvt l=20n nfin=6 asej=4374a adej=4374a psej=378n pdej=378n $ fanout 3.5 from the flip-flop's x1 output
Ndn_mid_p dn_mid dn_flop vdd vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n $ fanout 3.5 from the flip-flop's x1 output
Ndn_n dn dn_mid vss vss nmos_lvt l=20n nfin=16 asej=11664a adej=11664a psej=918n pdej=918n $ 40 fins into 128 switch fins and a latch input, fanout 3.3
Ndn_p dn dn_mid vdd vdd pmos_lvt l=20n nfin=24 asej=17496a adej=17496a psej=1350n pdej=1350n $ 40 fins into 128 switch fins and a latch input, fanout 3.3
Ndnb_mid_n dnb_mid dnb_flop vss vss nmos_lvt l=20n nfin=6 asej=4374a adej=4374a psej=378n pdej=378n $ as dn
Ndnb_mid_p dnb_mid dnb_flop vdd vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n $ as dn
Ndnb_n dnb dnb_mid vss vss nmos_lvt l=20n nfin=16 asej=11664a adej=11664a psej=918n pdej=918n $ as dn
Ndnb_p dnb dnb_mid vdd vdd pmos_lvt l=20n nfin=24 asej=17496a adej=17496a psej=1350n pdej=1350n $ as dn

* both fired
Nboth_up_p both_stack upsetb vdd vdd pmos_lvt l=20n nfin=3 asej=2187a adej=2187a psej=216n pdej=216n $ series pull-up, keeps the untimed part of the reset short
Nboth_dn_p both dnsetb both_stack vdd pmos_lvt l=20n nfin=3 asej=2187a adej=2187a psej=216n pdej=216n $ series pull-up, keeps the untimed part of the reset short
Nboth_up_n both upsetb vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ release only
Nboth_dn_n both dnsetb vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ release only

* starved delay
Ndelay_p delay both vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ fast release of the reset
Ndelay_n delay both delay_source vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ switch above the starved source
Ndelay_source delay_source bias vss vss nmos_lvt l=40n nfin=7 asej=5103a adej=5103a psej=432n pdej=432n $ 7/8 of the bias reference, sets a 95 ps reset pulse at tt

* reset, also held by en low
Nrst_delay_p rst delay vdd vdd pmos_lvt l=20n nfin=3 asej=2187a adej=2187a psej=216n pdej=216n $ drives the reset of both flip-flops
Nrst_en_p rst en vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ disable, not timed
Nrst_delay_n rst delay rst_stack vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ release only
Nrst_en_n rst_stack en vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ release only

* starved delay bias
* Two diodes under the resistor lose gate voltage when hot, which lifts the bias current at
* the hot slow corner and lowers it at the cold fast one. The starved stage then offsets the
* spread of the plain gates in the reset loop.
Rbias vdd bias_top {110k*rscale} $ 2 uA reference, trimmed to centre the pulse across corners
Nbias_top bias_top bias_top bias vss nmos_lvt l=40n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n m=2 $ upper diode, long and wide for matching
Nbias bias bias vss vss nmos_lvt l=40n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n m=2 $ mirror reference, long and wide for matching
Cbias bias vss {5f*cscale} $ holds bias against the kick from the starved source

Cw_rst rst vss {0.15f*cscale}
Cw_upsetb upsetb vss {0.15f*cscale}
Cw_dnsetb dnsetb vss {0.15f*cscale}
Cw_both_stack both_stack vss {0.15f*cscale}
Cw_both both vss {0.15f*cscale}
Cw_delay delay vss {0.15f*cscale}
Cw_delay_source delay_source vss {0.15f*cscale}
Cw_rst_stack rst_stack vss {0.15f*cscale}
Cw_bias_top bias_top vss {0.15f*cscale}
Cw_bias bias vss {0.15f*cscale}
Cw_up_flop up_flop vss {0.15f*cscale}
Cw_up_mid up_mid vss {0.15f*cscale}
Cw_upb_flop upb_flop vss {0.15f*cscale}
Cw_upb_mid upb_mid vss {0.15f*cscale}
Cw_dn_flop dn_flop vss {0.15f*cscale}
Cw_dn_mid dn_mid vss {0.15f*cscale}
Cw_dnb_flop dnb_flop vss {0.15f*cscale}
Cw_dnb_mid dnb_mid vss {0.15f*cscale}
.ends pfd
