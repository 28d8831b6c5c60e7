* pump
.subckt pump up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd vss

* DN positions
Ndn_base_1 dn_tail vbn_pump dn_base_1 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_base_1 dn_base_1 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_base_2 dn_tail vbn_pump dn_base_2 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_base_2 dn_base_2 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_base_3 dn_tail vbn_pump dn_base_3 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_base_3 dn_base_3 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_base_4 dn_tail vbn_pump dn_base_4 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_base_4 dn_base_4 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_base_5 dn_tail vbn_pump dn_base_5 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_base_5 dn_base_5 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_base_6 dn_tail vbn_pump dn_base_6 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_base_6 dn_base_6 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_base_7 dn_tail vbn_pump dn_base_7 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_base_7 dn_base_7 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_base_8 dn_tail vbn_pump dn_base_8 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_base_8 dn_base_8 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_base_9 dn_tail vbn_pump dn_base_9 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_base_9 dn_base_9 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_trim0_1 dn_tail vbn_pump dn_trim0_1 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rdn_trim0_1 dn_trim0_1 dn_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ndn_trim0_2 dn_tail vbn_pump dn_trim0_2 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rdn_trim0_2 dn_trim0_2 dn_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ndn_trim0_3 dn_tail vbn_pump dn_trim0_3 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rdn_trim0_3 dn_trim0_3 dn_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ndn_trim0_4 dn_tail vbn_pump dn_trim0_4 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rdn_trim0_4 dn_trim0_4 dn_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ndn_trim0_5 dn_tail vbn_pump dn_trim0_5 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rdn_trim0_5 dn_trim0_5 dn_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ndn_trim0_6 dn_tail vbn_pump dn_trim0_6 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rdn_trim0_6 dn_trim0_6 dn_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ndn_trim0_7 dn_tail vbn_pump dn_trim0_7 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rdn_trim0_7 dn_trim0_7 dn_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ndn_trim0_8 dn_tail vbn_pump dn_trim0_8 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rdn_trim0_8 dn_trim0_8 dn_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ndn_trim0_9 dn_tail vbn_pump dn_trim0_9 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rdn_trim0_9 dn_trim0_9 dn_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ndn_trim1_1 dn_tail vbn_pump dn_trim1_1 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rdn_trim1_1 dn_trim1_1 dn_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ndn_trim1_2 dn_tail vbn_pump dn_trim1_2 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rdn_trim1_2 dn_trim1_2 dn_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ndn_trim1_3 dn_tail vbn_pump dn_trim1_3 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rdn_trim1_3 dn_trim1_3 dn_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ndn_trim1_4 dn_tail vbn_pump dn_trim1_4 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rdn_trim1_4 dn_trim1_4 dn_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ndn_trim1_5 dn_tail vbn_pump dn_trim1_5 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rdn_trim1_5 dn_trim1_5 dn_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ndn_trim1_6 dn_tail vbn_pump dn_trim1_6 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rdn_trim1_6 dn_trim1_6 dn_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ndn_trim1_7 dn_tail vbn_pump dn_trim1_7 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rdn_trim1_7 dn_trim1_7 dn_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ndn_trim1_8 dn_tail vbn_pump dn_trim1_8 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rdn_trim1_8 dn_trim1_8 dn_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ndn_trim1_9 dn_tail vbn_pump dn_trim1_9 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rdn_trim1_9 dn_trim1_9 dn_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ndn_trim2_1 dn_tail vbn_pump dn_trim2_1 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_trim2_1 dn_trim2_1 dn_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_trim2_2 dn_tail vbn_pump dn_trim2_2 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_trim2_2 dn_trim2_2 dn_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_trim2_3 dn_tail vbn_pump dn_trim2_3 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_trim2_3 dn_trim2_3 dn_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_trim2_4 dn_tail vbn_pump dn_trim2_4 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_trim2_4 dn_trim2_4 dn_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_trim2_5 dn_tail vbn_pump dn_trim2_5 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_trim2_5 dn_trim2_5 dn_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_trim2_6 dn_tail vbn_pump dn_trim2_6 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_trim2_6 dn_trim2_6 dn_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_trim2_7 dn_tail vbn_pump dn_trim2_7 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_trim2_7 dn_trim2_7 dn_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_trim2_8 dn_tail vbn_pump dn_trim2_8 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_trim2_8 dn_trim2_8 dn_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_trim2_9 dn_tail vbn_pump dn_trim2_9 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rdn_trim2_9 dn_trim2_9 dn_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ndn_trim3_1 dn_tail vbn_pump dn_trim3_1 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rdn_trim3_1 dn_trim3_1 dn_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ndn_trim3_2 dn_tail vbn_pump dn_trim3_2 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rdn_trim3_2 dn_trim3_2 dn_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ndn_trim3_3 dn_tail vbn_pump dn_trim3_3 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rdn_trim3_3 dn_trim3_3 dn_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ndn_trim3_4 dn_tail vbn_pump dn_trim3_4 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rdn_trim3_4 dn_trim3_4 dn_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ndn_trim3_5 dn_tail vbn_pump dn_trim3_5 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rdn_trim3_5 dn_trim3_5 dn_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ndn_trim3_6 dn_tail vbn_pump dn_trim3_6 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rdn_trim3_6 dn_trim3_6 dn_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ndn_trim3_7 dn_tail vbn_pump dn_trim3_7 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rdn_trim3_7 dn_trim3_7 dn_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ndn_trim3_8 dn_tail vbn_pump dn_trim3_8 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rdn_trim3_8 dn_trim3_8 dn_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ndn_trim3_9 dn_tail vbn_pump dn_trim3_9 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rdn_trim3_9 dn_trim3_9 dn_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current

* copy of DN positions
Ncopy_base_1 copy_tail vbn_pump copy_base_1 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_base_1 copy_base_1 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_base_2 copy_tail vbn_pump copy_base_2 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_base_2 copy_base_2 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_base_3 copy_tail vbn_pump copy_base_3 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_base_3 copy_base_3 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_base_4 copy_tail vbn_pump copy_base_4 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_base_4 copy_base_4 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_base_5 copy_tail vbn_pump copy_base_5 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_base_5 copy_base_5 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_base_6 copy_tail vbn_pump copy_base_6 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_base_6 copy_base_6 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_base_7 copy_tail vbn_pump copy_base_7 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_base_7 copy_base_7 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_base_8 copy_tail vbn_pump copy_base_8 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_base_8 copy_base_8 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_base_9 copy_tail vbn_pump copy_base_9 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ base weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_base_9 copy_base_9 vss {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_trim0_1 copy_tail vbn_pump copy_trim0_1 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim0_1 copy_trim0_1 copy_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ncopy_trim0_2 copy_tail vbn_pump copy_trim0_2 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim0_2 copy_trim0_2 copy_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ncopy_trim0_3 copy_tail vbn_pump copy_trim0_3 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim0_3 copy_trim0_3 copy_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ncopy_trim0_4 copy_tail vbn_pump copy_trim0_4 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim0_4 copy_trim0_4 copy_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ncopy_trim0_5 copy_tail vbn_pump copy_trim0_5 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim0_5 copy_trim0_5 copy_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ncopy_trim0_6 copy_tail vbn_pump copy_trim0_6 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim0_6 copy_trim0_6 copy_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ncopy_trim0_7 copy_tail vbn_pump copy_trim0_7 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim0_7 copy_trim0_7 copy_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ncopy_trim0_8 copy_tail vbn_pump copy_trim0_8 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim0_8 copy_trim0_8 copy_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ncopy_trim0_9 copy_tail vbn_pump copy_trim0_9 vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 1, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim0_9 copy_trim0_9 copy_trim0_s {400k*res_scale} $ 400k/1, so every weight drops 67 mV at its current
Ncopy_trim1_1 copy_tail vbn_pump copy_trim1_1 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim1_1 copy_trim1_1 copy_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ncopy_trim1_2 copy_tail vbn_pump copy_trim1_2 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim1_2 copy_trim1_2 copy_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ncopy_trim1_3 copy_tail vbn_pump copy_trim1_3 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim1_3 copy_trim1_3 copy_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ncopy_trim1_4 copy_tail vbn_pump copy_trim1_4 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim1_4 copy_trim1_4 copy_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ncopy_trim1_5 copy_tail vbn_pump copy_trim1_5 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim1_5 copy_trim1_5 copy_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ncopy_trim1_6 copy_tail vbn_pump copy_trim1_6 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim1_6 copy_trim1_6 copy_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ncopy_trim1_7 copy_tail vbn_pump copy_trim1_7 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim1_7 copy_trim1_7 copy_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ncopy_trim1_8 copy_tail vbn_pump copy_trim1_8 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim1_8 copy_trim1_8 copy_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ncopy_trim1_9 copy_tail vbn_pump copy_trim1_9 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 2, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim1_9 copy_trim1_9 copy_trim1_s {200k*res_scale} $ 400k/2, so every weight drops 67 mV at its current
Ncopy_trim2_1 copy_tail vbn_pump copy_trim2_1 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim2_1 copy_trim2_1 copy_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_trim2_2 copy_tail vbn_pump copy_trim2_2 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim2_2 copy_trim2_2 copy_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_trim2_3 copy_tail vbn_pump copy_trim2_3 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim2_3 copy_trim2_3 copy_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_trim2_4 copy_tail vbn_pump copy_trim2_4 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim2_4 copy_trim2_4 copy_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_trim2_5 copy_tail vbn_pump copy_trim2_5 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim2_5 copy_trim2_5 copy_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_trim2_6 copy_tail vbn_pump copy_trim2_6 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim2_6 copy_trim2_6 copy_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_trim2_7 copy_tail vbn_pump copy_trim2_7 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim2_7 copy_trim2_7 copy_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_trim2_8 copy_tail vbn_pump copy_trim2_8 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim2_8 copy_trim2_8 copy_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_trim2_9 copy_tail vbn_pump copy_trim2_9 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 4, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim2_9 copy_trim2_9 copy_trim2_s {100k*res_scale} $ 400k/4, so every weight drops 67 mV at its current
Ncopy_trim3_1 copy_tail vbn_pump copy_trim3_1 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim3_1 copy_trim3_1 copy_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ncopy_trim3_2 copy_tail vbn_pump copy_trim3_2 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim3_2 copy_trim3_2 copy_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ncopy_trim3_3 copy_tail vbn_pump copy_trim3_3 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim3_3 copy_trim3_3 copy_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ncopy_trim3_4 copy_tail vbn_pump copy_trim3_4 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim3_4 copy_trim3_4 copy_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ncopy_trim3_5 copy_tail vbn_pump copy_trim3_5 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim3_5 copy_trim3_5 copy_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ncopy_trim3_6 copy_tail vbn_pump copy_trim3_6 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim3_6 copy_trim3_6 copy_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ncopy_trim3_7 copy_tail vbn_pump copy_trim3_7 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim3_7 copy_trim3_7 copy_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ncopy_trim3_8 copy_tail vbn_pump copy_trim3_8 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim3_8 copy_trim3_8 copy_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current
Ncopy_trim3_9 copy_tail vbn_pump copy_trim3_9 vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight 8, the same instance as the bias_gen reference scaled by its weight
Rcopy_trim3_9 copy_trim3_9 copy_trim3_s {50k*res_scale} $ 400k/8, so every weight drops 67 mV at its current

* trim switches
* Give DN and copy separate switches. A shared switch leaves a path from copy_tail to dn_tail through both positions when the bit is off.
Ndn_trim0_switch dn_trim0_s trim0 vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins keep the drop near 1 mV at 1.5 uA
Ndn_trim1_switch dn_trim1_s trim1 vss vss nmos_lvt l=21n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 16 fins keep the drop near 1 mV at 3 uA
Ndn_trim2_switch dn_trim2_s trim2 vss vss nmos_lvt l=21n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 32 fins keep the drop near 1 mV at 6 uA
Ndn_trim3_switch dn_trim3_s trim3 vss vss nmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 64 fins keep the drop near 1 mV at 12 uA
Ncopy_trim0_switch copy_trim0_s trim0 vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins keep the drop near 1 mV at 1.5 uA
Ncopy_trim1_switch copy_trim1_s trim1 vss vss nmos_lvt l=21n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 16 fins keep the drop near 1 mV at 3 uA
Ncopy_trim2_switch copy_trim2_s trim2 vss vss nmos_lvt l=21n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 32 fins keep the drop near 1 mV at 6 uA
Ncopy_trim3_switch copy_trim3_s trim3 vss vss nmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 64 fins keep the drop near 1 mV at 12 uA

* UP sources
Nup_1 up_tail vbp up_1 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rup_1 vdd up_1 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nup_2 up_tail vbp up_2 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rup_2 vdd up_2 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nup_3 up_tail vbp up_3 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rup_3 vdd up_3 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nup_4 up_tail vbp up_4 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rup_4 vdd up_4 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nup_5 up_tail vbp up_5 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rup_5 vdd up_5 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nup_6 up_tail vbp up_6 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rup_6 vdd up_6 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nup_7 up_tail vbp up_7 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rup_7 vdd up_7 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nup_8 up_tail vbp up_8 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rup_8 vdd up_8 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nup_9 up_tail vbp up_9 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rup_9 vdd up_9 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves

* mirror replica sources
Nmirror_1 mirror_tail vbp mirror_1 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rmirror_1 vdd mirror_1 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nmirror_2 mirror_tail vbp mirror_2 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rmirror_2 vdd mirror_2 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nmirror_3 mirror_tail vbp mirror_3 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rmirror_3 vdd mirror_3 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nmirror_4 mirror_tail vbp mirror_4 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rmirror_4 vdd mirror_4 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nmirror_5 mirror_tail vbp mirror_5 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rmirror_5 vdd mirror_5 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nmirror_6 mirror_tail vbp mirror_6 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rmirror_6 vdd mirror_6 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nmirror_7 mirror_tail vbp mirror_7 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rmirror_7 vdd mirror_7 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nmirror_8 mirror_tail vbp mirror_8 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rmirror_8 vdd mirror_8 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves
Nmirror_9 mirror_tail vbp mirror_9 vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins hold 3.2 uA near threshold for a small Vdsat
Rmirror_9 vdd mirror_9 {36k*res_scale} $ 114 mV at 28.5 uA, as much as the window top leaves

* steering switches
Nswitch_dn vctrl dn dn_tail vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins pass 28.5 uA within 85 mV of vctrl
Nswitch_dn_idle idle dnb dn_tail vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nswitch_dn
Nswitch_up vctrl upb up_tail vdd pmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins pass 28.5 uA at the window bottom
Nswitch_up_idle idle up up_tail vdd pmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nswitch_up

* dummy switches
Ndummy_dn vctrl dnb vctrl vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nswitch_dn
Ndummy_up vctrl up vctrl vdd pmos_lvt l=21n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nswitch_up

* replica switches
Nreplica_n replica vdd copy_tail vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copies the Nswitch_dn drop
Nreplica_p replica vss mirror_tail vdd pmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copies the Nswitch_up drop

* replica amplifier
Namplifier_tail amplifier_tail vbn_pump vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 uA mid window, undegenerated to keep input headroom
Namplifier_sense amplifier_mirror replica amplifier_tail vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins lower Vgs for a 0.2 V input
Namplifier_ref vbp vctrl amplifier_tail vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Namplifier_sense
Namplifier_load amplifier_mirror amplifier_mirror vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins keep the mirror pole high
Namplifier_out vbp amplifier_mirror vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Namplifier_load
Cmiller vbp replica {150f*cap_scale} $ settles the replica in 15 ns without overshoot

* idle buffer, NMOS half
* Two followers share the idle node, because at 0.7 V an NMOS pair starves its tail at the window bottom and a
* PMOS pair starves at the top. In the middle both run and their offsets average.
Nbuffer_tail buffer_tail vbn_pump vss vss nmos_lvt l=42n nfin=12 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 12 uA mid window, undegenerated to keep input headroom
Nbuffer_in_1 buffer_mirror vctrl buffer_tail vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four instances average the pair offset, 24 fins keep it in weak inversion
Nbuffer_in_2 buffer_mirror vctrl buffer_tail vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four instances average the pair offset, 24 fins keep it in weak inversion
Nbuffer_in_3 buffer_mirror vctrl buffer_tail vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four instances average the pair offset, 24 fins keep it in weak inversion
Nbuffer_in_4 buffer_mirror vctrl buffer_tail vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four instances average the pair offset, 24 fins keep it in weak inversion
Nbuffer_fb_1 idle idle buffer_tail vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nbuffer_in
Nbuffer_fb_2 idle idle buffer_tail vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nbuffer_in
Nbuffer_fb_3 idle idle buffer_tail vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nbuffer_in
Nbuffer_fb_4 idle idle buffer_tail vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nbuffer_in
Nbuffer_load buffer_mirror buffer_mirror buffer_load_s vdd pmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 6 fins keep the mirror pole high at 6 uA
Rbuffer_load vdd buffer_load_s {10k*res_scale} $ 60 mV of degeneration cuts the load's share of the offset
Nbuffer_out idle buffer_mirror buffer_out_s vdd pmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nbuffer_load
Rbuffer_out vdd buffer_out_s {10k*res_scale} $ matches Rbuffer_load

* idle buffer, PMOS half
Nbuffer_pbias_n buffer_pbias vbn_pump vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 2 uA into the PMOS bias diode
Nbuffer_pbias buffer_pbias buffer_pbias vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ bias diode for the PMOS tail
Nbuffer_ptail buffer_ptail buffer_pbias vdd vdd pmos_lvt l=42n nfin=12 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ six times the diode, about 12 uA
Nbuffer_pin_1 buffer_pmirror vctrl buffer_ptail vdd pmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four instances average the pair offset, 24 fins keep it in weak inversion
Nbuffer_pin_2 buffer_pmirror vctrl buffer_ptail vdd pmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four instances average the pair offset, 24 fins keep it in weak inversion
Nbuffer_pin_3 buffer_pmirror vctrl buffer_ptail vdd pmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four instances average the pair offset, 24 fins keep it in weak inversion
Nbuffer_pin_4 buffer_pmirror vctrl buffer_ptail vdd pmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four instances average the pair offset, 24 fins keep it in weak inversion
Nbuffer_pfb_1 idle idle buffer_ptail vdd pmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nbuffer_pin
Nbuffer_pfb_2 idle idle buffer_ptail vdd pmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nbuffer_pin
Nbuffer_pfb_3 idle idle buffer_ptail vdd pmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nbuffer_pin
Nbuffer_pfb_4 idle idle buffer_ptail vdd pmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nbuffer_pin
Nbuffer_pload buffer_pmirror buffer_pmirror buffer_pload_s vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 6 fins keep the mirror pole high at 6 uA
Rbuffer_pload buffer_pload_s vss {10k*res_scale} $ 60 mV of degeneration cuts the load's share of the offset
Nbuffer_pout idle buffer_pmirror buffer_pout_s vss nmos_lvt l=42n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nbuffer_pload
Rbuffer_pout buffer_pout_s vss {10k*res_scale} $ matches Rbuffer_pload
Cidle idle vss {100f*cap_scale} $ keeps idle within 20 mV over a 50 ps single-sided pulse

* wire loads
Cw_dn_base_1 dn_base_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_base_2 dn_base_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_base_3 dn_base_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_base_4 dn_base_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_base_5 dn_base_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_base_6 dn_base_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_base_7 dn_base_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_base_8 dn_base_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_base_9 dn_base_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim0_1 dn_trim0_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim0_2 dn_trim0_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim0_3 dn_trim0_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim0_4 dn_trim0_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim0_5 dn_trim0_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim0_6 dn_trim0_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim0_7 dn_trim0_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim0_8 dn_trim0_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim0_9 dn_trim0_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim1_1 dn_trim1_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim1_2 dn_trim1_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim1_3 dn_trim1_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim1_4 dn_trim1_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim1_5 dn_trim1_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim1_6 dn_trim1_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim1_7 dn_trim1_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim1_8 dn_trim1_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim1_9 dn_trim1_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim2_1 dn_trim2_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim2_2 dn_trim2_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim2_3 dn_trim2_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim2_4 dn_trim2_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim2_5 dn_trim2_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim2_6 dn_trim2_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim2_7 dn_trim2_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim2_8 dn_trim2_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim2_9 dn_trim2_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim3_1 dn_trim3_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim3_2 dn_trim3_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim3_3 dn_trim3_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim3_4 dn_trim3_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim3_5 dn_trim3_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim3_6 dn_trim3_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim3_7 dn_trim3_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim3_8 dn_trim3_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim3_9 dn_trim3_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_base_1 copy_base_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_base_2 copy_base_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_base_3 copy_base_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_base_4 copy_base_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_base_5 copy_base_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_base_6 copy_base_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_base_7 copy_base_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_base_8 copy_base_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_base_9 copy_base_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim0_1 copy_trim0_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim0_2 copy_trim0_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim0_3 copy_trim0_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim0_4 copy_trim0_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim0_5 copy_trim0_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim0_6 copy_trim0_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim0_7 copy_trim0_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim0_8 copy_trim0_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim0_9 copy_trim0_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim1_1 copy_trim1_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim1_2 copy_trim1_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim1_3 copy_trim1_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim1_4 copy_trim1_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim1_5 copy_trim1_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim1_6 copy_trim1_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim1_7 copy_trim1_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim1_8 copy_trim1_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim1_9 copy_trim1_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim2_1 copy_trim2_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim2_2 copy_trim2_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim2_3 copy_trim2_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim2_4 copy_trim2_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim2_5 copy_trim2_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim2_6 copy_trim2_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim2_7 copy_trim2_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim2_8 copy_trim2_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim2_9 copy_trim2_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim3_1 copy_trim3_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim3_2 copy_trim3_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim3_3 copy_trim3_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim3_4 copy_trim3_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim3_5 copy_trim3_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim3_6 copy_trim3_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim3_7 copy_trim3_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim3_8 copy_trim3_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim3_9 copy_trim3_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim0_s dn_trim0_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim1_s dn_trim1_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim2_s dn_trim2_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_trim3_s dn_trim3_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim0_s copy_trim0_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim1_s copy_trim1_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim2_s copy_trim2_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_trim3_s copy_trim3_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_up_1 up_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_up_2 up_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_up_3 up_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_up_4 up_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_up_5 up_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_up_6 up_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_up_7 up_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_up_8 up_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_up_9 up_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror_1 mirror_1 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror_2 mirror_2 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror_3 mirror_3 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror_4 mirror_4 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror_5 mirror_5 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror_6 mirror_6 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror_7 mirror_7 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror_8 mirror_8 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror_9 mirror_9 vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_dn_tail dn_tail vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_up_tail up_tail vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_copy_tail copy_tail vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_mirror_tail mirror_tail vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_replica replica vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_amplifier_tail amplifier_tail vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_amplifier_mirror amplifier_mirror vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_vbp vbp vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_buffer_tail buffer_tail vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_buffer_mirror buffer_mirror vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_buffer_pbias buffer_pbias vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_buffer_ptail buffer_ptail vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_buffer_pmirror buffer_pmirror vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_buffer_load_s buffer_load_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_buffer_out_s buffer_out_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_buffer_pload_s buffer_pload_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_buffer_pout_s buffer_pout_s vss {wire_local*wire_scale*cap_scale} $ local wire
Cw_idle idle vss {wire_local*wire_scale*cap_scale} $ local wire
.ends
