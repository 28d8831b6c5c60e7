* tspc divide by two
.subckt div2_tspc clk rst out vdd vss

* reset inverter
Nrst_n rstb rst vss vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ minimum, rst is static
Nrst_p rstb rst vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ minimum, rst is static

* first stage, transparent while clk is low
Nd1_p st1a qb vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 fins in series with Nc1_p match one NMOS fin
Nc1_p st1 clk st1a vdd pmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ series with Nd1_p
Nd1_n st1 qb vss vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ minimum keeps the load on qb small

* second stage, precharged while clk is low
Nc2_p st2 clk vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ precharge has a half period
Nd2_n st2 st1 st2a vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ two in series evaluate within a quarter period at 8 GHz
Nc2_n st2a clk vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ series with Nd2_n

* third stage, holds qb while clk is low
Nd3_p qb st2 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives qb and the output inverter
Nc3_n qb clk st3a vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ series pull-down of qb
Nd3_n st3a st2 st3b vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ series pull-down of qb
Nr3_n st3b rstb vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ opens the pull-down in reset
Nr3_p qb rstb vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ holds qb high in reset, so out is low

* output inverter
Nout_n out qb vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives the divider input and 1 fF of wire
Nout_p out qb vdd vdd pmos_lvt l=21n nfin=3 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 3 fins balance the 2-fin NMOS edge

* wire loads
Cw_rstb rstb vss {wire_local*wire_scale*cap_scale}
Cw_st1a st1a vss {wire_local*wire_scale*cap_scale}
Cw_st1 st1 vss {wire_local*wire_scale*cap_scale}
Cw_st2 st2 vss {wire_local*wire_scale*cap_scale}
Cw_st2a st2a vss {wire_local*wire_scale*cap_scale}
Cw_qb qb vss {wire_local*wire_scale*cap_scale}
Cw_st3a st3a vss {wire_local*wire_scale*cap_scale}
Cw_st3b st3b vss {wire_local*wire_scale*cap_scale}
.ends
