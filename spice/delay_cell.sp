* delay cell
.subckt delay_cell inp inn outp outn vtail vbp vdd vss

* source-coupled pair
Npair_p outn inp tail vss nmos_lvt l=21n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ two fins per tail fin keep the pair near weak inversion, which lifts the tail's Vds
Npair_n outp inn tail vss nmos_lvt l=21n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Npair_p

* tail source
Ntail tail vtail vss vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2.5 times the 64-fin reference, so each tail carries 2.5 isum

* symmetric loads
Ndiode_n outn outn vdd vdd pmos_lvt l=42n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ diode half of the load, at the density of the smaller first ring
Nbias_n outn vbp vdd vdd pmos_lvt l=42n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ equal to the diode, the symmetric-load condition
Ndiode_p outp outp vdd vdd pmos_lvt l=42n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror of Ndiode_n
Nbias_p outp vbp vdd vdd pmos_lvt l=42n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror of Nbias_n

* node capacitors
Cload_n outn vss {20f*cap_scale} $ sets the stage delay at the scaled tail current
Cload_p outp vss {20f*cap_scale} $ matches Cload_n

* wire loads
Cw_tail tail vss {wire_local*wire_scale*cap_scale}
.ends
