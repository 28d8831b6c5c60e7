* bias generator

.subckt bias_gen en vbn vbn_pump vdd vss

* invert the enable
Npen enb en vdd vdd pmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only static gates
Nnen enb en vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only static gates
Cw_enb enb vss {wire_local*wire_scale*cap_scale}

* set the constant-gm current
* Each core device and cascode is ten equal instances, because every instance draws its own threshold offset
* whatever its fins and the core current goes with the square of its small Vgs step. As single devices they
* moved a copy of vbn from 0.13 to 3.4 times its nominal current over 20 seeds, and at a few seeds in 200 the
* strong core stayed on against Nnoff1 with en low.
Nncore1_1 vbn vbn vss vss nmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all at 1 uA a fin match the vbn reference density
Nncore1_2 vbn vbn vss vss nmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all at 1 uA a fin match the vbn reference density
Nncore1_3 vbn vbn vss vss nmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all at 1 uA a fin match the vbn reference density
Nncore1_4 vbn vbn vss vss nmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all at 1 uA a fin match the vbn reference density
Nncore1_5 vbn vbn vss vss nmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all at 1 uA a fin match the vbn reference density
Nncore1_6 vbn vbn vss vss nmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all at 1 uA a fin match the vbn reference density
Nncore1_7 vbn vbn vss vss nmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all at 1 uA a fin match the vbn reference density
Nncore1_8 vbn vbn vss vss nmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all at 1 uA a fin match the vbn reference density
Nncore1_9 vbn vbn vss vss nmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all at 1 uA a fin match the vbn reference density
Nncore1_10 vbn vbn vss vss nmos_lvt l=42n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all at 1 uA a fin match the vbn reference density
Nncore2_1 middle vbn degen vss nmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, eight times Nncore1 for a wide Vgs step
Nncore2_2 middle vbn degen vss nmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, eight times Nncore1 for a wide Vgs step
Nncore2_3 middle vbn degen vss nmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, eight times Nncore1 for a wide Vgs step
Nncore2_4 middle vbn degen vss nmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, eight times Nncore1 for a wide Vgs step
Nncore2_5 middle vbn degen vss nmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, eight times Nncore1 for a wide Vgs step
Nncore2_6 middle vbn degen vss nmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, eight times Nncore1 for a wide Vgs step
Nncore2_7 middle vbn degen vss nmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, eight times Nncore1 for a wide Vgs step
Nncore2_8 middle vbn degen vss nmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, eight times Nncore1 for a wide Vgs step
Nncore2_9 middle vbn degen vss nmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, eight times Nncore1 for a wide Vgs step
Nncore2_10 middle vbn degen vss nmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, eight times Nncore1 for a wide Vgs step
Nncascode2_1 mirror vbn middle vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 1600 fins in all, four times Nncore2 shields it from the vdd-tracking mirror node
Nncascode2_2 mirror vbn middle vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 1600 fins in all, four times Nncore2 shields it from the vdd-tracking mirror node
Nncascode2_3 mirror vbn middle vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 1600 fins in all, four times Nncore2 shields it from the vdd-tracking mirror node
Nncascode2_4 mirror vbn middle vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 1600 fins in all, four times Nncore2 shields it from the vdd-tracking mirror node
Nncascode2_5 mirror vbn middle vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 1600 fins in all, four times Nncore2 shields it from the vdd-tracking mirror node
Nncascode2_6 mirror vbn middle vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 1600 fins in all, four times Nncore2 shields it from the vdd-tracking mirror node
Nncascode2_7 mirror vbn middle vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 1600 fins in all, four times Nncore2 shields it from the vdd-tracking mirror node
Nncascode2_8 mirror vbn middle vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 1600 fins in all, four times Nncore2 shields it from the vdd-tracking mirror node
Nncascode2_9 mirror vbn middle vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 1600 fins in all, four times Nncore2 shields it from the vdd-tracking mirror node
Nncascode2_10 mirror vbn middle vss nmos_lvt l=42n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 1600 fins in all, four times Nncore2 shields it from the vdd-tracking mirror node
Rcore degen vss {1.21k*res_scale} $ sets 4 uA in the vbn reference at tt
Npcore1_1 casc1 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all, long and wide for low flicker
Npcore1_2 casc1 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all, long and wide for low flicker
Npcore1_3 casc1 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all, long and wide for low flicker
Npcore1_4 casc1 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all, long and wide for low flicker
Npcore1_5 casc1 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all, long and wide for low flicker
Npcore1_6 casc1 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all, long and wide for low flicker
Npcore1_7 casc1 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all, long and wide for low flicker
Npcore1_8 casc1 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all, long and wide for low flicker
Npcore1_9 casc1 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all, long and wide for low flicker
Npcore1_10 casc1 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 50 fins in all, long and wide for low flicker
Npcascode1_1 vbn mirror casc1 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, low density pins Npcore1 at about 0.13 V Vsd at any vdd
Npcascode1_2 vbn mirror casc1 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, low density pins Npcore1 at about 0.13 V Vsd at any vdd
Npcascode1_3 vbn mirror casc1 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, low density pins Npcore1 at about 0.13 V Vsd at any vdd
Npcascode1_4 vbn mirror casc1 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, low density pins Npcore1 at about 0.13 V Vsd at any vdd
Npcascode1_5 vbn mirror casc1 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, low density pins Npcore1 at about 0.13 V Vsd at any vdd
Npcascode1_6 vbn mirror casc1 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, low density pins Npcore1 at about 0.13 V Vsd at any vdd
Npcascode1_7 vbn mirror casc1 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, low density pins Npcore1 at about 0.13 V Vsd at any vdd
Npcascode1_8 vbn mirror casc1 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, low density pins Npcore1 at about 0.13 V Vsd at any vdd
Npcascode1_9 vbn mirror casc1 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, low density pins Npcore1 at about 0.13 V Vsd at any vdd
Npcascode1_10 vbn mirror casc1 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, 400 fins in all, low density pins Npcore1 at about 0.13 V Vsd at any vdd
Npcore2_1 casc2 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcore1
Npcore2_2 casc2 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcore1
Npcore2_3 casc2 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcore1
Npcore2_4 casc2 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcore1
Npcore2_5 casc2 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcore1
Npcore2_6 casc2 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcore1
Npcore2_7 casc2 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcore1
Npcore2_8 casc2 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcore1
Npcore2_9 casc2 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcore1
Npcore2_10 casc2 mirror vdd vdd pmos_lvt l=84n nfin=5 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcore1
Npcascode2_1 mirror mirror casc2 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcascode1
Npcascode2_2 mirror mirror casc2 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcascode1
Npcascode2_3 mirror mirror casc2 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcascode1
Npcascode2_4 mirror mirror casc2 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcascode1
Npcascode2_5 mirror mirror casc2 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcascode1
Npcascode2_6 mirror mirror casc2 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcascode1
Npcascode2_7 mirror mirror casc2 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcascode1
Npcascode2_8 mirror mirror casc2 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcascode1
Npcascode2_9 mirror mirror casc2 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcascode1
Npcascode2_10 mirror mirror casc2 vdd pmos_lvt l=42n nfin=40 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of ten, matches Npcascode1
Cw_mirror mirror vss {wire_local*wire_scale*cap_scale}
Cw_degen degen vss {wire_local*wire_scale*cap_scale}
Cw_middle middle vss {wire_local*wire_scale*cap_scale}
Cw_casc1 casc1 vss {wire_local*wire_scale*cap_scale}
Cw_casc2 casc2 vss {wire_local*wire_scale*cap_scale}

* start both loops
* Pull pgate down as well as mirror until vbn_pump rises. After a disable, pgate is left floating above tap and the pump loop would stay off.
Npkick kick vss vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long channel keeps the standing current near 1.5 uA
Nnkick1 kick vbn kick_stack vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ stack of two sinks several times the pull-up when both biases run
Nnkick2 kick_stack vbn_pump vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ stack of two sinks several times the pull-up when both biases run
Nnstart1 mirror kick enb vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ source on enb disables start-up with the block
Nnstart2 pgate kick enb vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ source on enb disables start-up with the block
Cw_kick kick vss {wire_local*wire_scale*cap_scale}
Cw_kick_stack kick_stack vss {wire_local*wire_scale*cap_scale}

* clamp the outputs when disabled
Nnoff1 vbn enb vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ sinks the core current until the mirror turns off
Nnoff2 vbn_pump enb vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ only holds vbn_pump low, the pump loop is already off

* make Ip track vdd
Rtop vdd tap {80k*res_scale} $ tap at 0.71 vdd once Npcopy draws Ip/9
Rbottom tap ladder {260k*res_scale} $ keeps the ladder near 2 uA and its tap resistance well under 9 Rsense
Nnladder ladder en vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ short and wide so its on-resistance is negligible beside Rbottom
Rsense vdd sense {34k*res_scale} $ 0.2 V drop at 6 uA leaves headroom for the PMOS stack
Npsense split_sense pgate sense vdd pmos_lvt l=84n nfin=27 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ nine times Npcopy for equal density
Npsplit_sense vbn_pump pgate split_sense vdd pmos_lvt l=42n nfin=108 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times Npsense pins its Vsd near 70 mV
Npcopy split_copy pgate tap vdd pmos_lvt l=84n nfin=3 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion keeps Vsg low for headroom
Npsplit_copy pgate pgate split_copy vdd pmos_lvt l=42n nfin=12 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Npsplit_sense at one ninth
Nncopy pgate vbn_pump copy vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ replica of one pump reference leg
Rcopy copy vss {100k*res_scale} $ replica of one pump reference leg
Cw_tap tap vss {wire_local*wire_scale*cap_scale}
Cw_ladder ladder vss {wire_local*wire_scale*cap_scale}
Cw_sense sense vss {wire_local*wire_scale*cap_scale}
Cw_pgate pgate vss {wire_local*wire_scale*cap_scale}
Cw_split_sense split_sense vss {wire_local*wire_scale*cap_scale}
Cw_split_copy split_copy vss {wire_local*wire_scale*cap_scale}
Cw_copy copy vss {wire_local*wire_scale*cap_scale}

* form the pump reference diode
Nnpump1 vbn_pump vbn_pump foot1 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ fixed by the pump interface
Rpump1 foot1 vss {100k*res_scale} $ fixed by the pump interface
Cw_foot1 foot1 vss {wire_local*wire_scale*cap_scale}
Nnpump2 vbn_pump vbn_pump foot2 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ fixed by the pump interface
Rpump2 foot2 vss {100k*res_scale} $ fixed by the pump interface
Cw_foot2 foot2 vss {wire_local*wire_scale*cap_scale}
Nnpump3 vbn_pump vbn_pump foot3 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ fixed by the pump interface
Rpump3 foot3 vss {100k*res_scale} $ fixed by the pump interface
Cw_foot3 foot3 vss {wire_local*wire_scale*cap_scale}
Nnpump4 vbn_pump vbn_pump foot4 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ fixed by the pump interface
Rpump4 foot4 vss {100k*res_scale} $ fixed by the pump interface
Cw_foot4 foot4 vss {wire_local*wire_scale*cap_scale}
Nnpump5 vbn_pump vbn_pump foot5 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ fixed by the pump interface
Rpump5 foot5 vss {100k*res_scale} $ fixed by the pump interface
Cw_foot5 foot5 vss {wire_local*wire_scale*cap_scale}
Nnpump6 vbn_pump vbn_pump foot6 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ fixed by the pump interface
Rpump6 foot6 vss {100k*res_scale} $ fixed by the pump interface
Cw_foot6 foot6 vss {wire_local*wire_scale*cap_scale}
Nnpump7 vbn_pump vbn_pump foot7 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ fixed by the pump interface
Rpump7 foot7 vss {100k*res_scale} $ fixed by the pump interface
Cw_foot7 foot7 vss {wire_local*wire_scale*cap_scale}
Nnpump8 vbn_pump vbn_pump foot8 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ fixed by the pump interface
Rpump8 foot8 vss {100k*res_scale} $ fixed by the pump interface
Cw_foot8 foot8 vss {wire_local*wire_scale*cap_scale}
Nnpump9 vbn_pump vbn_pump foot9 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ fixed by the pump interface
Rpump9 foot9 vss {100k*res_scale} $ fixed by the pump interface
Cw_foot9 foot9 vss {wire_local*wire_scale*cap_scale}
.ends bias_gen
