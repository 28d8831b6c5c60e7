* vtoi
.subckt vtoi vctrl vbn vunit vdd vss

* bias the amplifier tail
Namp_sink pbias vbn vss vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins at the vbn density, 8 uA for the tail
Namp_diode pbias pbias vdd vdd pmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the tail
Namp_tail tail pbias vdd vdd pmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion keeps it working with 40 mV at the window top

* input pair and mirror load
Nin mirror vctrl tail vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ large and sparse for low flicker and a Vsg near 0.17 V
Nfb drive sense tail vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the input device
Nload mirror mirror vss vss nmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ sparse, so its Vgs leaves the input pair saturated down to vctrl of 0.1 V at ss_hot
Nload_out drive mirror vss vss nmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Cdrive drive vss {1p*cap_scale} $ dominant pole of the force loop, which overshoots 1.5 % at ff_cold against 55 % with 200 fF

* drive the unit gate
Ndriver vunit drive vss vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ level shift from the amplifier output to the PMOS gate
Nunit_diode vunit vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one unit of diode holds vunit low in impedance against band switching

* force vctrl across the resistor
* The pass device carries eight units, so the resistor is 47k/8 and the fixed sink is eight I_f copies. Its drain is held a fixed drop below vdd by the cascode, exactly as in band_dac, so that the copies see the same Vsd.
Npass drain_pass vunit vdd vdd pmos_lvt l=42n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ eight band_dac units of 16 fins
Npass_cascode sense cascode drain_pass vdd pmos_lvt l=42n nfin=512 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half the band_dac density for the smaller Vsd at the window top, with its bias diode scaled alike
Rsense sense vss {5.875k*res_scale} $ 47k per unit, G of 21.4 uA/V at tt
Nfixed sense vbn vss vss nmos_lvt l=42n nfin=19 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 2.3 fins per unit at the vbn density, I_f of 2.3 uA at tt

* bias the cascode from vdd
Rdrop vdd drop {10k*res_scale} $ 80 mV at tt, the same drop as in band_dac
Ncascode_diode cascode cascode drop vdd pmos_lvt l=42n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ twice the band_dac diode, as the cascode is twice as wide
Ncascode_sink cascode vbn vss vss nmos_lvt l=42n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 uA, since the drop's noise reaches the input nearly 1:1
Ccascode cascode vdd {0.5p*cap_scale} $ keeps the cascode gate on vdd at high frequency

* wire loads
Cw_pbias pbias vss {wire_local*wire_scale*cap_scale}
Cw_tail tail vss {wire_local*wire_scale*cap_scale}
Cw_mirror mirror vss {wire_local*wire_scale*cap_scale}
Cw_drive drive vss {wire_local*wire_scale*cap_scale}
Cw_drain_pass drain_pass vss {wire_local*wire_scale*cap_scale}
Cw_sense sense vss {wire_local*wire_scale*cap_scale}
Cw_drop drop vss {wire_local*wire_scale*cap_scale}
Cw_cascode cascode vss {wire_local*wire_scale*cap_scale}
.ends vtoi
