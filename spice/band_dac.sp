* band dac
.subckt band_dac band0 band1 band2 band3 cal_en vbn isum vdd vss

* force vbn across a resistor
* The static current is vbn over a resistor rather than a copy of the constant-gm current, whose rise of about 0.35 % per K moved the bands out of the control window within 20 K. The copy's drain sits near vbn, like the pass device's, so the two follow vdd alike.
Namp_sink amp_bias vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 16 uA at the vbn density
Namp_diode amp_bias amp_bias vdd vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the tail
Namp_tail amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ copies the diode
Nin_ref amp_mirror vbn amp_tail vdd pmos_lvt l=84n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ sparse for a low Vsg above a 0.26 V input
Nin_sense amp_out sense amp_tail vdd pmos_lvt l=84n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nin_ref
Nmirror_in amp_mirror amp_mirror vss vss nmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror load
Nmirror_out amp_out amp_mirror vss vss nmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches Nmirror_in
Camp amp_out vss {1p*cap_scale} $ dominant pole of the force loop
Ndriver vgate amp_out vss vss nmos_lvt l=42n nfin=24 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ level shift to the PMOS gate
Ndiode vgate vgate vdd vdd pmos_lvt l=84n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the pass device
Npass sense vgate vdd vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 50 uA
Rsense sense vss {5.6k*res_scale} $ vbn over 5.6 kOhm, 50 uA at tt
Ncopy copy vgate vdd vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ equal to the pass device

* form the unit reference
* The sinks are three-high self-cascodes on the same gate, because a single sink's drain follows vdd and its current moved 0.3 % per 1 % of supply, and a two-high one still 0.08 %.
Ncopy_diode copy copy copy_mid vss nmos_lvt l=42n nfin=800 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ diode of the self-cascode mirror, copy near vbn
Ncopy_stack copy_mid copy copy_stack vss nmos_lvt l=42n nfin=200 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Ncopy_sink copy_stack copy vss vss nmos_lvt l=42n nfin=50 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nref_sink ref_stack copy vss vss nmos_lvt l=42n nfin=230 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 4.6 times the copy, about 230 uA, one unit
Nref_stack ref_mid copy ref_stack vss nmos_lvt l=42n nfin=920 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the sink's fins
Nref_top vref copy ref_mid vss nmos_lvt l=42n nfin=3680 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the fins below it
Nref_switch ref_source vss vdd vdd pmos_lvt l=21n nfin=176 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ always on, the same drop as a unit's band switch
Nref_diode vref vref ref_source vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ equal to a unit

* speed the start
* While cal_en is high, four more diode and sink pairs at the reference's density share the filter capacitor, so the bias settles in tens of ns. They leave vref where it is when they turn off.
Ncal_invert_n cal_en_b cal_en vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only switch gates
Ncal_invert_p cal_en_b cal_en vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only switch gates
Nfast_switch fast_source cal_en_b vdd vdd pmos_lvt l=21n nfin=704 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four reference switches
Nfast_diode vref vref fast_source vdd pmos_lvt l=84n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four reference diodes
* Hold fast_source low in tracking, because the off switch leaks 3 to 5 uA at 125 C, which the diodes would otherwise pass into vref.
Nfast_clamp fast_source cal_en_b vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ sinks the off switch's leakage
Nfast_enable vref cal_en fast_top vss nmos_lvt l=21n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a few mV at 0.9 mA
Nfast_top fast_top copy fast_mid vss nmos_lvt l=42n nfin=14720 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four reference tops
Nfast_stack fast_mid copy fast_stack vss nmos_lvt l=42n nfin=3680 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four reference stacks
Nfast_sink fast_stack copy vss vss nmos_lvt l=42n nfin=920 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four reference sinks

* filter the unit gates
* The corner near 8 kHz takes the reference's and bias_gen's noise off the units far below the loop bandwidth.
* While cal_en is high the switch shorts the resistor, so the bias start-up and band steps settle at once.
Rfilter vref vstat {200k*res_scale} $ the units' gate leakage of 3 to 4 nA at 125 C drops under 1 mV across it
Cfilter vstat vdd {100p*cap_scale} $ to vdd, so a supply step leaves the units' Vsg unchanged
Nbypass vref cal_en vstat vss nmos_lvt l=21n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 40 Ohm, 4 ns with Cfilter

* invert the band bits
Ninvert_n0 gate_0 band0 vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only the switch gate
Ninvert_p0 gate_0 band0 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only the switch gate
Ninvert_n1 gate_1 band1 vss vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only the switch gate
Ninvert_p1 gate_1 band1 vdd vdd pmos_lvt l=21n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only the switch gate
Ninvert_n2 gate_2 band2 vss vss nmos_lvt l=21n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only the switch gate
Ninvert_p2 gate_2 band2 vdd vdd pmos_lvt l=21n nfin=6 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only the switch gate
Ninvert_n3 gate_3 band3 vss vss nmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only the switch gate
Ninvert_p3 gate_3 band3 vdd vdd pmos_lvt l=21n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives only the switch gate

* switch the unit groups
* The switches sit between vdd and the units' sources, where they see the whole gate drive, and drop about 10 mV, so the units stay saturated at 0.665 V and 125 C.
Nswitch_base source_base vss vdd vdd pmos_lvt l=21n nfin=352 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ always on, 176 fins a unit like the band switches
Nswitch_0 source_0 gate_0 vdd vdd pmos_lvt l=21n nfin=176 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 176 fins a unit
Nswitch_1 source_1 gate_1 vdd vdd pmos_lvt l=21n nfin=352 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 176 fins a unit
Nswitch_2 source_2 gate_2 vdd vdd pmos_lvt l=21n nfin=704 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 176 fins a unit
Nswitch_3 source_3 gate_3 vdd vdd pmos_lvt l=21n nfin=1408 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 176 fins a unit

* copy the units
* Every unit is its own instance, so that the offsets of a group average.
Nunit_base_0 isum vstat source_base vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 2.8 uA per fin, a Vdsat near 0.1 V against 0.24 V of Vsd at ss_hot
Nunit_base_1 isum vstat source_base vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_0_0 isum vstat source_0 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_1_0 isum vstat source_1 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_1_1 isum vstat source_1 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_2_0 isum vstat source_2 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_2_1 isum vstat source_2 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_2_2 isum vstat source_2 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_2_3 isum vstat source_2 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_0 isum vstat source_3 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_1 isum vstat source_3 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_2 isum vstat source_3 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_3 isum vstat source_3 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_4 isum vstat source_3 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_5 isum vstat source_3 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_6 isum vstat source_3 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_7 isum vstat source_3 vdd pmos_lvt l=84n nfin=80 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit

* wire loads
Cw_vref vref vss {wire_local*wire_scale*cap_scale}
Cw_vstat vstat vss {wire_local*wire_scale*cap_scale}
Cw_amp_bias amp_bias vss {wire_local*wire_scale*cap_scale}
Cw_amp_tail amp_tail vss {wire_local*wire_scale*cap_scale}
Cw_amp_mirror amp_mirror vss {wire_local*wire_scale*cap_scale}
Cw_amp_out amp_out vss {wire_local*wire_scale*cap_scale}
Cw_vgate vgate vss {wire_local*wire_scale*cap_scale}
Cw_sense sense vss {wire_local*wire_scale*cap_scale}
Cw_copy copy vss {wire_local*wire_scale*cap_scale}
Cw_copy_stack copy_stack vss {wire_local*wire_scale*cap_scale}
Cw_copy_mid copy_mid vss {wire_local*wire_scale*cap_scale}
Cw_ref_mid ref_mid vss {wire_local*wire_scale*cap_scale}
Cw_fast_mid fast_mid vss {wire_local*wire_scale*cap_scale}
Cw_ref_stack ref_stack vss {wire_local*wire_scale*cap_scale}
Cw_ref_source ref_source vss {wire_local*wire_scale*cap_scale}
Cw_cal_en_b cal_en_b vss {wire_local*wire_scale*cap_scale}
Cw_fast_source fast_source vss {wire_local*wire_scale*cap_scale}
Cw_fast_top fast_top vss {wire_local*wire_scale*cap_scale}
Cw_fast_stack fast_stack vss {wire_local*wire_scale*cap_scale}
Cw_source_base source_base vss {wire_local*wire_scale*cap_scale}
Cw_source_0 source_0 vss {wire_local*wire_scale*cap_scale}
Cw_source_1 source_1 vss {wire_local*wire_scale*cap_scale}
Cw_source_2 source_2 vss {wire_local*wire_scale*cap_scale}
Cw_source_3 source_3 vss {wire_local*wire_scale*cap_scale}
Cw_gate_0 gate_0 vss {wire_local*wire_scale*cap_scale}
Cw_gate_1 gate_1 vss {wire_local*wire_scale*cap_scale}
Cw_gate_2 gate_2 vss {wire_local*wire_scale*cap_scale}
Cw_gate_3 gate_3 vss {wire_local*wire_scale*cap_scale}
.ends band_dac
