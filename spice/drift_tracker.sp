* drift tracker
.subckt drift_tracker vctrl vmid hold vbn isum vdrift vdd vss

* invert hold
Nhold_inv_n hold_b hold vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives switch gates only
Nhold_inv_p hold_b hold vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives switch gates only

* sense the bias
* With pll_en low, vbn sits at vss, en_b rises and the correction source is cut from vdd, because with hold low
* its output is on isum while vdrift is not held.
Nen_sense en_b vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 4 uA at the vbn density, four times the pull-up
Ren_pull vdd en_b {1meg*res_scale} $ under 1 uA, the block's only current when disabled
Nen_inv_n en en_b vss vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static
Nen_inv_p en en_b vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static

* bias gm1
* Four instances of each, so that the tail's ratio holds within a few %.
Ngm_ref_0 gm_bias vbn vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 uA at the vbn density
Ngm_ref_1 gm_bias vbn vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 uA at the vbn density
Ngm_ref_2 gm_bias vbn vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 uA at the vbn density
Ngm_ref_3 gm_bias vbn vss vss nmos_lvt l=42n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 uA at the vbn density
Ngm_diode_0 gm_bias gm_bias vdd vdd pmos_lvt l=84n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ the tail takes a 160th, for gm1 of 0.42 to 0.80 uS and a crossover of 2.4 to 4.3 kHz
Ngm_diode_1 gm_bias gm_bias vdd vdd pmos_lvt l=84n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ the tail takes a 160th, for gm1 of 0.42 to 0.80 uS and a crossover of 2.4 to 4.3 kHz
Ngm_diode_2 gm_bias gm_bias vdd vdd pmos_lvt l=84n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ the tail takes a 160th, for gm1 of 0.42 to 0.80 uS and a crossover of 2.4 to 4.3 kHz
Ngm_diode_3 gm_bias gm_bias vdd vdd pmos_lvt l=84n nfin=160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ the tail takes a 160th, for gm1 of 0.42 to 0.80 uS and a crossover of 2.4 to 4.3 kHz
Ngm_tail_0 gm_tail gm_bias gm_supply vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 25 nA in all at tt, rising with the vbn current so that gm1 stays flat with temperature
Ngm_tail_1 gm_tail gm_bias gm_supply vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 25 nA in all at tt, rising with the vbn current so that gm1 stays flat with temperature
Ngm_tail_2 gm_tail gm_bias gm_supply vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 25 nA in all at tt, rising with the vbn current so that gm1 stays flat with temperature
Ngm_tail_3 gm_tail gm_bias gm_supply vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 25 nA in all at tt, rising with the vbn current so that gm1 stays flat with temperature
* Turn gm1 on with the switch from out to isum. Otherwise it would wind vdrift up for the 15 to 30 us in which the
* correction does not yet reach isum, and the wound-up current would enter with the switch's ramp.
Ngm_enable gm_supply track_p vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ carries only the tail, a drop under 1 mV

* gm1 input pair
* Each side is eight instances, so that their threshold offsets average to a quarter.
Ngm_ctrl_0 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion for the most gm per current
Ngm_ctrl_1 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion for the most gm per current
Ngm_ctrl_2 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion for the most gm per current
Ngm_ctrl_3 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion for the most gm per current
Ngm_ctrl_4 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion for the most gm per current
Ngm_ctrl_5 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion for the most gm per current
Ngm_ctrl_6 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion for the most gm per current
Ngm_ctrl_7 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion for the most gm per current
Ngm_mid_0 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side
Ngm_mid_1 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side
Ngm_mid_2 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side
Ngm_mid_3 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side
Ngm_mid_4 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side
Ngm_mid_5 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side
Ngm_mid_6 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side
Ngm_mid_7 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side

* gm1 output mirrors
* vctrl above vmid takes gm_b's copy above gm_a's, so vdrift falls and the correction rises.
Ngm_diode_a_0 gm_a gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long for the least offset at 2 nA a device
Ngm_diode_a_1 gm_a gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long for the least offset at 2 nA a device
Ngm_diode_a_2 gm_a gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long for the least offset at 2 nA a device
Ngm_diode_a_3 gm_a gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long for the least offset at 2 nA a device
Ngm_diode_a_4 gm_a gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long for the least offset at 2 nA a device
Ngm_diode_a_5 gm_a gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long for the least offset at 2 nA a device
Ngm_diode_a_6 gm_a gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long for the least offset at 2 nA a device
Ngm_diode_a_7 gm_a gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ long for the least offset at 2 nA a device
Ngm_copy_a_0 gm_c gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Ngm_copy_a_1 gm_c gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Ngm_copy_a_2 gm_c gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Ngm_copy_a_3 gm_c gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Ngm_copy_a_4 gm_c gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Ngm_copy_a_5 gm_c gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Ngm_copy_a_6 gm_c gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Ngm_copy_a_7 gm_c gm_a vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Ngm_diode_c_0 gm_c gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns gm_a's current into a source
Ngm_diode_c_1 gm_c gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns gm_a's current into a source
Ngm_diode_c_2 gm_c gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns gm_a's current into a source
Ngm_diode_c_3 gm_c gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns gm_a's current into a source
Ngm_diode_c_4 gm_c gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns gm_a's current into a source
Ngm_diode_c_5 gm_c gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns gm_a's current into a source
Ngm_diode_c_6 gm_c gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns gm_a's current into a source
Ngm_diode_c_7 gm_c gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns gm_a's current into a source
Ngm_source_0 vdrift gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vdd
Ngm_source_1 vdrift gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vdd
Ngm_source_2 vdrift gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vdd
Ngm_source_3 vdrift gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vdd
Ngm_source_4 vdrift gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vdd
Ngm_source_5 vdrift gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vdd
Ngm_source_6 vdrift gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vdd
Ngm_source_7 vdrift gm_c vdd vdd pmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vdd
Ngm_diode_b_0 gm_b gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the other diode
Ngm_diode_b_1 gm_b gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the other diode
Ngm_diode_b_2 gm_b gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the other diode
Ngm_diode_b_3 gm_b gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the other diode
Ngm_diode_b_4 gm_b gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the other diode
Ngm_diode_b_5 gm_b gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the other diode
Ngm_diode_b_6 gm_b gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the other diode
Ngm_diode_b_7 gm_b gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the other diode
Ngm_sink_0 vdrift gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vss
Ngm_sink_1 vdrift gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vss
Ngm_sink_2 vdrift gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vss
Ngm_sink_3 vdrift gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vss
Ngm_sink_4 vdrift gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vss
Ngm_sink_5 vdrift gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vss
Ngm_sink_6 vdrift gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vss
Ngm_sink_7 vdrift gm_b vss vss nmos_lvt l=1u nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode, reaches within 0.1 V of vss

* hold vdrift
Cdrift vdrift vdd {100p*cap_scale} $ to vdd, so a supply step leaves the source's Vsg unchanged, and small enough for a zero point within about 0.2 us
* Pull vdrift low while disabled, so that at start-up the correction rushes up to its zero point instead of
* slewing down on the sink current. In tracking its gate at vdd sits 0.3 V above vdrift, and it leaks under a pA.
Nprecharge vss en vdrift vdd pmos_lvt l=21n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ brings 100 pF to about 0.2 V within a us

* bias the sink
* Every mirror device is 16 instances, so that the tracker's own mismatch moves I_sink by a few % only. Each is a
* self-cascode, because a single device's drain moves with vdd and took I_sink up 1.2 to 2.8 uA per 1 % of supply.
Nsink_ref_top_0 sink_ref vbn sink_ref_mid_0 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_0 sink_ref_mid_0 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_1 sink_ref vbn sink_ref_mid_1 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_1 sink_ref_mid_1 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_2 sink_ref vbn sink_ref_mid_2 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_2 sink_ref_mid_2 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_3 sink_ref vbn sink_ref_mid_3 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_3 sink_ref_mid_3 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_4 sink_ref vbn sink_ref_mid_4 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_4 sink_ref_mid_4 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_5 sink_ref vbn sink_ref_mid_5 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_5 sink_ref_mid_5 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_6 sink_ref vbn sink_ref_mid_6 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_6 sink_ref_mid_6 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_7 sink_ref vbn sink_ref_mid_7 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_7 sink_ref_mid_7 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_8 sink_ref vbn sink_ref_mid_8 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_8 sink_ref_mid_8 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_9 sink_ref vbn sink_ref_mid_9 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_9 sink_ref_mid_9 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_10 sink_ref vbn sink_ref_mid_10 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_10 sink_ref_mid_10 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_11 sink_ref vbn sink_ref_mid_11 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_11 sink_ref_mid_11 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_12 sink_ref vbn sink_ref_mid_12 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_12 sink_ref_mid_12 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_13 sink_ref vbn sink_ref_mid_13 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_13 sink_ref_mid_13 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_14 sink_ref vbn sink_ref_mid_14 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_14 sink_ref_mid_14 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_ref_top_15 sink_ref vbn sink_ref_mid_15 vss nmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device below it
Nsink_ref_rail_15 sink_ref_mid_15 vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ near the vbn density
Nsink_diode_p_top_0 sink_ref sink_ref sink_diode_p_mid_0 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_0 sink_diode_p_mid_0 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_1 sink_ref sink_ref sink_diode_p_mid_1 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_1 sink_diode_p_mid_1 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_2 sink_ref sink_ref sink_diode_p_mid_2 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_2 sink_diode_p_mid_2 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_3 sink_ref sink_ref sink_diode_p_mid_3 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_3 sink_diode_p_mid_3 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_4 sink_ref sink_ref sink_diode_p_mid_4 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_4 sink_diode_p_mid_4 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_5 sink_ref sink_ref sink_diode_p_mid_5 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_5 sink_diode_p_mid_5 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_6 sink_ref sink_ref sink_diode_p_mid_6 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_6 sink_diode_p_mid_6 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_7 sink_ref sink_ref sink_diode_p_mid_7 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_7 sink_diode_p_mid_7 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_8 sink_ref sink_ref sink_diode_p_mid_8 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_8 sink_diode_p_mid_8 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_9 sink_ref sink_ref sink_diode_p_mid_9 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_9 sink_diode_p_mid_9 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_10 sink_ref sink_ref sink_diode_p_mid_10 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_10 sink_diode_p_mid_10 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_11 sink_ref sink_ref sink_diode_p_mid_11 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_11 sink_diode_p_mid_11 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_12 sink_ref sink_ref sink_diode_p_mid_12 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_12 sink_diode_p_mid_12 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_13 sink_ref sink_ref sink_diode_p_mid_13 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_13 sink_diode_p_mid_13 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_14 sink_ref sink_ref sink_diode_p_mid_14 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_14 sink_diode_p_mid_14 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_diode_p_top_15 sink_ref sink_ref sink_diode_p_mid_15 vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_diode_p_rail_15 sink_diode_p_mid_15 sink_ref vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ mirror diode
Nsink_copy_p_top_0 sink_copy sink_ref sink_copy_p_mid_0 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_0 sink_copy_p_mid_0 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_1 sink_copy sink_ref sink_copy_p_mid_1 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_1 sink_copy_p_mid_1 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_2 sink_copy sink_ref sink_copy_p_mid_2 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_2 sink_copy_p_mid_2 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_3 sink_copy sink_ref sink_copy_p_mid_3 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_3 sink_copy_p_mid_3 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_4 sink_copy sink_ref sink_copy_p_mid_4 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_4 sink_copy_p_mid_4 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_5 sink_copy sink_ref sink_copy_p_mid_5 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_5 sink_copy_p_mid_5 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_6 sink_copy sink_ref sink_copy_p_mid_6 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_6 sink_copy_p_mid_6 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_7 sink_copy sink_ref sink_copy_p_mid_7 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_7 sink_copy_p_mid_7 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_8 sink_copy sink_ref sink_copy_p_mid_8 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_8 sink_copy_p_mid_8 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_9 sink_copy sink_ref sink_copy_p_mid_9 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_9 sink_copy_p_mid_9 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_10 sink_copy sink_ref sink_copy_p_mid_10 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_10 sink_copy_p_mid_10 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_11 sink_copy sink_ref sink_copy_p_mid_11 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_11 sink_copy_p_mid_11 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_12 sink_copy sink_ref sink_copy_p_mid_12 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_12 sink_copy_p_mid_12 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_13 sink_copy sink_ref sink_copy_p_mid_13 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_13 sink_copy_p_mid_13 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_14 sink_copy sink_ref sink_copy_p_mid_14 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_14 sink_copy_p_mid_14 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_copy_p_top_15 sink_copy sink_ref sink_copy_p_mid_15 vdd pmos_lvt l=84n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the device above it
Nsink_copy_p_rail_15 sink_copy_p_mid_15 sink_ref vdd vdd pmos_lvt l=84n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four times the diode, charges the filter within 100 ns in hold
Nsink_diode_top_0 sink_copy sink_copy sink_diode_mid_0 vss nmos_lvt l=42n nfin=800 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ self-cascode diode, at the sink's density
Nsink_diode_stack_0 sink_diode_mid_0 sink_copy sink_diode_bottom_0 vss nmos_lvt l=42n nfin=200 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_diode_rail_0 sink_diode_bottom_0 sink_copy vss vss nmos_lvt l=42n nfin=50 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_diode_top_1 sink_copy sink_copy sink_diode_mid_1 vss nmos_lvt l=42n nfin=800 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ self-cascode diode, at the sink's density
Nsink_diode_stack_1 sink_diode_mid_1 sink_copy sink_diode_bottom_1 vss nmos_lvt l=42n nfin=200 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_diode_rail_1 sink_diode_bottom_1 sink_copy vss vss nmos_lvt l=42n nfin=50 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_diode_top_2 sink_copy sink_copy sink_diode_mid_2 vss nmos_lvt l=42n nfin=800 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ self-cascode diode, at the sink's density
Nsink_diode_stack_2 sink_diode_mid_2 sink_copy sink_diode_bottom_2 vss nmos_lvt l=42n nfin=200 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_diode_rail_2 sink_diode_bottom_2 sink_copy vss vss nmos_lvt l=42n nfin=50 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_diode_top_3 sink_copy sink_copy sink_diode_mid_3 vss nmos_lvt l=42n nfin=800 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ self-cascode diode, at the sink's density
Nsink_diode_stack_3 sink_diode_mid_3 sink_copy sink_diode_bottom_3 vss nmos_lvt l=42n nfin=200 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_diode_rail_3 sink_diode_bottom_3 sink_copy vss vss nmos_lvt l=42n nfin=50 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it

* filter the sink gate
* The corner near 8 kHz takes the mirrors' noise and vbn's off the sink. While hold is high the switch shorts the
* resistor, so the sink settles with the bias and the zero point is taken at its tracking current.
Rsink_filter sink_copy sink_gate {1meg*res_scale} $ the sinks' gate leakage of 1 to 2 nA at 125 C drops about 1.5 mV across it, a shift of under 10 uA over 20 us after the release
Csink_filter sink_gate vss {20p*cap_scale} $ small, so that in hold the diode settles it within 100 ns
Nsink_bypass sink_copy hold sink_gate vss nmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a few ns with the filter capacitor

* sink
* I_sink rises with the vbn current, about 0.35 % per K, as the ring's need for current falls.
Nsink_top_0 out sink_gate sink_mid_0 vss nmos_lvt l=42n nfin=1400 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ eight stacks, 3.5 times the diode in all, 0.66 mA at tt
Nsink_stack_0 sink_mid_0 sink_gate sink_bottom_0 vss nmos_lvt l=42n nfin=350 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_rail_0 sink_bottom_0 sink_gate vss vss nmos_lvt l=42n nfin=88 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ three high like band_dac's sinks, so that the current does not follow out
Nsink_top_1 out sink_gate sink_mid_1 vss nmos_lvt l=42n nfin=1400 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ eight stacks, 3.5 times the diode in all, 0.66 mA at tt
Nsink_stack_1 sink_mid_1 sink_gate sink_bottom_1 vss nmos_lvt l=42n nfin=350 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_rail_1 sink_bottom_1 sink_gate vss vss nmos_lvt l=42n nfin=88 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ three high like band_dac's sinks, so that the current does not follow out
Nsink_top_2 out sink_gate sink_mid_2 vss nmos_lvt l=42n nfin=1400 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ eight stacks, 3.5 times the diode in all, 0.66 mA at tt
Nsink_stack_2 sink_mid_2 sink_gate sink_bottom_2 vss nmos_lvt l=42n nfin=350 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_rail_2 sink_bottom_2 sink_gate vss vss nmos_lvt l=42n nfin=88 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ three high like band_dac's sinks, so that the current does not follow out
Nsink_top_3 out sink_gate sink_mid_3 vss nmos_lvt l=42n nfin=1400 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ eight stacks, 3.5 times the diode in all, 0.66 mA at tt
Nsink_stack_3 sink_mid_3 sink_gate sink_bottom_3 vss nmos_lvt l=42n nfin=350 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_rail_3 sink_bottom_3 sink_gate vss vss nmos_lvt l=42n nfin=88 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ three high like band_dac's sinks, so that the current does not follow out
Nsink_top_4 out sink_gate sink_mid_4 vss nmos_lvt l=42n nfin=1400 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ eight stacks, 3.5 times the diode in all, 0.66 mA at tt
Nsink_stack_4 sink_mid_4 sink_gate sink_bottom_4 vss nmos_lvt l=42n nfin=350 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_rail_4 sink_bottom_4 sink_gate vss vss nmos_lvt l=42n nfin=88 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ three high like band_dac's sinks, so that the current does not follow out
Nsink_top_5 out sink_gate sink_mid_5 vss nmos_lvt l=42n nfin=1400 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ eight stacks, 3.5 times the diode in all, 0.66 mA at tt
Nsink_stack_5 sink_mid_5 sink_gate sink_bottom_5 vss nmos_lvt l=42n nfin=350 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_rail_5 sink_bottom_5 sink_gate vss vss nmos_lvt l=42n nfin=88 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ three high like band_dac's sinks, so that the current does not follow out
Nsink_top_6 out sink_gate sink_mid_6 vss nmos_lvt l=42n nfin=1400 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ eight stacks, 3.5 times the diode in all, 0.66 mA at tt
Nsink_stack_6 sink_mid_6 sink_gate sink_bottom_6 vss nmos_lvt l=42n nfin=350 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_rail_6 sink_bottom_6 sink_gate vss vss nmos_lvt l=42n nfin=88 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ three high like band_dac's sinks, so that the current does not follow out
Nsink_top_7 out sink_gate sink_mid_7 vss nmos_lvt l=42n nfin=1400 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ eight stacks, 3.5 times the diode in all, 0.66 mA at tt
Nsink_stack_7 sink_mid_7 sink_gate sink_bottom_7 vss nmos_lvt l=42n nfin=350 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a quarter of the device above it
Nsink_rail_7 sink_bottom_7 sink_gate vss vss nmos_lvt l=42n nfin=88 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ three high like band_dac's sinks, so that the current does not follow out

* correction source
* The source's Vsg at the zero point is 0.36 to 0.38 V, so that vdrift there lies 20 to 70 mV below isum and the
* source stays saturated at 0.665 V and 125 C. Near its zero-temperature point of 0.45 V it left triode at the hot
* corners and the net current moved by 45 uA when out moved from vdrift to isum.
Ncorr_switch corr_source en_b vdd vdd pmos_lvt l=21n nfin=512 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ off while vbn is down, 512 fins at full drive for a small drop
Ncorr_top_0 out vdrift corr_mid_0 vdd pmos_lvt l=42n nfin=600 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ self-cascode, four times the device below it, 42 nm for half the gate leakage on vdrift
Ncorr_rail_0 corr_mid_0 vdrift corr_source vdd pmos_lvt l=84n nfin=150 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 uA per fin at the zero point, weak inversion
Ncorr_top_1 out vdrift corr_mid_1 vdd pmos_lvt l=42n nfin=600 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ self-cascode, four times the device below it, 42 nm for half the gate leakage on vdrift
Ncorr_rail_1 corr_mid_1 vdrift corr_source vdd pmos_lvt l=84n nfin=150 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 uA per fin at the zero point, weak inversion
Ncorr_top_2 out vdrift corr_mid_2 vdd pmos_lvt l=42n nfin=600 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ self-cascode, four times the device below it, 42 nm for half the gate leakage on vdrift
Ncorr_rail_2 corr_mid_2 vdrift corr_source vdd pmos_lvt l=84n nfin=150 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 uA per fin at the zero point, weak inversion
Ncorr_top_3 out vdrift corr_mid_3 vdd pmos_lvt l=42n nfin=600 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ self-cascode, four times the device below it, 42 nm for half the gate leakage on vdrift
Ncorr_rail_3 corr_mid_3 vdrift corr_source vdd pmos_lvt l=84n nfin=150 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 1 uA per fin at the zero point, weak inversion

* switch out
* While hold is high, out is on vdrift, so the source is a diode that carries exactly the sink current and vdrift
* settles at the zero point whatever the mismatch.
Nzero_n out hold vdrift vss nmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ well under the source's 1/gm of 100 to 170 Ohm
Nzero_p out hold_b vdrift vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pairs with the NMOS
* When hold falls, out reaches isum over 15 to 30 us rather than at once. A step of 1 uA into isum is a phase error
* of about 10 ps, and the same current spread over 10 us about 0.2 ps.
Ntrack_n out track_n isum vss nmos_lvt l=21n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ under 1 mV at the tracker's full range
Ntrack_p out track_p isum vdd pmos_lvt l=21n nfin=256 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pairs with the NMOS
Rramp_n hold_b track_n {5meg*res_scale} $ with the capacitor, a time constant of 20 us
Cramp_n track_n vss {4p*cap_scale} $ sets the ramp
Noff_n track_n hold vss vss nmos_lvt l=21n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns the switch off at once when hold rises
Rramp_p hold track_p {5meg*res_scale} $ with the capacitor, a time constant of 20 us
Cramp_p track_p vdd {4p*cap_scale} $ sets the ramp
Noff_p track_p hold_b vdd vdd pmos_lvt l=21n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns the switch off at once when hold rises

* wire loads
Cw_hold_b hold_b vss {wire_local*wire_scale*cap_scale}
Cw_en_b en_b vss {wire_local*wire_scale*cap_scale}
Cw_en en vss {wire_local*wire_scale*cap_scale}
Cw_gm_bias gm_bias vss {wire_local*wire_scale*cap_scale}
Cw_gm_supply gm_supply vss {wire_local*wire_scale*cap_scale}
Cw_gm_tail gm_tail vss {wire_local*wire_scale*cap_scale}
Cw_gm_a gm_a vss {wire_local*wire_scale*cap_scale}
Cw_gm_b gm_b vss {wire_local*wire_scale*cap_scale}
Cw_gm_c gm_c vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref sink_ref vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy sink_copy vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_0 sink_ref_mid_0 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_0 sink_diode_p_mid_0 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_0 sink_copy_p_mid_0 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_1 sink_ref_mid_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_1 sink_diode_p_mid_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_1 sink_copy_p_mid_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_2 sink_ref_mid_2 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_2 sink_diode_p_mid_2 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_2 sink_copy_p_mid_2 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_3 sink_ref_mid_3 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_3 sink_diode_p_mid_3 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_3 sink_copy_p_mid_3 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_4 sink_ref_mid_4 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_4 sink_diode_p_mid_4 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_4 sink_copy_p_mid_4 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_5 sink_ref_mid_5 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_5 sink_diode_p_mid_5 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_5 sink_copy_p_mid_5 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_6 sink_ref_mid_6 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_6 sink_diode_p_mid_6 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_6 sink_copy_p_mid_6 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_7 sink_ref_mid_7 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_7 sink_diode_p_mid_7 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_7 sink_copy_p_mid_7 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_8 sink_ref_mid_8 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_8 sink_diode_p_mid_8 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_8 sink_copy_p_mid_8 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_9 sink_ref_mid_9 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_9 sink_diode_p_mid_9 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_9 sink_copy_p_mid_9 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_10 sink_ref_mid_10 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_10 sink_diode_p_mid_10 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_10 sink_copy_p_mid_10 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_11 sink_ref_mid_11 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_11 sink_diode_p_mid_11 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_11 sink_copy_p_mid_11 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_12 sink_ref_mid_12 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_12 sink_diode_p_mid_12 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_12 sink_copy_p_mid_12 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_13 sink_ref_mid_13 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_13 sink_diode_p_mid_13 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_13 sink_copy_p_mid_13 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_14 sink_ref_mid_14 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_14 sink_diode_p_mid_14 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_14 sink_copy_p_mid_14 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref_mid_15 sink_ref_mid_15 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_p_mid_15 sink_diode_p_mid_15 vss {wire_local*wire_scale*cap_scale}
Cw_sink_copy_p_mid_15 sink_copy_p_mid_15 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_mid_0 sink_diode_mid_0 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_bottom_0 sink_diode_bottom_0 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_mid_1 sink_diode_mid_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_bottom_1 sink_diode_bottom_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_mid_2 sink_diode_mid_2 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_bottom_2 sink_diode_bottom_2 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_mid_3 sink_diode_mid_3 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_bottom_3 sink_diode_bottom_3 vss {wire_local*wire_scale*cap_scale}
Cw_sink_gate sink_gate vss {wire_local*wire_scale*cap_scale}
Cw_sink_mid_0 sink_mid_0 vss {wire_local*wire_scale*cap_scale}
Cw_sink_bottom_0 sink_bottom_0 vss {wire_local*wire_scale*cap_scale}
Cw_sink_mid_1 sink_mid_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_bottom_1 sink_bottom_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_mid_2 sink_mid_2 vss {wire_local*wire_scale*cap_scale}
Cw_sink_bottom_2 sink_bottom_2 vss {wire_local*wire_scale*cap_scale}
Cw_sink_mid_3 sink_mid_3 vss {wire_local*wire_scale*cap_scale}
Cw_sink_bottom_3 sink_bottom_3 vss {wire_local*wire_scale*cap_scale}
Cw_sink_mid_4 sink_mid_4 vss {wire_local*wire_scale*cap_scale}
Cw_sink_bottom_4 sink_bottom_4 vss {wire_local*wire_scale*cap_scale}
Cw_sink_mid_5 sink_mid_5 vss {wire_local*wire_scale*cap_scale}
Cw_sink_bottom_5 sink_bottom_5 vss {wire_local*wire_scale*cap_scale}
Cw_sink_mid_6 sink_mid_6 vss {wire_local*wire_scale*cap_scale}
Cw_sink_bottom_6 sink_bottom_6 vss {wire_local*wire_scale*cap_scale}
Cw_sink_mid_7 sink_mid_7 vss {wire_local*wire_scale*cap_scale}
Cw_sink_bottom_7 sink_bottom_7 vss {wire_local*wire_scale*cap_scale}
Cw_out out vss {wire_local*wire_scale*cap_scale}
Cw_corr_source corr_source vss {wire_local*wire_scale*cap_scale}
Cw_corr_mid_0 corr_mid_0 vss {wire_local*wire_scale*cap_scale}
Cw_corr_mid_1 corr_mid_1 vss {wire_local*wire_scale*cap_scale}
Cw_corr_mid_2 corr_mid_2 vss {wire_local*wire_scale*cap_scale}
Cw_corr_mid_3 corr_mid_3 vss {wire_local*wire_scale*cap_scale}
Cw_track_n track_n vss {wire_local*wire_scale*cap_scale}
Cw_track_p track_p vss {wire_local*wire_scale*cap_scale}
.ends drift_tracker
