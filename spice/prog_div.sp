* prog_div

.subckt prog_div clk n_sel0 n_sel1 rst out vdd vss

* invert n_sel1 for the q2 tap
Nsel_p n_sel1b n_sel1 vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static select, smallest device
Nsel_n n_sel1b n_sel1 vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static select, smallest device

* retime the release to clk
* Pass rst through a flop on clk, so that the count sees its fall just after a rising clk edge and a0 always
* gets a full low half period to charge. An asynchronous release late in that half period left a0 part charged
* and made the first out edge late. out stays gated by rst itself, so it is held low as soon as rst rises.
Nrs_p1 ar_up rst vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins charge ar fast, which narrows the window a late release can catch
Nrs_p2 ar clk ar_up vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins charge ar fast, which narrows the window a late release can catch
Nrs_n1 ar rst vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ clears ar while rst is held for many cycles, one fin
Nrs_p3 br clk vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ precharge has a full clk half period, one fin
Nrs_n2 br ar br_dn vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge br before the output stage can glitch
Nrs_n3 br_dn clk vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge br before the output stage can glitch
Nrs_p4 rstb_sync br vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives one inverter, one fin
Nrs_n4 rstb_sync br rstb_sync_dn vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the br pull-down to limit the glitch
Nrs_n5 rstb_sync_dn clk vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the br pull-down to limit the glitch
Nrs_p5 rst_sync rstb_sync vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ rises in reset, which has many cycles to act, one fin
Nrs_n6 rst_sync rstb_sync vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ falls within the clk high half period into three fins of gate, one fin

* select feedback taps into flop 0
* The input stage gives a0 = not(rst_sync + q2 n_sel1b + q3 (n_sel1 + n_sel0) + q4 n_sel1 n_sel0). The true q3 is taken from a4, the input latch of flop 4, which holds it at every rising clk edge and saves an inverter.
Nf0_pu1 a0_up1 q4 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins per device keep the six-high stack under one clk half period at ss
Nf0_pu2 a0_up1 n_sel1 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static bypass, matched to its tap device
Nf0_pu3 a0_up1 n_sel0 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static bypass, matched to its tap device
Nf0_pu4 a0_up2 a4 a0_up1 vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins per device keep the six-high stack under one clk half period at ss
Nf0_pu5 a0_ups n_sel1 a0_up1 vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static bypass, matched to its tap device
Nf0_pu6 a0_up2 n_sel0 a0_ups vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static bypass, matched to its tap device
Nf0_pu7 a0_up3 q2 a0_up2 vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins per device keep the six-high stack under one clk half period at ss
Nf0_pu8 a0_up3 n_sel1b a0_up2 vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static bypass, matched to its tap device
Nf0_pu9 a0_up4 rst_sync a0_up3 vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins per device keep the six-high stack under one clk half period at ss
Nf0_pu10 a0 clk a0_up4 vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins per device keep the six-high stack under one clk half period at ss
Nf0_pd1 a0 rst_sync vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ reset has many cycles to act, one fin
Nf0_pd2 a0 q2 a0_dn1 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one fin discharges a0 well inside a clk cycle
Nf0_pd3 a0_dn1 n_sel1b vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static enable, matched to its tap device
Nf0_pd4 a0 a4 a0_dn2 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one fin discharges a0 well inside a clk cycle
Nf0_pd5 a0_dn2 n_sel1 vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static enable, matched to its tap device
Nf0_pd6 a0_dn2 n_sel0 vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static enable, matched to its tap device
Nf0_pd7 a0 q4 a0_dn3 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one fin discharges a0 well inside a clk cycle
Nf0_pd8 a0_dn3 n_sel1 a0_dn4 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static enable, matched to its tap device
Nf0_pd9 a0_dn4 n_sel0 vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static enable, matched to its tap device

* latch flop 0
* Start a transient of this block from uic. Each TSPC output floats while clk is low, and the DC operating point fails then at every corner and even with clk high at the cold corners.
Nf0_p2 b0 clk vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ precharge has a full clk half period, one fin
Nf0_n2 b0 a0 b0_dn vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge b0 before the output stage can glitch
Nf0_n3 b0_dn clk vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge b0 before the output stage can glitch
Nf0_p4 q0 b0 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins give a fast q0 rise, which sets the out edge
Nf0_n4 q0 b0 q0_dn vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the b0 pull-down to limit the q0 glitch
Nf0_n5 q0_dn clk vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the b0 pull-down to limit the q0 glitch

* shift through flop 1
Nf1_p1 a1_up q0 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins offset the two-high pmos stack
Nf1_p2 a1 clk a1_up vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins offset the two-high pmos stack
Nf1_n1 a1 q0 vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ single nmos, one fin
Nf1_p2b b1 clk vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ precharge has a full clk half period, one fin
Nf1_n2 b1 a1 b1_dn vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge b1 before the output stage can glitch
Nf1_n3 b1_dn clk vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge b1 before the output stage can glitch
Nf1_p4 q1b b1 vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives one flop input, one fin
Nf1_n4 q1b b1 q1b_dn vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the b1 pull-down to limit the glitch
Nf1_n5 q1b_dn clk vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the b1 pull-down to limit the glitch

* shift through flop 2
Nf2_p1 a2_up q1b vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins offset the two-high pmos stack
Nf2_p2 a2 clk a2_up vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins offset the two-high pmos stack
Nf2_n1 a2 q1b vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ single nmos, one fin
Nf2_p2b b2 clk vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ precharge has a full clk half period, one fin
Nf2_n2 b2 a2 b2_dn vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge b2 before the output stage can glitch
Nf2_n3 b2_dn clk vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge b2 before the output stage can glitch
Nf2_p4 q2 b2 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins for the extra feedback tap load
Nf2_n4 q2 b2 q2_dn vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the b2 pull-down to limit the glitch
Nf2_n5 q2_dn clk vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the b2 pull-down to limit the glitch

* shift through flop 3
Nf3_p1 a3_up q2 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins offset the two-high pmos stack
Nf3_p2 a3 clk a3_up vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins offset the two-high pmos stack
Nf3_n1 a3 q2 vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ single nmos, one fin
Nf3_p2b b3 clk vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ precharge has a full clk half period, one fin
Nf3_n2 b3 a3 b3_dn vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge b3 before the output stage can glitch
Nf3_n3 b3_dn clk vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge b3 before the output stage can glitch
Nf3_p4 q3b b3 vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives one flop input, one fin
Nf3_n4 q3b b3 q3b_dn vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the b3 pull-down to limit the glitch
Nf3_n5 q3b_dn clk vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the b3 pull-down to limit the glitch

* shift through flop 4
Nf4_p1 a4_up q3b vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins charge a4 and its two feedback gates in a half period
Nf4_p2 a4 clk a4_up vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins charge a4 and its two feedback gates in a half period
Nf4_n1 a4 q3b vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ single nmos, one fin
Nf4_p2b b4 clk vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ precharge has a full clk half period, one fin
Nf4_n2 b4 a4 b4_dn vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge b4 before the output stage can glitch
Nf4_n3 b4_dn clk vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge b4 before the output stage can glitch
Nf4_p4 q4 b4 vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives two feedback gates only, one fin
Nf4_n4 q4 b4 q4_dn vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the b4 pull-down to limit the glitch
Nf4_n5 q4_dn clk vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ kept weaker than the b4 pull-down to limit the glitch

* drive out from a1 gated by rst
* Take out from a1 rather than q0, because q0 sags by charge sharing while clk is low and dips at each rising clk edge, and a1 does neither.
Nout_p1 out_up rst vdd vdd pmos_lvt l=42n nfin=3 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 3 fins offset the two-high stack into 1.5 fF
Nout_p2 out a1 out_up vdd pmos_lvt l=42n nfin=3 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 3 fins offset the two-high stack into 1.5 fF
Nout_n1 out a1 vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins pull 1.5 fF down in a few ps
Nout_n2 out rst vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ holds out low in reset only, one fin

* add wire loads
Cw_ar_up ar_up vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_ar ar vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_br br vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_br_dn br_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_rstb_sync rstb_sync vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_rstb_sync_dn rstb_sync_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_rst_sync rst_sync vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_n_sel1b n_sel1b vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a0_up1 a0_up1 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a0_up2 a0_up2 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a0_up3 a0_up3 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a0_up4 a0_up4 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a0_ups a0_ups vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a0_dn1 a0_dn1 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a0_dn2 a0_dn2 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a0_dn3 a0_dn3 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a0_dn4 a0_dn4 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a0 a0 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_b0 b0 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_b0_dn b0_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_q0 q0 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_q0_dn q0_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a1_up a1_up vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a1 a1 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_b1 b1 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_b1_dn b1_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_q1b q1b vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_q1b_dn q1b_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a2_up a2_up vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a2 a2 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_b2 b2 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_b2_dn b2_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_q2 q2 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_q2_dn q2_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a3_up a3_up vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a3 a3 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_b3 b3 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_b3_dn b3_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_q3b q3b vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_q3b_dn q3b_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a4_up a4_up vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_a4 a4 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_b4 b4 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_b4_dn b4_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_q4 q4 vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_q4_dn q4_dn vss {wire_local*wire_scale*cap_scale} $ local wire of one cell
Cw_out_up out_up vss {wire_local*wire_scale*cap_scale} $ local wire of one cell

.ends prog_div
