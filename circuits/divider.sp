.subckt divider clk rst fb div4 vdd vss

* RESET
* rstb holds half_y and retime_y high in reset, so half and fb stay low even if clk
* stops high for longer than those nodes can hold their charge.
Nrstb_p rstb rst vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ drives two one-fin gates
Nrstb_n rstb rst vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ drives two one-fin gates

* FIRST HALVING, CLOCKED BY CLK
* Reset holds half_x low, so half first toggles on the first clk rising edge
* after rst falls. rst must fall at least 16 ps ahead of that edge.
Nhalf_top  half_s1 rst vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ three-high stack
Nhalf_pd   half_s2 half half_s1 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ three-high stack
Nhalf_pck  half_x clk half_s2 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ three-high stack
Nhalf_nd   half_x half vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ lone pull-down, one fin
Nhalf_clr  half_x rst vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ static, one fin
Nhalf_pre  half_y clk vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ precharge within half a 5.5 GHz cycle
Nhalf_hold half_y rstb vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ static hold against leakage, one fin
Nhalf_ev   half_y half_x half_s3 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ two-high stack
Nhalf_evck half_s3 clk vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ two-high stack
Nhalf_up   half half_y vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ drives the next clock and its own data
Nhalf_dnck half clk half_s4 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ two-high stack
Nhalf_dn   half_s4 half_y vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ two-high stack
Nhalf_rst  half rst vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ static clear, one fin

* SECOND HALVING, CLOCKED BY HALF
Nquarter_pd   quarter_s1 quarter vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nquarter_pck  quarter_x half quarter_s1 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nquarter_nd   quarter_x quarter vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nquarter_pre  quarter_y half vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nquarter_ev   quarter_y quarter_x quarter_s2 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nquarter_evck quarter_s2 half vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nquarter_up   quarter quarter_y vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ drives the divide-by-3 clocks
Nquarter_dnck quarter half quarter_s3 vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ two-high stack
Nquarter_dn   quarter_s3 quarter_y vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ two-high stack
Nquarter_rst  quarter rst vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ static clear, one fin

* DIV4 BUFFER
Nbuf_p     quarter_b quarter vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ light load on quarter
Nbuf_n     quarter_b quarter vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ light load on quarter
Ndiv4_p    div4 quarter_b vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ 2 fF logic load
Ndiv4_n    div4 quarter_b vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ 2 fF logic load

* DIVIDE BY 3, CLOCKED BY QUARTER
* count takes NOR(count, prior) and prior is count one quarter cycle late.
Ncount_pa   count_s1 count vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ three-high stack
Ncount_pb   count_s2 prior count_s1 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ three-high stack
Ncount_pck  count_x quarter count_s2 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ three-high stack
Ncount_na   count_x count vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Ncount_nb   count_x prior vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Ncount_pre  count_y quarter vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Ncount_ev   count_y count_x count_s3 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Ncount_evck count_s3 quarter vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Ncount_up   count count_y vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Ncount_dnck count quarter count_s4 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Ncount_dn   count_s4 count_y vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Ncount_rst  count rst vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ static clear, one fin

Ncountb_p   count_b count vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ light load on count
Ncountb_n   count_b count vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ light load on count

Nprior_pd   prior_s1 count_b vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nprior_pck  prior_x quarter prior_s1 vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nprior_nd   prior_x count_b vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nprior_pre  prior_y quarter vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nprior_ev   prior_y prior_x prior_s2 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nprior_evck prior_s2 quarter vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nprior_up   prior prior_y vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nprior_dnck prior quarter prior_s3 vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nprior_dn   prior_s3 prior_y vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ quarter rate, small
Nprior_rst  prior rst vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ static clear, one fin

* RETIME TO CLK
* retime_x is count & quarter & !half, true for one clk cycle in twelve. Its last
* input, half, settles one clk-to-half delay after a clk edge, and fb takes it on
* the next edge, so the fb rising edge carries none of the ripple delay. fb is high
* for one cycle only, because a TSPC output held high dips at every clk rising edge.
Nretime_pa   retime_s1 count_b vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ four-high stack
Nretime_pb   retime_s2 quarter_b retime_s1 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ four-high stack
Nretime_pc   retime_s3 half retime_s2 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ four-high stack
Nretime_pck  retime_x clk retime_s3 vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ four-high stack
Nretime_na   retime_x count_b vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ lone pull-down, one fin
Nretime_nb   retime_x quarter_b vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ lone pull-down, one fin
Nretime_nc   retime_x half vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ kept weak, half rises while retime_y still discharges
Nretime_pre  retime_y clk vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ precharge within half a 5.5 GHz cycle
Nretime_hold retime_y rstb vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ static hold against leakage, one fin
Nretime_ev   retime_y retime_x retime_s4 vss nmos_lvt l=20n nfin=3 asej=2187a adej=2187a psej=216n pdej=216n $ fast discharge sets the fb delay
Nretime_evck retime_s4 clk vss vss nmos_lvt l=20n nfin=3 asej=2187a adej=2187a psej=216n pdej=216n $ fast discharge sets the fb delay
Nfb_up       fb retime_y vdd vdd pmos_lvt l=20n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n $ 2 fF PFD load, rising edge
Nfb_dnck     fb clk fb_s vss nmos_lvt l=20n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n $ 2 fF PFD load, two-high stack
Nfb_dn       fb_s retime_y vss vss nmos_lvt l=20n nfin=4 asej=2916a adej=2916a psej=270n pdej=270n $ 2 fF PFD load, two-high stack
Nfb_rst      fb rst vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ static clear, one fin

* WIRE LOAD
Cw_clk clk vss {0.15f*cscale}
Cw_rst rst vss {0.15f*cscale}
Cw_rstb rstb vss {0.15f*cscale}
Cw_fb fb vss {0.15f*cscale}
Cw_div4 div4 vss {0.15f*cscale}
Cw_half_s1 half_s1 vss {0.15f*cscale}
Cw_half_s2 half_s2 vss {0.15f*cscale}
Cw_half half vss {0.15f*cscale}
Cw_half_x half_x vss {0.15f*cscale}
Cw_half_y half_y vss {0.15f*cscale}
Cw_half_s3 half_s3 vss {0.15f*cscale}
Cw_half_s4 half_s4 vss {0.15f*cscale}
Cw_quarter_s1 quarter_s1 vss {0.15f*cscale}
Cw_quarter quarter vss {0.15f*cscale}
Cw_quarter_x quarter_x vss {0.15f*cscale}
Cw_quarter_y quarter_y vss {0.15f*cscale}
Cw_quarter_s2 quarter_s2 vss {0.15f*cscale}
Cw_quarter_s3 quarter_s3 vss {0.15f*cscale}
Cw_quarter_b quarter_b vss {0.15f*cscale}
Cw_count_s1 count_s1 vss {0.15f*cscale}
Cw_count count vss {0.15f*cscale}
Cw_count_s2 count_s2 vss {0.15f*cscale}
Cw_prior prior vss {0.15f*cscale}
Cw_count_x count_x vss {0.15f*cscale}
Cw_count_y count_y vss {0.15f*cscale}
Cw_count_s3 count_s3 vss {0.15f*cscale}
Cw_count_s4 count_s4 vss {0.15f*cscale}
Cw_count_b count_b vss {0.15f*cscale}
Cw_prior_s1 prior_s1 vss {0.15f*cscale}
Cw_prior_x prior_x vss {0.15f*cscale}
Cw_prior_y prior_y vss {0.15f*cscale}
Cw_prior_s2 prior_s2 vss {0.15f*cscale}
Cw_prior_s3 prior_s3 vss {0.15f*cscale}
Cw_retime_s1 retime_s1 vss {0.15f*cscale}
Cw_retime_s2 retime_s2 vss {0.15f*cscale}
Cw_retime_s3 retime_s3 vss {0.15f*cscale}
Cw_retime_x retime_x vss {0.15f*cscale}
Cw_retime_y retime_y vss {0.15f*cscale}
Cw_retime_s4 retime_s4 vss {0.15f*cscale}
Cw_fb_s fb_s vss {0.15f*cscale}
.ends divider
