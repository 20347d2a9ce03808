.subckt ring_stage inp inn outp outn vr vdd vss
Np1 outn inp vr vdd pmos_lvt l=80n nfin=12 m=8 $ main inverter, long l for flicker, m=8 for mismatch
Nn1 outn inp vss vss nmos_lvt l=80n nfin=12 m=8 $ main inverter, sets the node capacitance and so Iring per GHz
Np2 outp inn vr vdd pmos_lvt l=80n nfin=12 m=8 $ complementary half, same as Np1
Nn2 outp inn vss vss nmos_lvt l=80n nfin=12 m=8 $ complementary half, same as Nn1
Np3 outn outp vr vdd pmos_lvt l=80n nfin=4 m=8 $ keeper, a third of the main inverter
Nn3 outn outp vss vss nmos_lvt l=80n nfin=4 m=8 $ keeper, a third of the main inverter
Np4 outp outn vr vdd pmos_lvt l=80n nfin=4 m=8 $ keeper, a third of the main inverter
Nn4 outp outn vss vss nmos_lvt l=80n nfin=4 m=8 $ keeper, a third of the main inverter
.ends ring_stage

.subckt ring_unit on vm vring vdd vss
Nsrc vring gate vdd vdd pmos_lvt l=80n nfin=4 $ 4 of 640 fins of the main feed: 0.625% of it per step
Npass gate on vm vss nmos_lvt l=20n nfin=1 $ connects the gate to the master when on, no dc current
Noff gate on vdd vdd pmos_lvt l=20n nfin=1 $ parks the gate at vdd when off
Cw_gate gate vss {0.15f*cscale}
.ends ring_unit

.subckt ring b0 b1 b2 b3 b4 b5 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 iref vring p0 p1 p2 p3 p4 p5 p6 p7 vicp vwin vdd vss

* BAND DAC
Nref iref iref vss vss nmos_lvt l=80n nfin=2 m=8 $ 16 fins take the 8 uA reference, one fin a unit
Ciref iref vss {200f*cscale} $ holds the dac gate line still when band legs switch
Nbase vicp iref vss vss nmos_lvt l=80n nfin=1 m=17 $ base of 17 units: a bottom band step of 1/17 of the current, 3.4% in frequency
Nleg0 x0 iref vss vss nmos_lvt l=80n nfin=1 m=1 $ band bit 0, one unit
Nleg1 x1 iref vss vss nmos_lvt l=80n nfin=1 m=2 $ band bit 1
Nleg2 x2 iref vss vss nmos_lvt l=80n nfin=1 m=4 $ band bit 2
Nleg3 x3 iref vss vss nmos_lvt l=80n nfin=1 m=8 $ band bit 3
Nleg4 x4 iref vss vss nmos_lvt l=80n nfin=1 m=16 $ band bit 4
Nleg5 x5 iref vss vss nmos_lvt l=80n nfin=1 m=32 $ band bit 5
Nsw0 vicp b0 x0 vss nmos_lvt l=20n nfin=1 m=1 $ switch scaled with its leg
Nsw1 vicp b1 x1 vss nmos_lvt l=20n nfin=1 m=2 $ switch scaled with its leg
Nsw2 vicp b2 x2 vss nmos_lvt l=20n nfin=1 m=4 $ switch scaled with its leg
Nsw3 vicp b3 x3 vss nmos_lvt l=20n nfin=1 m=8 $ switch scaled with its leg
Nsw4 vicp b4 x4 vss nmos_lvt l=20n nfin=1 m=16 $ switch scaled with its leg
Nsw5 vicp b5 x5 vss nmos_lvt l=20n nfin=1 m=32 $ switch scaled with its leg

* MASTER AND MAIN FEED
Nmaster vicp vicp vdd vdd pmos_lvt l=80n nfin=4 m=8 $ master diode, 32 fins; pump and unit sources mirror it too
Nfeed vring vicp vdd vdd pmos_lvt l=80n nfin=16 m=40 $ main feed, 20 times the master
Cw_vicp vicp vss {0.15f*cscale}
Cw_x0 x0 vss {0.15f*cscale}
Cw_x1 x1 vss {0.15f*cscale}
Cw_x2 x2 vss {0.15f*cscale}
Cw_x3 x3 vss {0.15f*cscale}
Cw_x4 x4 vss {0.15f*cscale}
Cw_x5 x5 vss {0.15f*cscale}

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

* STAGES
xstage1 p7 p3 p0 p4 vring vdd vss ring_stage
xstage2 p0 p4 p1 p5 vring vdd vss ring_stage
xstage3 p1 p5 p2 p6 vring vdd vss ring_stage
xstage4 p2 p6 p3 p7 vring vdd vss ring_stage
Rwin vring vwin {100*rscale} $ keeps the window replica's pulses off the ring node
Cw_vring vring vss {0.15f*cscale}
Cw_p0 p0 vss {0.15f*cscale}
Cw_p1 p1 vss {0.15f*cscale}
Cw_p2 p2 vss {0.15f*cscale}
Cw_p3 p3 vss {0.15f*cscale}
Cw_p4 p4 vss {0.15f*cscale}
Cw_p5 p5 vss {0.15f*cscale}
Cw_p6 p6 vss {0.15f*cscale}
Cw_p7 p7 vss {0.15f*cscale}
.ends ring
