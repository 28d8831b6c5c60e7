* vtoi
.subckt vtoi vctrl vbn isum vdd vss

* bias the amplifier tail
Namp_sink pbias vbn vss vss nmos_lvt l=42n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 64 uA at the vbn density, because the amplifier's input noise reaches the ring through the gain
Namp_diode pbias pbias vdd vdd pmos_lvt l=84n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the tail
Namp_tail tail pbias vdd vdd pmos_lvt l=84n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copies the diode, 64 uA

* input pair and mirror load
Nin mirror vctrl tail vdd pmos_lvt l=84n nfin=1024 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ large and sparse for low flicker and a low Vsg at the window top
Nfb drive sense tail vdd pmos_lvt l=84n nfin=1024 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the input device
Nload mirror mirror vss vss nmos_lvt l=84n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ sparse for a low Vgs, which keeps the input pair saturated at the low tap at ss_hot
Nload_out drive mirror vss vss nmos_lvt l=84n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Cdrive drive vss {4p*cap_scale} $ dominant pole of the force loop

* drive the pass gate
Ndriver vgate drive vss vss nmos_lvt l=42n nfin=384 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ level shift from the amplifier output to the PMOS gate
Ndiode vgate vgate vdd vdd pmos_lvt l=84n nfin=384 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the pass device, holds vgate low in impedance

* force vctrl across the resistor
Npass drain_pass vgate vdd vdd pmos_lvt l=84n nfin=1536 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ under 0.7 uA per fin at the high tap, so it stays saturated at the regulated drop
Npass_cascode sense cascode drain_pass vdd pmos_lvt l=42n nfin=1536 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ low density for a small Vsd at the window top
Rsense sense vss {444*res_scale} $ G of 2.25 mA/V, about three band units over the window at tt, which leaves the window margin for 25 C of drift

* copy into isum
* The copy's cascode shares the pass cascode's gate, so the copy's drain sits where the pass device's does and the two follow vdd alike. Without it the copy's drain sat at isum, and the copy lost 0.6 % of its current per 1 % of supply at the high tap at ss_hot.
Nout drain_out vgate vdd vdd pmos_lvt l=84n nfin=1536 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ equal to the pass device, because the force loop copies the pass device's noise into isum times the ratio
Nout_cascode isum cascode drain_out vdd pmos_lvt l=42n nfin=1536 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ equal to the pass cascode

* regulate the pass drain
* An amplifier holds the pass drain at a fixed fraction of vdd below it and drives the cascode gate through a follower. With the drain at vctrl, the pass device's Vsd followed vdd and the copy lost 0.25 % of its current per 1 % of supply.
* The drop comes from a divider rather than a vbn copy through a resistor, whose noise reached isum through the pass device's output conductance.
Rdrop_top vdd drop {5.5k*res_scale} $ drop of 0.25 vdd, 175 mV at tt
Rdrop_bottom drop vss {16.5k*res_scale} $ about 32 uA, so the divider's 4.1 kOhm sets an 8 ns start with Cdrop
Cdrop drop vdd {2p*cap_scale} $ holds the drop on a supply step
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
Cw_vgate vgate vss {wire_local*wire_scale*cap_scale}
Cw_sense sense vss {wire_local*wire_scale*cap_scale}
Cw_drain_pass drain_pass vss {wire_local*wire_scale*cap_scale}
Cw_drain_out drain_out vss {wire_local*wire_scale*cap_scale}
Cw_drop drop vss {wire_local*wire_scale*cap_scale}
Cw_boost_mirror boost_mirror vss {wire_local*wire_scale*cap_scale}
Cw_boost_out boost_out vss {wire_local*wire_scale*cap_scale}
Cw_boost_tail boost_tail vss {wire_local*wire_scale*cap_scale}
Cw_cascode cascode vss {wire_local*wire_scale*cap_scale}
.ends vtoi
