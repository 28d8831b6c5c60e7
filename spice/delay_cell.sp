* delay cell
.subckt delay_cell inp inn outp outn vtail vbp vdd vss

* source-coupled pair
Npair_p outn inp tail vss nmos_lvt l=21n nfin=1280 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ two fins per tail fin keep the pair near weak inversion, which lifts the tail's Vds
Npair_n outp inn tail vss nmos_lvt l=21n nfin=1280 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Npair_p

* tail source
Ntail tail vtail vss vss nmos_lvt l=42n nfin=640 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half the reference at isum, so each tail carries half of isum

* symmetric loads
Ndiode_n outn outn vdd vdd pmos_lvt l=42n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ diode half of the load, at the density of the first ring
Nbias_n outn vbp vdd vdd pmos_lvt l=42n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ equal to the diode, the symmetric-load condition
Ndiode_p outp outp vdd vdd pmos_lvt l=42n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror of Ndiode_n
Nbias_p outp vbp vdd vdd pmos_lvt l=42n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror of Nbias_n

* node capacitors
Cload_n outn vss {80f*cap_scale} $ four times the first ring's with its current, so the stage delay stays and kT/C falls
Cload_p outp vss {80f*cap_scale} $ matches Cload_n

* wire loads
Cw_tail tail vss {wire_local*wire_scale*cap_scale}
.ends
