.subckt pump_unit on vm copy vdd vss
Ncopy copy gate vdd vdd pmos_lvt l=160n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ a quarter of the ring's unit source, same l
Npass gate on vm vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ ties the gate to the master when its cell is on
Noff gate on vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ parks the gate at vdd when off
Cw_gate gate vss {0.15f*cscale}
.ends pump_unit

.subckt chargepump up upb dn dnb vicp vring s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 vdd vss

* FEED COPY
Ncopy copy vicp vdd vdd pmos_lvt l=160n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=154 $ 7/32 of the 704-fin main feed, so Kp sits mid-window at tt; with the units it sets Icp/Iring, the band comes in on vicp
xunit0 s0 vicp copy vdd vss pump_unit
xunit1 s1 vicp copy vdd vss pump_unit
xunit2 s2 vicp copy vdd vss pump_unit
xunit3 s3 vicp copy vdd vss pump_unit
xunit4 s4 vicp copy vdd vss pump_unit
xunit5 s5 vicp copy vdd vss pump_unit
xunit6 s6 vicp copy vdd vss pump_unit
xunit7 s7 vicp copy vdd vss pump_unit
xunit8 s8 vicp copy vdd vss pump_unit
xunit9 s9 vicp copy vdd vss pump_unit
xunit10 s10 vicp copy vdd vss pump_unit
xunit11 s11 vicp copy vdd vss pump_unit
xunit12 s12 vicp copy vdd vss pump_unit
xunit13 s13 vicp copy vdd vss pump_unit
xunit14 s14 vicp copy vdd vss pump_unit
xunit15 s15 vicp copy vdd vss pump_unit
xunit16 s16 vicp copy vdd vss pump_unit
xunit17 s17 vicp copy vdd vss pump_unit
xunit18 s18 vicp copy vdd vss pump_unit
xunit19 s19 vicp copy vdd vss pump_unit
xunit20 s20 vicp copy vdd vss pump_unit
xunit21 s21 vicp copy vdd vss pump_unit
xunit22 s22 vicp copy vdd vss pump_unit
xunit23 s23 vicp copy vdd vss pump_unit
xunit24 s24 vicp copy vdd vss pump_unit
xunit25 s25 vicp copy vdd vss pump_unit
xunit26 s26 vicp copy vdd vss pump_unit
xunit27 s27 vicp copy vdd vss pump_unit
xunit28 s28 vicp copy vdd vss pump_unit
xunit29 s29 vicp copy vdd vss pump_unit
xunit30 s30 vicp copy vdd vss pump_unit
xunit31 s31 vicp copy vdd vss pump_unit

* MIRRORS
Ndiode copy copy vss vss nmos_lvt l=80n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n m=8 $ takes the copy; 32 fins hold copy near vring, so the copy sees the feed's drain voltage
Nturn pbias copy vss vss nmos_lvt l=80n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n m=8 $ 1:1 into the source reference
Npdiode pbias pbias vdd vdd pmos_lvt l=80n nfin=16 asej=11664a adej=11664a psej=918n pdej=918n m=20 $ source reference

* SOURCE HALF
Nsrc tail_p pbias vdd vdd pmos_lvt l=80n nfin=16 asej=11664a adej=11664a psej=918n pdej=918n m=31 $ 1.55 times the copy: Icp = 0.39 Iring, k = 2.6 for Kp 0.25 at the measured gamma
Nup vcp upb tail_p vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=16 $ steers the source into Cp while up is high; 256 fins made 0.1 UI kicks 15% stronger than 0.5 UI kicks
Nup_dump dump up tail_p vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=16 $ dump side, matched to Nup

* SINK HALF
Nsnk tail_n copy vss vss nmos_lvt l=80n nfin=3 asej=2187a adej=2187a psej=216n pdej=216n m=17 $ 1.59 times the copy; one fin over the source's ratio evens the charge at zero error
Ndn vcp dn tail_n vss nmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=16 $ draws the sink from Cp while dn is high
Ndn_dump dump dnb tail_n vss nmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=16 $ dump side, matched to Ndn

* DUMP FOLLOWER
* Both halves dump into one node, held at vcp, so neither tail moves when its switch turns.
* At rest their currents cancel, and the follower carries only their difference.
Nfollow_tail follow_tail copy vss vss nmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=25 $ Icp, as Nsnk, so the output swings a whole pump current either way
Nfollow_in follow_mirror vcp follow_tail vss nmos_lvt l=80n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n m=16 $ long, m=16 for a 4 mV offset
Nfollow_fb dump dump follow_tail vss nmos_lvt l=80n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n m=16 $ unity feedback, matched to Nfollow_in
Nfollow_diode follow_mirror follow_mirror vdd vdd pmos_lvt l=80n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n m=16 $ sits near vcp, so the mirror adds little offset
Nfollow_load dump follow_mirror vdd vdd pmos_lvt l=80n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n m=16 $ matched to Nfollow_diode
Cdump dump vss {0.5p*cscale} $ holds dump through a kick, while the follower catches up

* PROPORTIONAL NETWORK
Cp vcp vss {1.5p*cscale} $ a 0.5 UI kick at the top band lifts vcp by 25 mV; with Rh spreads the kick over 1.6 ns
Rh vcp vring {1.07k*rscale} $ relaxes the kick into the ring supply, Rh Cp = 1.6 ns
Cw_copy copy vss {0.15f*cscale}
Cw_pbias pbias vss {0.15f*cscale}
Cw_tail_p tail_p vss {0.15f*cscale}
Cw_dump dump vss {0.15f*cscale}
Cw_follow_tail follow_tail vss {0.15f*cscale}
Cw_follow_mirror follow_mirror vss {0.15f*cscale}
Cw_tail_n tail_n vss {0.15f*cscale}
Cw_vcp vcp vss {0.15f*cscale}
.ends chargepump
