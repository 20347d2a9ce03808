.subckt ring_unit on vm vring vdd vss
Nsrc vring gate vdd vdd pmos_lvt l=160n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=4 $ one storage step; four long devices for mismatch, sigma 9 to 14% at tt
Npass gate on vm vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ ties the gate to the master when on
Noff gate on vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ parks the gate at vdd when off
Cw_gate gate vss {0.15f*cscale}
.ends ring_unit

.subckt ring_feed b0 b1 b2 b3 b4 b5 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 iref vring vicp vdd vss

* BAND DAC
* Bits 0 and 1 add current alone, so every band step is about gamma/(28+band) of the
* frequency. Bits 2 to 5 also switch stage width (ring_core).
Nref iref iref vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2 $ reference diode of two fins; each dac fin copies half of iref
Ciref iref vss {50f*cscale} $ small, so the gate line recovers from leg switching within a nanosecond
Nbase vicp iref vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=28 $ 28 units at band 0
Nleg0 x0 iref vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1
Nleg1 x1 iref vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2
Nleg2 x2 iref vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=4
Nleg3 x3 iref vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=8
Nleg4 x4 iref vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=16
Nleg5 x5 iref vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=32
Nsw0 vicp b0 x0 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=1 $ scaled with its leg
Nsw1 vicp b1 x1 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2 $ scaled with its leg
Nsw2 vicp b2 x2 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=4 $ scaled with its leg
Nsw3 vicp b3 x3 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=8 $ scaled with its leg
Nsw4 vicp b4 x4 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=16 $ scaled with its leg
Nsw5 vicp b5 x5 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=32 $ scaled with its leg

* MASTER AND MAIN FEED
* Every source is a pmos of l=160n on vicp. Master : main feed : unit = 400 : 704 : 4 fins,
* so the band reaches the feed and the units through the master alone.
Nmaster vicp vicp vdd vdd pmos_lvt l=160n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=400 $ master diode, 400 fins; large so vicp settles in a few hundred ps
Nfeed vring vicp vdd vdd pmos_lvt l=160n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=704 $ main feed, 704 fins; a unit is 4 of them

* UNIT SOURCES
xunit0 s0 vicp vring vdd vss ring_unit
xunit1 s1 vicp vring vdd vss ring_unit
xunit2 s2 vicp vring vdd vss ring_unit
xunit3 s3 vicp vring vdd vss ring_unit
xunit4 s4 vicp vring vdd vss ring_unit
xunit5 s5 vicp vring vdd vss ring_unit
xunit6 s6 vicp vring vdd vss ring_unit
xunit7 s7 vicp vring vdd vss ring_unit
xunit8 s8 vicp vring vdd vss ring_unit
xunit9 s9 vicp vring vdd vss ring_unit
xunit10 s10 vicp vring vdd vss ring_unit
xunit11 s11 vicp vring vdd vss ring_unit
xunit12 s12 vicp vring vdd vss ring_unit
xunit13 s13 vicp vring vdd vss ring_unit
xunit14 s14 vicp vring vdd vss ring_unit
xunit15 s15 vicp vring vdd vss ring_unit
xunit16 s16 vicp vring vdd vss ring_unit
xunit17 s17 vicp vring vdd vss ring_unit
xunit18 s18 vicp vring vdd vss ring_unit
xunit19 s19 vicp vring vdd vss ring_unit
xunit20 s20 vicp vring vdd vss ring_unit
xunit21 s21 vicp vring vdd vss ring_unit
xunit22 s22 vicp vring vdd vss ring_unit
xunit23 s23 vicp vring vdd vss ring_unit
xunit24 s24 vicp vring vdd vss ring_unit
xunit25 s25 vicp vring vdd vss ring_unit
xunit26 s26 vicp vring vdd vss ring_unit
xunit27 s27 vicp vring vdd vss ring_unit
xunit28 s28 vicp vring vdd vss ring_unit
xunit29 s29 vicp vring vdd vss ring_unit
xunit30 s30 vicp vring vdd vss ring_unit
xunit31 s31 vicp vring vdd vss ring_unit
Cw_vicp vicp vss {0.15f*cscale}
Cw_x0 x0 vss {0.15f*cscale}
Cw_x1 x1 vss {0.15f*cscale}
Cw_x2 x2 vss {0.15f*cscale}
Cw_x3 x3 vss {0.15f*cscale}
Cw_x4 x4 vss {0.15f*cscale}
Cw_x5 x5 vss {0.15f*cscale}
.ends ring_feed

.subckt ring_stage inp inn outp outn r2 r3 r4 r5 rbase n2 n3 n4 n5 nbase vdd vss

* One slice a width leg, all of the same unit finger. A slice whose leg is off keeps
* loading the outputs through its gates and drains, but draws no current.

* BASE, 22 UNITS
* A unit is a 2-fin main inverter on each side and a 1-fin keeper pair on every second unit.
Np1_base outn inp rbase vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=22 $ main inverter; minimum l, since at l=30n the junction load leaves the top band short at ss
Nn1_base outn inp nbase vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=22 $ main inverter
Np2_base outp inn rbase vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=22 $ complementary half
Nn2_base outp inn nbase vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=22 $ complementary half
Np3_base outn outp rbase vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=11 $ keeper, a quarter of the main inverter's fins: holds the halves in antiphase at the least load
Nn3_base outn outp nbase vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=11 $ keeper
Np4_base outp outn rbase vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=11 $ keeper
Nn4_base outp outn nbase vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=11 $ keeper

* BAND BIT 2, 4 UNITS
Np1_2 outn inp r2 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4
Nn1_2 outn inp n2 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4
Np2_2 outp inn r2 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4
Nn2_2 outp inn n2 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4
Np3_2 outn outp r2 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2
Nn3_2 outn outp n2 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2
Np4_2 outp outn r2 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2
Nn4_2 outp outn n2 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=2

* BAND BIT 3, 8 UNITS
Np1_3 outn inp r3 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=8
Nn1_3 outn inp n3 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=8
Np2_3 outp inn r3 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=8
Nn2_3 outp inn n3 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=8
Np3_3 outn outp r3 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=4
Nn3_3 outn outp n3 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=4
Np4_3 outp outn r3 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=4
Nn4_3 outp outn n3 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=4

* BAND BIT 4, 16 UNITS
Np1_4 outn inp r4 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=16
Nn1_4 outn inp n4 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=16
Np2_4 outp inn r4 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=16
Nn2_4 outp inn n4 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=16
Np3_4 outn outp r4 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=8
Nn3_4 outn outp n4 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=8
Np4_4 outp outn r4 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=8
Nn4_4 outp outn n4 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=8

* BAND BIT 5, 32 UNITS
Np1_5 outn inp r5 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=32
Nn1_5 outn inp n5 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=32
Np2_5 outp inn r5 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=32
Nn2_5 outp inn n5 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=32
Np3_5 outn outp r5 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=16
Nn3_5 outn outp n5 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=16
Np4_5 outp outn r5 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=16
Nn4_5 outp outn n5 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=16
.ends ring_stage

.subckt ring_core b0 b1 b2 b3 b4 b5 vring p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* WIDTH SWITCHES
* Each slice has its own pair of switches scaled with it, the base too, so every enabled
* finger sees the same drop and runs at the same current density. b0 and b1 have no
* width leg: their three units of current move vring by about 10 mV at band 0.
Ninvp2 bb2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n
Ninvn2 bb2 b2 vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n
Ninvp3 bb3 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n
Ninvn3 bb3 b3 vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n
Ninvp4 bb4 b4 vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n
Ninvn4 bb4 b4 vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n
Ninvp5 bb5 b5 vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n
Ninvn5 bb5 b5 vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n
Nswp2 r2 bb2 vring vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=4 $ 8 fins a unit: vring drives its gate-source
Nswn2 n2 b2 vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4
Nswp3 r3 bb3 vring vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=8 $ 8 fins a unit: vring drives its gate-source
Nswn3 n3 b3 vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=8
Nswp4 r4 bb4 vring vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=16 $ 8 fins a unit: vring drives its gate-source
Nswn4 n4 b4 vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=16
Nswp5 r5 bb5 vring vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=32 $ 8 fins a unit: vring drives its gate-source
Nswn5 n5 b5 vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=32
Nswpbase rbase vss vring vdd pmos_lvt l=20n nfin=8 asej=5832a adej=5832a psej=486n pdej=486n m=22 $ always on, matches the leg switches
Nswnbase nbase vdd vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=22 $ always on

* STAGES
xstage1 p7 p3 p0 p4 r2 r3 r4 r5 rbase n2 n3 n4 n5 nbase vdd vss ring_stage
xstage2 p0 p4 p1 p5 r2 r3 r4 r5 rbase n2 n3 n4 n5 nbase vdd vss ring_stage
xstage3 p1 p5 p2 p6 r2 r3 r4 r5 rbase n2 n3 n4 n5 nbase vdd vss ring_stage
xstage4 p2 p6 p3 p7 r2 r3 r4 r5 rbase n2 n3 n4 n5 nbase vdd vss ring_stage
Cw_vring vring vss {0.15f*cscale}
Cw_p0 p0 vss {0.15f*cscale}
Cw_p1 p1 vss {0.15f*cscale}
Cw_p2 p2 vss {0.15f*cscale}
Cw_p3 p3 vss {0.15f*cscale}
Cw_p4 p4 vss {0.15f*cscale}
Cw_p5 p5 vss {0.15f*cscale}
Cw_p6 p6 vss {0.15f*cscale}
Cw_p7 p7 vss {0.15f*cscale}
Cw_r2 r2 vss {0.15f*cscale}
Cw_r3 r3 vss {0.15f*cscale}
Cw_r4 r4 vss {0.15f*cscale}
Cw_r5 r5 vss {0.15f*cscale}
Cw_rbase rbase vss {0.15f*cscale}
Cw_n2 n2 vss {0.15f*cscale}
Cw_n3 n3 vss {0.15f*cscale}
Cw_n4 n4 vss {0.15f*cscale}
Cw_n5 n5 vss {0.15f*cscale}
Cw_nbase nbase vss {0.15f*cscale}
Cw_bb2 bb2 vss {0.15f*cscale}
Cw_bb3 bb3 vss {0.15f*cscale}
Cw_bb4 bb4 vss {0.15f*cscale}
Cw_bb5 bb5 vss {0.15f*cscale}
.ends ring_core

.subckt ring b0 b1 b2 b3 b4 b5 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 iref vring p0 p1 p2 p3 p4 p5 p6 p7 vicp vdd vss
xfeed b0 b1 b2 b3 b4 b5 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 iref vring vicp vdd vss ring_feed
xcore b0 b1 b2 b3 b4 b5 vring p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring_core
.ends ring
