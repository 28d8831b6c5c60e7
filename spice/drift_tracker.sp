* drift tracker
.subckt drift_tracker vctrl vmid hold vbn isum vdrift vdd vss

* invert hold
Nhold_inv_n hold_b hold vss vss nmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives switch gates only
Nhold_inv_p hold_b hold vdd vdd pmos_lvt l=21n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ drives switch gates only

* sense the bias
* With pll_en low, vbn sits at vss, en_b rises and the source is cut from vdd, because with hold low out is on
* isum while vdrift is not held.
Nen_sense en_b vbn vss vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ about 4 uA at the vbn density, four times the pull-up
Ren_pull vdd en_b {1meg*res_scale} $ under 1 uA, the block's only current when disabled
Nen_inv_n en en_b vss vss nmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static
Nen_inv_p en en_b vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ static

* copy the core current
* Each copy repeats half of one of bias_gen's ten degenerated core instances, so it carries a twentieth of the
* core current, and 10 mV of offset moves it by about 10 % rather than the 30 % of a plain vbn copy. The copies
* share a cascode at the density of bias_gen's, so their drains sit where the core's do instead of following vdd.
Nref_0 ref_middle vbn ref_foot_0 vss nmos_lvt l=42n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nncore2_1
Rref_0 ref_foot_0 vss {24.2k*res_scale} $ twenty times Rcore
Nref_1 ref_middle vbn ref_foot_1 vss nmos_lvt l=42n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nncore2_1
Rref_1 ref_foot_1 vss {24.2k*res_scale} $ twenty times Rcore
Nref_2 ref_middle vbn ref_foot_2 vss nmos_lvt l=42n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nncore2_1
Rref_2 ref_foot_2 vss {24.2k*res_scale} $ twenty times Rcore
Nref_3 ref_middle vbn ref_foot_3 vss nmos_lvt l=42n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nncore2_1
Rref_3 ref_foot_3 vss {24.2k*res_scale} $ twenty times Rcore
Nref_4 ref_middle vbn ref_foot_4 vss nmos_lvt l=42n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nncore2_1
Rref_4 ref_foot_4 vss {24.2k*res_scale} $ twenty times Rcore
Nref_5 ref_middle vbn ref_foot_5 vss nmos_lvt l=42n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nncore2_1
Rref_5 ref_foot_5 vss {24.2k*res_scale} $ twenty times Rcore
Nref_cascode ref_diode vbn ref_middle vss nmos_lvt l=42n nfin=480 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ six halves of Nncascode2_1
Nref_diode_0 ref_diode ref_diode ref_top_0 vdd pmos_lvt l=84n nfin=96 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of two, wide for a low Vsg that leaves the cascode saturated
Rref_diode_0 vdd ref_top_0 {9.8k*res_scale} $ 73 mV at tt, so the feed follows the resistors
Nref_diode_1 ref_diode ref_diode ref_top_1 vdd pmos_lvt l=84n nfin=96 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of two, wide for a low Vsg that leaves the cascode saturated
Rref_diode_1 vdd ref_top_1 {9.8k*res_scale} $ 73 mV at tt, so the feed follows the resistors

* feed the sink diode
* The feed's drain sits on the sink diodes, so every mV of its Vsd comes out of vdd. The low density of the reference
* diodes and the sink diodes and the small drop on the resistors keep it at 0.19 V or more at 0.665 V, where its current
* no longer follows vdd.
Nfeed_0 sink_ref ref_diode feed_top_0 vdd pmos_lvt l=84n nfin=480 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ five times a reference diode
Rfeed_0 vdd feed_top_0 {1.96k*res_scale} $ the diode's over 5
Nfeed_1 sink_ref ref_diode feed_top_1 vdd pmos_lvt l=84n nfin=480 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ five times a reference diode
Rfeed_1 vdd feed_top_1 {1.96k*res_scale} $ the diode's over 5
Nsink_diode_0 sink_ref sink_ref sink_diode_foot_0 vss nmos_lvt l=84n nfin=120 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, low density for the feed's headroom
Rsink_diode_0 sink_diode_foot_0 vss {6k*res_scale} $ 0.11 V
Nsink_diode_1 sink_ref sink_ref sink_diode_foot_1 vss nmos_lvt l=84n nfin=120 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, low density for the feed's headroom
Rsink_diode_1 sink_diode_foot_1 vss {6k*res_scale} $ 0.11 V
Nsink_diode_2 sink_ref sink_ref sink_diode_foot_2 vss nmos_lvt l=84n nfin=120 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, low density for the feed's headroom
Rsink_diode_2 sink_diode_foot_2 vss {6k*res_scale} $ 0.11 V
Nsink_diode_3 sink_ref sink_ref sink_diode_foot_3 vss nmos_lvt l=84n nfin=120 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, low density for the feed's headroom
Rsink_diode_3 sink_diode_foot_3 vss {6k*res_scale} $ 0.11 V

* hold the sink off while disabled
* The pull-down sits on the diodes' low-impedance node, not behind the filter resistor, so its leakage in tracking
* moves I_sink by well under 0.1 uA.
Nsink_off sink_ref en_b vss vss nmos_lvt l=84n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ beats the feed's leakage with vbn at vss

* filter the sink gate
* The corner near 8 kHz takes the reference's noise off the sink. While hold is high the switch shorts the
* resistor, so the sink settles with the bias and the zero point is taken at its tracking current.
Rsink_filter sink_ref sink_gate {4meg*res_scale} $ the sinks' gate leakage drops under 1 mV across it
Csink_filter sink_gate vss {5p*cap_scale} $ small, so that at start-up the feed charges it within 50 ns
Nsink_bypass sink_ref hold sink_gate vss nmos_lvt l=21n nfin=32 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ a few ns with the filter capacitor

* sink
Nsink_0 out sink_gate sink_foot_0 vss nmos_lvt l=84n nfin=1160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, each ten times a diode
Rsink_0 sink_foot_0 vss {680*res_scale} $ a ninth of a diode's, so the sink follows the resistor ratio
Nsink_1 out sink_gate sink_foot_1 vss nmos_lvt l=84n nfin=1160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, each ten times a diode
Rsink_1 sink_foot_1 vss {680*res_scale} $ a ninth of a diode's, so the sink follows the resistor ratio
Nsink_2 out sink_gate sink_foot_2 vss nmos_lvt l=84n nfin=1160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, each ten times a diode
Rsink_2 sink_foot_2 vss {680*res_scale} $ a ninth of a diode's, so the sink follows the resistor ratio
Nsink_3 out sink_gate sink_foot_3 vss nmos_lvt l=84n nfin=1160 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, each ten times a diode
Rsink_3 sink_foot_3 vss {680*res_scale} $ a ninth of a diode's, so the sink follows the resistor ratio

* bias gm1
* gm1 turns on with the switch from out to isum. Otherwise it would wind vdrift up for the 15 to 30 us in which
* the correction does not yet reach isum.
Ngm_enable gm_supply track_p vdd vdd pmos_lvt l=21n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ carries only the tail
Ngm_ref_0 gm_middle vbn gm_ref_foot_0 vss nmos_lvt l=42n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nncore2_1
Rgm_ref_0 gm_ref_foot_0 vss {24.2k*res_scale} $ twenty times Rcore
Ngm_ref_1 gm_middle vbn gm_ref_foot_1 vss nmos_lvt l=42n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nncore2_1
Rgm_ref_1 gm_ref_foot_1 vss {24.2k*res_scale} $ twenty times Rcore
Ngm_ref_2 gm_middle vbn gm_ref_foot_2 vss nmos_lvt l=42n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nncore2_1
Rgm_ref_2 gm_ref_foot_2 vss {24.2k*res_scale} $ twenty times Rcore
Ngm_ref_3 gm_middle vbn gm_ref_foot_3 vss nmos_lvt l=42n nfin=20 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ half of Nncore2_1
Rgm_ref_3 gm_ref_foot_3 vss {24.2k*res_scale} $ twenty times Rcore
Ngm_cascode gm_diode vbn gm_middle vss nmos_lvt l=42n nfin=320 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ four halves of Nncascode2_1
Ngm_diode_0 gm_diode gm_diode gm_diode_top_0 vdd pmos_lvt l=84n nfin=420 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of two, at the tails' density
Rgm_diode_0 vdd gm_diode_top_0 {14k*res_scale} $ 70 mV, as much as the pair leaves the tails at 0.665 V and -40 C
Ngm_diode_1 gm_diode gm_diode gm_diode_top_1 vdd pmos_lvt l=84n nfin=420 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of two, at the tails' density
Rgm_diode_1 vdd gm_diode_top_1 {14k*res_scale} $ 70 mV, as much as the pair leaves the tails at 0.665 V and -40 C
Ngm_tail_0 gm_tail gm_diode gm_tail_top_0 vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, about 14 nA at tt
Rgm_tail_0 gm_supply gm_tail_top_0 {4.6meg*res_scale} $ 330 times a diode's, so the tail follows the resistor ratio
Ngm_tail_1 gm_tail gm_diode gm_tail_top_1 vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, about 14 nA at tt
Rgm_tail_1 gm_supply gm_tail_top_1 {4.6meg*res_scale} $ 330 times a diode's, so the tail follows the resistor ratio
Ngm_tail_2 gm_tail gm_diode gm_tail_top_2 vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, about 14 nA at tt
Rgm_tail_2 gm_supply gm_tail_top_2 {4.6meg*res_scale} $ 330 times a diode's, so the tail follows the resistor ratio
Ngm_tail_3 gm_tail gm_diode gm_tail_top_3 vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ one of four, about 14 nA at tt
Rgm_tail_3 gm_supply gm_tail_top_3 {4.6meg*res_scale} $ 330 times a diode's, so the tail follows the resistor ratio

* gm1 input pair
Ngm_ctrl_0 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion, four instances a side to average the offsets
Ngm_ctrl_1 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion, four instances a side to average the offsets
Ngm_ctrl_2 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion, four instances a side to average the offsets
Ngm_ctrl_3 gm_a vctrl gm_tail vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weak inversion, four instances a side to average the offsets
Ngm_mid_0 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side
Ngm_mid_1 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side
Ngm_mid_2 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side
Ngm_mid_3 gm_b vmid gm_tail vdd pmos_lvt l=84n nfin=1 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the vctrl side

* gm1 output mirrors
* vctrl above vmid takes gm_b's copy above gm_a's, so vdrift falls and the correction rises. The NMOS devices
* carry 0.12 V and the PMOS ones 60 mV on their resistors, which cuts each one's offset at gm1's input to a
* quarter to a third of its own. The PMOS side has less because it sets how high vdrift reaches.
Ngm_diode_a gm_a gm_a gm_foot_a vss nmos_lvt l=84n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ 8 fins for a low Vgs, which leaves the pair saturated at ss_hot
Rgm_diode_a gm_foot_a vss {3.6meg*res_scale} $ 0.12 V
Ngm_copy_a gm_c gm_a gm_foot_c vss nmos_lvt l=84n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Rgm_copy_a gm_foot_c vss {3.6meg*res_scale} $ 0.12 V
Ngm_diode_c gm_c gm_c gm_top_c vdd pmos_lvt l=84n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ turns gm_a's current into a source
Rgm_diode_c vdd gm_top_c {1.8meg*res_scale} $ 60 mV
Ngm_source vdrift gm_c gm_top_s vdd pmos_lvt l=84n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Rgm_source vdd gm_top_s {1.8meg*res_scale} $ 60 mV
Ngm_diode_b gm_b gm_b gm_foot_b vss nmos_lvt l=84n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the other diode
Rgm_diode_b gm_foot_b vss {3.6meg*res_scale} $ 0.12 V
Ngm_sink vdrift gm_b gm_foot_s vss nmos_lvt l=84n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ matches the diode
Rgm_sink gm_foot_s vss {3.6meg*res_scale} $ 0.12 V

* hold vdrift
Cdrift vdrift vdd {110p*cap_scale} $ to vdd, so a supply step leaves the source's Vsg unchanged, and sized for a crossover of 2 to 5 kHz
* Pull vdrift low while disabled, so that at start-up the source rushes up to its zero point instead of
* slewing down on the sink current. In tracking its gate at vdd sits above vdrift, and it leaks under a pA.
Nprecharge vss en vdrift vdd pmos_lvt l=21n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ brings C_drift to about 0.2 V within a us

* correction source
* The source's resistor bounds its current. Once vdrift is low the device falls into triode and the current
* stays near (vdd - isum) / R, about 2 mA at tt, so the net correction cannot pass about +1.3 mA there.
Ncorr_switch corr_supply en_b vdd vdd pmos_lvt l=21n nfin=512 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ off while vbn is down
Rcorr corr_supply corr_top {110*res_scale} $ sets the clamp and degenerates the source by 80 mV at tt
Ncorr out vdrift corr_top vdd pmos_lvt l=84n nfin=3000 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ wide, so vdrift's zero point lies within 30 mV of isum, 84 nm for output resistance

* switch out
* While hold is high, out is on vdrift, so the source is a diode that carries exactly the sink current and vdrift
* settles at the zero point whatever the mismatch.
Nzero_n out hold vdrift vss nmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ well under the source's 1/Gc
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
Cw_ref_diode ref_diode vss {wire_local*wire_scale*cap_scale}
Cw_ref_middle ref_middle vss {wire_local*wire_scale*cap_scale}
Cw_ref_foot_0 ref_foot_0 vss {wire_local*wire_scale*cap_scale}
Cw_ref_foot_1 ref_foot_1 vss {wire_local*wire_scale*cap_scale}
Cw_ref_foot_2 ref_foot_2 vss {wire_local*wire_scale*cap_scale}
Cw_ref_foot_3 ref_foot_3 vss {wire_local*wire_scale*cap_scale}
Cw_ref_foot_4 ref_foot_4 vss {wire_local*wire_scale*cap_scale}
Cw_ref_foot_5 ref_foot_5 vss {wire_local*wire_scale*cap_scale}
Cw_ref_top_0 ref_top_0 vss {wire_local*wire_scale*cap_scale}
Cw_ref_top_1 ref_top_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_ref sink_ref vss {wire_local*wire_scale*cap_scale}
Cw_feed_top_0 feed_top_0 vss {wire_local*wire_scale*cap_scale}
Cw_feed_top_1 feed_top_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_foot_0 sink_diode_foot_0 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_foot_1 sink_diode_foot_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_foot_2 sink_diode_foot_2 vss {wire_local*wire_scale*cap_scale}
Cw_sink_diode_foot_3 sink_diode_foot_3 vss {wire_local*wire_scale*cap_scale}
Cw_sink_gate sink_gate vss {wire_local*wire_scale*cap_scale}
Cw_out out vss {wire_local*wire_scale*cap_scale}
Cw_sink_foot_0 sink_foot_0 vss {wire_local*wire_scale*cap_scale}
Cw_sink_foot_1 sink_foot_1 vss {wire_local*wire_scale*cap_scale}
Cw_sink_foot_2 sink_foot_2 vss {wire_local*wire_scale*cap_scale}
Cw_sink_foot_3 sink_foot_3 vss {wire_local*wire_scale*cap_scale}
Cw_gm_supply gm_supply vss {wire_local*wire_scale*cap_scale}
Cw_track_p track_p vss {wire_local*wire_scale*cap_scale}
Cw_gm_diode gm_diode vss {wire_local*wire_scale*cap_scale}
Cw_gm_middle gm_middle vss {wire_local*wire_scale*cap_scale}
Cw_gm_ref_foot_0 gm_ref_foot_0 vss {wire_local*wire_scale*cap_scale}
Cw_gm_ref_foot_1 gm_ref_foot_1 vss {wire_local*wire_scale*cap_scale}
Cw_gm_ref_foot_2 gm_ref_foot_2 vss {wire_local*wire_scale*cap_scale}
Cw_gm_ref_foot_3 gm_ref_foot_3 vss {wire_local*wire_scale*cap_scale}
Cw_gm_diode_top_0 gm_diode_top_0 vss {wire_local*wire_scale*cap_scale}
Cw_gm_diode_top_1 gm_diode_top_1 vss {wire_local*wire_scale*cap_scale}
Cw_gm_tail gm_tail vss {wire_local*wire_scale*cap_scale}
Cw_gm_tail_top_0 gm_tail_top_0 vss {wire_local*wire_scale*cap_scale}
Cw_gm_tail_top_1 gm_tail_top_1 vss {wire_local*wire_scale*cap_scale}
Cw_gm_tail_top_2 gm_tail_top_2 vss {wire_local*wire_scale*cap_scale}
Cw_gm_tail_top_3 gm_tail_top_3 vss {wire_local*wire_scale*cap_scale}
Cw_gm_a gm_a vss {wire_local*wire_scale*cap_scale}
Cw_gm_b gm_b vss {wire_local*wire_scale*cap_scale}
Cw_gm_foot_a gm_foot_a vss {wire_local*wire_scale*cap_scale}
Cw_gm_c gm_c vss {wire_local*wire_scale*cap_scale}
Cw_gm_foot_c gm_foot_c vss {wire_local*wire_scale*cap_scale}
Cw_gm_top_c gm_top_c vss {wire_local*wire_scale*cap_scale}
Cw_gm_top_s gm_top_s vss {wire_local*wire_scale*cap_scale}
Cw_gm_foot_b gm_foot_b vss {wire_local*wire_scale*cap_scale}
Cw_gm_foot_s gm_foot_s vss {wire_local*wire_scale*cap_scale}
Cw_corr_supply corr_supply vss {wire_local*wire_scale*cap_scale}
Cw_corr_top corr_top vss {wire_local*wire_scale*cap_scale}
Cw_track_n track_n vss {wire_local*wire_scale*cap_scale}
.ends drift_tracker
