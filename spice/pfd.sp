* pfd

.subckt pfd ref fb rst up upb dn dnb vdd vss

* Precharge ref flip-flop
* Keep the reset device at the top of the PMOS stack. Next to up_x it would dump the charge of up_m onto the floating up_x when reset ends.
Nup_p2 up_m reset vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches up_p1 in the stack
Nup_p1 up_x ref up_m vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins per stacked PMOS precharge up_x well within the low clock half
Nup_n1 up_x reset vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins discharge up_x fast within the overlap
Nup_p3 up_y up_x vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins restore up_y quickly once up_x falls
Nup_n2 up_y ref up_s vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins per stacked NMOS for a sharp clock to up_y edge
Nup_n3 up_s up_x vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches up_n2 in the stack

* Split ref outputs
Nup_tn up_y vdd up_t vss nmos_lvt l=63n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 63n pass gate matches the delay of the up_b inverter
Nup_tp up_y vss up_t vdd pmos_lvt l=63n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 63n pairs with up_tn for a full swing pass
Nup_on up up_t vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins drive the 1.5 fF pump gate load in under 20 ps
Nup_op up up_t vdd vdd pmos_lvt l=42n nfin=3 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 3 fins balance PMOS drive to the 2 fin NMOS
Nup_bn up_b up_y vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 fin as it drives only the upb stage and the AND
Nup_bp up_b up_y vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins even out the weaker PMOS so up_b rises as fast as it falls
Nupb_on upb up_b vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ same as up driver so the pair crosses together
Nupb_op upb up_b vdd vdd pmos_lvt l=42n nfin=3 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ same as up driver so the pair crosses together

* Precharge fb flip-flop
Ndn_p2 dn_m reset vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_p2
Ndn_p1 dn_x fb dn_m vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_p1 so both paths match
Ndn_n1 dn_x reset vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_n1
Ndn_p3 dn_y dn_x vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_p3
Ndn_n2 dn_y fb dn_s vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_n2
Ndn_n3 dn_s dn_x vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_n3

* Split fb outputs
Ndn_tn dn_y vdd dn_t vss nmos_lvt l=63n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_tn
Ndn_tp dn_y vss dn_t vdd pmos_lvt l=63n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_tp
Ndn_on dn dn_t vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_on
Ndn_op dn dn_t vdd vdd pmos_lvt l=42n nfin=3 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_op
Ndn_bn dn_b dn_y vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_bn
Ndn_bp dn_b dn_y vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors up_bp
Ndnb_on dnb dn_b vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors upb_on
Ndnb_op dnb dn_b vdd vdd pmos_lvt l=42n nfin=3 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirrors upb_op

* Combine both outputs with rst
Nand_na and_a up_b and_s vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins in the stack pull and_a down fast
Nand_nb and_s dn_b vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins in the stack pull and_a down fast
Nand_nr and_a rst vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 fin is enough for the static rst
Nand_pa and_p up_b vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 fin as the release edge is not timed
Nand_pb and_p dn_b vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 fin as the release edge is not timed
Nand_pr and_a rst and_p vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 fin as the release edge is not timed

* Delay the reset
* Two inverters delay the reset so that both pump branches carry their rest current within 10 % for 10 ps or
* more at balance. The path without them held that by only 0.5 ps at ss_cold with doubled wire loads, so the
* stage is sized for the least delay two inverters give, about 15 ps at ss_cold.
Ndelay_mid_p delay_mid and_a vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins raise delay_mid fast as the reset asserts
Ndelay_mid_n delay_mid and_a vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 fin as the release edge is not timed
Ndelay_out_n and_delayed delay_mid vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins pull and_delayed down fast into the reset driver
Ndelay_out_p and_delayed delay_mid vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 fin as the release edge is not timed

* Drive the reset
Nrst_n reset and_delayed vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins drive four reset gates with a sharp edge
Nrst_p reset and_delayed vdd vdd pmos_lvt l=42n nfin=3 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 3 fins drive four reset gates with a sharp edge

* Load internal wires
Cw_up_m up_m vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_up_x up_x vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_up_y up_y vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_up_s up_s vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_up_t up_t vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_up_b up_b vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_dn_m dn_m vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_dn_x dn_x vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_dn_y dn_y vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_dn_s dn_s vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_dn_t dn_t vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_dn_b dn_b vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_and_a and_a vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_and_s and_s vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_and_p and_p vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_delay_mid delay_mid vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_and_delayed and_delayed vss {wire_local*wire_scale*cap_scale} $ short local route
Cw_reset reset vss {wire_local*wire_scale*cap_scale} $ short local route

.ends
