* bench stimulus cells

* inverter that squares a source edge into a block input
.subckt bench_inverter in out vdd vss
Nn out in vss vss nmos_lvt l=21n nfin=2
Np out in vdd vdd pmos_lvt l=21n nfin=3
.ends
