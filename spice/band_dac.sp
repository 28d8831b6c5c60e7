* band dac
.subckt band_dac band0 band1 band2 band3 vbn vunit isum vdd vss

* regulate the mirror drain
* An amplifier holds the mirror drain at the drop below vdd and drives the cascode gate through a follower, because a plain cascode at 125 C runs out of Vsd at 0.665 V. The circuit is the same in vtoi and band_dac, so the two drains sit at the same Vsd.
Rdrop vdd drop {2.5k*res_scale} $ 80 mV at tt, the same drop as in vtoi
Ndrop_sink drop vbn vss vss nmos_lvt l=42n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 32 uA at the vbn density, because the drop noise reaches the input nearly 1:1
Nboost_ref boost_mirror drop boost_tail vss nmos_lvt l=42n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ sparse, so its Vgs leaves the tail in saturation
Nboost_sense boost_out drain_base boost_tail vss nmos_lvt l=42n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the reference input
Nboost_tail boost_tail vbn vss vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 16 uA at the vbn density
Nboost_diode boost_mirror boost_mirror vdd vdd pmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror load
Nboost_load boost_out boost_mirror vdd vdd pmos_lvt l=84n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Cboost boost_out vss {400f*cap_scale} $ dominant pole of the drain loop
Nfollow vdd boost_out cascode vss nmos_lvt l=42n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ sparse for a low Vgs, so the amplifier output stays below vdd at ss_cold
Nfollow_sink cascode vbn vss vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 2 uA at the vbn density

* copy the units
Nunit_base_0 drain_base vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 16 fins per unit as in the vtoi pass device, one instance per unit so that offsets average
Nunit_base_1 drain_base vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_base_2 drain_base vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_base_3 drain_base vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_base_4 drain_base vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_base_5 drain_base vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_0_0 drain_0 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one instance per unit so that the offsets of a group average
Nunit_1_0 drain_1 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one instance per unit so that the offsets of a group average
Nunit_1_1 drain_1 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_2_0 drain_2 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one instance per unit so that the offsets of a group average
Nunit_2_1 drain_2 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_2_2 drain_2 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_2_3 drain_2 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_0 drain_3 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one instance per unit so that the offsets of a group average
Nunit_3_1 drain_3 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_2 drain_3 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_3 drain_3 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_4 drain_3 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_5 drain_3 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_6 drain_3 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit
Nunit_3_7 drain_3 vunit vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ another unit

* cascode each group
Ncascode_base isum cascode drain_base vdd pmos_lvt l=42n nfin=192 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 32 fins per unit, twice the vtoi density
Ncascode_0 isum gate_0 drain_0 vdd pmos_lvt l=42n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ scaled with its units
Ncascode_1 isum gate_1 drain_1 vdd pmos_lvt l=42n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ scaled with its units
Ncascode_2 isum gate_2 drain_2 vdd pmos_lvt l=42n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ scaled with its units
Ncascode_3 isum gate_3 drain_3 vdd pmos_lvt l=42n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ scaled with its units

* switch the cascode gates
* A band bit low lifts its cascode gate to vdd and turns the group off. The unit gates stay on vunit, so vtoi sees the same load at every band.
Nswitch_0 gate_0 band0 cascode vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ passes only a gate, no DC current
Noff_0 gate_0 band0 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pulls the idle group's gate to vdd
Nswitch_1 gate_1 band1 cascode vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ passes only a gate, no DC current
Noff_1 gate_1 band1 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pulls the idle group's gate to vdd
Nswitch_2 gate_2 band2 cascode vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ passes only a gate, no DC current
Noff_2 gate_2 band2 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pulls the idle group's gate to vdd
Nswitch_3 gate_3 band3 cascode vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ passes only a gate, no DC current
Noff_3 gate_3 band3 vdd vdd pmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pulls the idle group's gate to vdd

* wire loads
Cw_drop drop vss {wire_local*wire_scale*cap_scale}
Cw_boost_mirror boost_mirror vss {wire_local*wire_scale*cap_scale}
Cw_boost_out boost_out vss {wire_local*wire_scale*cap_scale}
Cw_boost_tail boost_tail vss {wire_local*wire_scale*cap_scale}
Cw_cascode cascode vss {wire_local*wire_scale*cap_scale}
Cw_drain_base drain_base vss {wire_local*wire_scale*cap_scale}
Cw_drain_0 drain_0 vss {wire_local*wire_scale*cap_scale}
Cw_drain_1 drain_1 vss {wire_local*wire_scale*cap_scale}
Cw_drain_2 drain_2 vss {wire_local*wire_scale*cap_scale}
Cw_drain_3 drain_3 vss {wire_local*wire_scale*cap_scale}
Cw_gate_0 gate_0 vss {wire_local*wire_scale*cap_scale}
Cw_gate_1 gate_1 vss {wire_local*wire_scale*cap_scale}
Cw_gate_2 gate_2 vss {wire_local*wire_scale*cap_scale}
Cw_gate_3 gate_3 vss {wire_local*wire_scale*cap_scale}
.ends band_dac
