* delay cell
.subckt delay_cell inp inn outp outn vtail vbp vdd vss

* source-coupled pair
Npair_p outn inp tail vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins switch the whole tail with 0.3 V of input swing, 42 nm halves flicker
Npair_n outp inn tail vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Npair_p

* tail source
Ntail tail vtail vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one quarter of the replica's 64-fin diode, so each tail carries isum/4

* symmetric loads
Ndiode_n outn outn vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ diode half of the load, 8 fins put the low level near vbp at 25 to 85 uA
Nbias_n outn vbp vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ equal to the diode, the symmetric-load condition
Ndiode_p outp outp vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror of Ndiode_n
Nbias_p outp vbp vdd vdd pmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror of Nbias_n

* node capacitors
Cload_n outn vss {3f*cap_scale} $ sets the stage delay near 31 ps at 4 GHz, so the ring needs tens of uA and its flicker is averaged over large devices
Cload_p outp vss {3f*cap_scale} $ matches Cload_n

* wire loads
Cw_tail tail vss {wire_local*wire_scale*cap_scale}
.ends
