* vtoi
.subckt vtoi vctrl vbn vunit vdd vss

* bias the amplifier tail
Namp_sink pbias vbn vss vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins at the vbn density, 8 uA for the tail
Namp_diode pbias pbias vdd vdd pmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the tail
Namp_tail tail pbias vdd vdd pmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copies the diode, 8 uA

* input pair and mirror load
Nin mirror vctrl tail vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ large and sparse for low flicker and a low Vsg at the window top
Nfb drive sense tail vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the input device
Nload mirror mirror vss vss nmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ sparse for a low Vgs, which keeps the input pair saturated at the low tap at ss_hot
Nload_out drive mirror vss vss nmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Cdrive drive vss {1p*cap_scale} $ dominant pole of the force loop, since 200 fF rang on a vctrl step

* drive the unit gate
Ndriver vunit drive vss vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ level shift from the amplifier output to the PMOS gate
Nunit_diode vunit vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one unit of diode holds vunit low in impedance against band switching

* force vctrl across the resistor
* The pass device carries eight units, so the resistor is 47k/8 and the fixed sink is eight I_f copies. Its drain is regulated to the same drop below vdd as the band_dac units' drains, so the copies see the same Vsd.
Npass drain_pass vunit vdd vdd pmos_lvt l=42n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ eight band_dac units of 16 fins
Npass_cascode sense cascode drain_pass vdd pmos_lvt l=42n nfin=512 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half the band_dac cascode density for the smaller Vsd at the window top
Rsense sense vss {5.875k*res_scale} $ 47k per unit, G of 21.4 uA/V at tt
Nfixed sense vbn vss vss nmos_lvt l=42n nfin=19 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 2.3 fins per unit at the vbn density, I_f of 2.3 uA at tt

* regulate the mirror drain
* An amplifier holds the mirror drain at the drop below vdd and drives the cascode gate through a follower, because a plain cascode at 125 C runs out of Vsd at 0.665 V. The circuit is the same in vtoi and band_dac, so the two drains sit at the same Vsd.
Rdrop vdd drop {2.5k*res_scale} $ 80 mV at tt, the same drop as in band_dac
Ndrop_sink drop vbn vss vss nmos_lvt l=42n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 32 uA at the vbn density, because the drop noise reaches the input nearly 1:1
Nboost_ref boost_mirror drop boost_tail vss nmos_lvt l=42n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ sparse, so its Vgs leaves the tail in saturation
Nboost_sense boost_out drain_pass boost_tail vss nmos_lvt l=42n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the reference input
Nboost_tail boost_tail vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 16 uA at the vbn density
Nboost_diode boost_mirror boost_mirror vdd vdd pmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror load
Nboost_load boost_out boost_mirror vdd vdd pmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Cboost boost_out vss {400f*cap_scale} $ dominant pole of the drain loop
Nfollow vdd boost_out cascode vss nmos_lvt l=42n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ sparse for a low Vgs, so the amplifier output stays below vdd at ss_cold
Nfollow_sink cascode vbn vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 uA at the vbn density

* wire loads
Cw_pbias pbias vss {wire_local*wire_scale*cap_scale}
Cw_tail tail vss {wire_local*wire_scale*cap_scale}
Cw_mirror mirror vss {wire_local*wire_scale*cap_scale}
Cw_drive drive vss {wire_local*wire_scale*cap_scale}
Cw_drain_pass drain_pass vss {wire_local*wire_scale*cap_scale}
Cw_sense sense vss {wire_local*wire_scale*cap_scale}
Cw_drop drop vss {wire_local*wire_scale*cap_scale}
Cw_boost_mirror boost_mirror vss {wire_local*wire_scale*cap_scale}
Cw_boost_out boost_out vss {wire_local*wire_scale*cap_scale}
Cw_boost_tail boost_tail vss {wire_local*wire_scale*cap_scale}
Cw_cascode cascode vss {wire_local*wire_scale*cap_scale}
.ends vtoi
