.subckt prism_lanes ref bias_en bias_fast loop_en preset rst b0 b1 b2 b3 b4 b5 lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7 div4 fb stup stdn top bottom vdd vss

* BIAS AND RING
xbias bias_en bias_fast iref vdd vss bias
xring b0 b1 b2 b3 b4 b5 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 iref vring p0 p1 p2 p3 p4 p5 p6 p7 vicp vdd vss ring

* PROPORTIONAL PATH
xpfd ref fb loop_en up upb dn dnb vdd vss pfd
xpump up upb dn dnb vicp vring s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 vdd vss chargepump

* INTEGRAL PATH
xstore up dn ref loop_en preset vicp vring b0 b1 b2 b3 b4 b5 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 stup stdn top bottom vdd vss storage_bank

* FEEDBACK
xtap p0 clk vdd vss phase_buffer
xdiv clk rst fb div4 vdd vss divider

* LANES
xlane0 p0 lane0 vdd vss phase_buffer
xlane1 p1 lane1 vdd vss phase_buffer
xlane2 p2 lane2 vdd vss phase_buffer
xlane3 p3 lane3 vdd vss phase_buffer
xlane4 p4 lane4 vdd vss phase_buffer
xlane5 p5 lane5 vdd vss phase_buffer
xlane6 p6 lane6 vdd vss phase_buffer
xlane7 p7 lane7 vdd vss phase_buffer
* The 20 fF lane loads are the user's, so every bench of the top level places them outside the IP.

* Dummy taps on p1..p7 give every phase the load that the divider tap puts on p0. Each
* dummy output carries 1 fF for the divider's clock input: left bare, the dummies' sub-ps
* edges stalled the transient ("timestep too small").
xdummy1 p1 dummy1 vdd vss phase_buffer
Cdummy1 dummy1 vss {1f*cscale}
xdummy2 p2 dummy2 vdd vss phase_buffer
Cdummy2 dummy2 vss {1f*cscale}
xdummy3 p3 dummy3 vdd vss phase_buffer
Cdummy3 dummy3 vss {1f*cscale}
xdummy4 p4 dummy4 vdd vss phase_buffer
Cdummy4 dummy4 vss {1f*cscale}
xdummy5 p5 dummy5 vdd vss phase_buffer
Cdummy5 dummy5 vss {1f*cscale}
xdummy6 p6 dummy6 vdd vss phase_buffer
Cdummy6 dummy6 vss {1f*cscale}
xdummy7 p7 dummy7 vdd vss phase_buffer
Cdummy7 dummy7 vss {1f*cscale}
Cw_iref iref vss {0.15f*cscale}
Cw_vring vring vss {0.15f*cscale}
Cw_vicp vicp vss {0.15f*cscale}
Cw_up up vss {0.15f*cscale}
Cw_upb upb vss {0.15f*cscale}
Cw_dn dn vss {0.15f*cscale}
Cw_dnb dnb vss {0.15f*cscale}
Cw_fb fb vss {0.15f*cscale}
Cw_clk clk vss {0.15f*cscale}
Cw_p0 p0 vss {0.15f*cscale}
Cw_p1 p1 vss {0.15f*cscale}
Cw_p2 p2 vss {0.15f*cscale}
Cw_p3 p3 vss {0.15f*cscale}
Cw_p4 p4 vss {0.15f*cscale}
Cw_p5 p5 vss {0.15f*cscale}
Cw_p6 p6 vss {0.15f*cscale}
Cw_p7 p7 vss {0.15f*cscale}
Cw_s0 s0 vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_s4 s4 vss {0.15f*cscale}
Cw_s5 s5 vss {0.15f*cscale}
Cw_s6 s6 vss {0.15f*cscale}
Cw_s7 s7 vss {0.15f*cscale}
Cw_s8 s8 vss {0.15f*cscale}
Cw_s9 s9 vss {0.15f*cscale}
Cw_s10 s10 vss {0.15f*cscale}
Cw_s11 s11 vss {0.15f*cscale}
Cw_s12 s12 vss {0.15f*cscale}
Cw_s13 s13 vss {0.15f*cscale}
Cw_s14 s14 vss {0.15f*cscale}
Cw_s15 s15 vss {0.15f*cscale}
Cw_s16 s16 vss {0.15f*cscale}
Cw_s17 s17 vss {0.15f*cscale}
Cw_s18 s18 vss {0.15f*cscale}
Cw_s19 s19 vss {0.15f*cscale}
Cw_s20 s20 vss {0.15f*cscale}
Cw_s21 s21 vss {0.15f*cscale}
Cw_s22 s22 vss {0.15f*cscale}
Cw_s23 s23 vss {0.15f*cscale}
Cw_s24 s24 vss {0.15f*cscale}
Cw_s25 s25 vss {0.15f*cscale}
Cw_s26 s26 vss {0.15f*cscale}
Cw_s27 s27 vss {0.15f*cscale}
Cw_s28 s28 vss {0.15f*cscale}
Cw_s29 s29 vss {0.15f*cscale}
Cw_s30 s30 vss {0.15f*cscale}
Cw_s31 s31 vss {0.15f*cscale}
Cw_dummy1 dummy1 vss {0.15f*cscale}
Cw_dummy2 dummy2 vss {0.15f*cscale}
Cw_dummy3 dummy3 vss {0.15f*cscale}
Cw_dummy4 dummy4 vss {0.15f*cscale}
Cw_dummy5 dummy5 vss {0.15f*cscale}
Cw_dummy6 dummy6 vss {0.15f*cscale}
Cw_dummy7 dummy7 vss {0.15f*cscale}
.ends prism_lanes
