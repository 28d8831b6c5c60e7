* bias chain into a held isum
* Include this deck after the corner header and the cells.

* Tighten the tolerances, because the default reltol of 1e-3 leaves 0.1 % of noise on a swept isum, twice the
* sensitivity that is measured. A reltol of 1e-5 or less finds no operating point with the drift tracker in the
* deck, so 1e-4 leaves a fifth of the sensitivity at band 0 as noise.
.option reltol=1e-4 vntol=1e-9 abstol=1e-12

.param vctl=0.33 visum=0.37 isum_follow=0 supply_scale=1
.param band_level0=0 band_level1=0 band_level2=0 band_level3=0
.param vctl_step=0 band_step0=0 band_step1=0 band_step2=0 band_step3=0

* supplies and logic levels
Vdd vdd 0 {vdd*supply_scale}
Vpll_en_src pll_en_src 0 {vdd*supply_scale}
Rpll_en_src pll_en_src pll_en 1k
Vband0_src band0_src 0 {band_level0*vdd*supply_scale}
Vband0_step band0_step band0_src pwl(0 0 50n 0 50.05n {band_step0*vdd})
Rband0_src band0_step band0 1k
Vband1_src band1_src 0 {band_level1*vdd*supply_scale}
Vband1_step band1_step band1_src pwl(0 0 50n 0 50.05n {band_step1*vdd})
Rband1_src band1_step band1 1k
Vband2_src band2_src 0 {band_level2*vdd*supply_scale}
Vband2_step band2_step band2_src pwl(0 0 50n 0 50.05n {band_step2*vdd})
Rband2_src band2_step band2 1k
Vband3_src band3_src 0 {band_level3*vdd*supply_scale}
Vband3_step band3_step band3_src pwl(0 0 50n 0 50.05n {band_step3*vdd})
Rband3_src band3_step band3 1k

* control voltage and held isum
Vctl vctrl_src 0 {vctl} ac 1
Vctl_step vctrl_step vctrl_src pwl(0 0 50n 0 50.1n {vctl_step})
Rctl vctrl_step vctrl 100
* isum_follow moves the held isum with the supply (0.85 copies the replica's follower), while vctrl keeps its
* absolute value as the filter capacitors hold it in the loop.
Visum isum 0 {visum+isum_follow*vdd*(supply_scale-1)}
* Hsense gives the isum current as a voltage, 1 V per A, for the chain's noise.
Hsense isum_sense 0 Visum 1

* Nvbn_probe copies the 50-fin vbn reference at a fixed drain, to show how much of the sensitivity is vbn's own.
Vvbn_probe vbn_probe 0 0.28
Nvbn_probe vbn_probe vbn 0 0 nmos_lvt l=42n nfin=50 delvtrand={mismatch*agauss(0,vth_sigma,1)}

* bias chain
* Start the operating point from the vbn level, because at ff_cold a cold start lost it in some sweeps.
.nodeset v(vbn)=0.28
Xbias pll_en vbn vbn_pump vdd 0 bias_gen
Xvtoi vctrl vbn isum vdd 0 vtoi
Xband band0 band1 band2 band3 0 vbn isum vdd 0 band_dac

* window middle as vctrl_force gives it, 0.465 of the supply through about 500 kOhm and 5 pF
* The force itself is left out, because its switched-off amplifier leaves its output node on leakage alone, and
* no operating point converged with it at this deck's tolerances.
Vmid vmid_src 0 {0.465*vdd*supply_scale}
Rmid vmid_src vmid 500k
Cmid vmid 0 5p

* drift tracker in tracking, its correction into the held isum
* Ldrift holds vdrift at its zero point, moved with vdd by a supply step as C_drift to vdd moves it, for the
* operating points, and is open at the noise frequencies and over the steps' transients, so that vdrift rides on
* C_drift with gm1's output on it as in lock. The zero point comes first, from an operating point with drift_hold
* high and vdrift free (drift_forced=0, 1 TOhm in series).
.param drift_hold_level=0 drift_level=0.35 drift_forced=1
Vdrift_hold drift_hold_src 0 {drift_hold_level*vdd}
Rdrift_hold drift_hold_src drift_hold 1k
Vdrift vdrift_src 0 {drift_level+vdd*(supply_scale-1)}
Rdrift vdrift_src vdrift_held {1+1e12*(1-drift_forced)} noisy=0
Ldrift vdrift_held vdrift 1e6
Xdrift vctrl vmid drift_hold vbn isum vdrift vdd 0 drift_tracker

* wires between blocks
Cw_pll_en pll_en 0 {wire_between*wire_scale*cap_scale}
Cw_band0 band0 0 {wire_between*wire_scale*cap_scale}
Cw_band1 band1 0 {wire_between*wire_scale*cap_scale}
Cw_band2 band2 0 {wire_between*wire_scale*cap_scale}
Cw_band3 band3 0 {wire_between*wire_scale*cap_scale}
Cw_vbn vbn 0 {wire_between*wire_scale*cap_scale}
Cw_vbn_pump vbn_pump 0 {wire_between*wire_scale*cap_scale}
Cw_vctrl vctrl 0 {wire_between*wire_scale*cap_scale}
Cw_isum isum 0 {wire_between*wire_scale*cap_scale}
Cw_vmid vmid 0 {wire_between*wire_scale*cap_scale}
Cw_drift_hold drift_hold 0 {wire_between*wire_scale*cap_scale}
Cw_vdrift vdrift 0 {wire_between*wire_scale*cap_scale}

.control
set num_threads=1
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi

* take the tracker's zero point, then hold it
alterparam drift_hold_level=1
alterparam drift_forced=0
reset
op
let tracker_zero = v(vdrift)
echo tracker_zero $&tracker_zero
alterparam drift_hold_level=0
alterparam drift_forced=1
alterparam drift_level=$&tracker_zero

* input-referred noise at the middle tap and band 7
alterparam band_level0=1
alterparam band_level1=1
alterparam band_level2=1
reset
noise v(isum_sense) vctl dec 10 1k 100meg
setplot noise1
let chain_noise = vector(4)
let chain_noise[0] = inoise_spectrum[10]
let chain_noise[1] = inoise_spectrum[20]
let chain_noise[2] = inoise_spectrum[30]
let chain_noise[3] = inoise_spectrum[40]
echo chain_noise chain at 10k 100k 1meg 10meg: $&chain_noise

* split the chain's 1 MHz input noise by device, from a run that keeps each device's share
noise v(isum_sense) vctl dec 1 1meg 1meg 1
setplot noise3
let gain = onoise_spectrum / inoise_spectrum
let value = onoise_n.xvtoi.npass / gain
set term_pass = $&value
let value = onoise_n.xvtoi.nout / gain
set term_out = $&value
let value = onoise_r.xvtoi.rsense / gain
set term_rsense = $&value
let value = onoise_n.xvtoi.nin / gain
set term_input = $&value
let value = onoise_n.xvtoi.nfb / gain
set term_feedback = $&value
let value = onoise_n.xvtoi.nload / gain
set term_load = $&value
let value = onoise_n.xvtoi.nload_out / gain
set term_load_out = $&value
let value = onoise_n.xband.nunit_3_0 / gain
set term_unit = $&value
let value = onoise_r.xband.rfilter / gain
set term_filter = $&value
* add the diode's ten instances in power, because the shares are amplitudes
let value = sqrt(onoise_n.xbias.nncore1_1^2 + onoise_n.xbias.nncore1_2^2 + onoise_n.xbias.nncore1_3^2 + onoise_n.xbias.nncore1_4^2 + onoise_n.xbias.nncore1_5^2 + onoise_n.xbias.nncore1_6^2 + onoise_n.xbias.nncore1_7^2 + onoise_n.xbias.nncore1_8^2 + onoise_n.xbias.nncore1_9^2 + onoise_n.xbias.nncore1_10^2) / gain
set term_vbn_diode = $&value
echo chain_noise_terms 1meg pass=$term_pass out=$term_out rsense=$term_rsense input=$term_input feedback=$term_feedback load=$term_load load_out=$term_load_out unit=$term_unit filter=$term_filter vbn_diode=$term_vbn_diode

* print isum, its supply sensitivity and the chain's own current at each point
* Each case is a DC sweep over vctrl rather than a fresh operating point at each tap, because at ss_cold the
* operating point alone does not converge at 0.45 V while the sweep reaches it. Points 0, 13 and 25 are the taps.
foreach follow 0 0.85
  foreach held 0.32 0.37 0.43
    foreach band 0 7 15
      alterparam isum_follow=$follow
      alterparam visum=$held
      alterparam band_level0=0
      alterparam band_level1=0
      alterparam band_level2=0
      alterparam band_level3=0
      if $band = 7
        alterparam band_level0=1
        alterparam band_level1=1
        alterparam band_level2=1
      end
      if $band = 15
        alterparam band_level0=1
        alterparam band_level1=1
        alterparam band_level2=1
        alterparam band_level3=1
      end
      alterparam supply_scale=1
      reset
      dc vctl 0.20 0.45 0.01
      let value = i(visum)[0]
      set isum_low = $&value
      let value = -i(vdd)[0] - i(visum)[0]
      set chain_low = $&value
      let value = v(xvtoi.vgate)[0]
      set vgate_low = $&value
      let value = i(visum)[13]
      set isum_mid = $&value
      let value = -i(vdd)[13] - i(visum)[13]
      set chain_mid = $&value
      let value = v(xvtoi.vgate)[13]
      set vgate_mid = $&value
      let value = i(visum)[25]
      set isum_high = $&value
      let value = -i(vdd)[25] - i(visum)[25]
      set chain_high = $&value
      let value = v(xvtoi.vgate)[25]
      set vgate_high = $&value
      alterparam supply_scale=1.01
      reset
      dc vctl 0.20 0.45 0.01
      let value = (i(visum)[0] / $isum_low - 1) / 0.01
      echo chain_point follow=$follow isum_v=$held band=$band vctrl=0.20 isum=$isum_low sensitivity=$&value chain=$chain_low vgate=$vgate_low
      let value = (i(visum)[13] / $isum_mid - 1) / 0.01
      echo chain_point follow=$follow isum_v=$held band=$band vctrl=0.33 isum=$isum_mid sensitivity=$&value chain=$chain_mid vgate=$vgate_mid
      let value = (i(visum)[25] / $isum_high - 1) / 0.01
      echo chain_point follow=$follow isum_v=$held band=$band vctrl=0.45 isum=$isum_high sensitivity=$&value chain=$chain_high vgate=$vgate_high
    end
  end
end

* print the vbn reference current and its supply sensitivity
alterparam isum_follow=0
alterparam visum=0.37
alterparam supply_scale=1
reset
op
let value = -i(vvbn_probe)
set reference_nominal = $&value
alterparam supply_scale=1.01
reset
op
let value = (-i(vvbn_probe) / $reference_nominal - 1) / 0.01
echo chain_reference vbn_ua=$reference_nominal sensitivity=$&value

* sweep vctrl beyond the window at band 15
alterparam isum_follow=0
alterparam visum=0.37
alterparam supply_scale=1
alterparam band_level0=1
alterparam band_level1=1
alterparam band_level2=1
alterparam band_level3=1
reset
dc vctl 0.10 0.55 0.01
let isum_sweep = i(visum)
let slope = deriv(isum_sweep)
let slope_min = vecmin(slope)
let slope_max = vecmax(slope)
meas dc slope_window_min min slope from=0.2 to=0.45
meas dc slope_window_max max slope from=0.2 to=0.45
echo chain_sweep slope_min=$&slope_min slope_max=$&slope_max window_min=$&slope_window_min window_max=$&slope_window_max
print isum_sweep

* step vctrl by 10 mV and the band from 7 to 8 at the middle tap
alterparam vctl=0.33
alterparam visum=0.37
alterparam supply_scale=1
alterparam band_level0=1
alterparam band_level1=1
alterparam band_level2=1
alterparam band_level3=0
alterparam vctl_step=0.01
reset
tran 20p 150n
meas tran before find i(visum) at=49n
meas tran after find i(visum) at=149n
meas tran peak max i(visum) from=50n to=149n
meas tran settle when i(visum)=after*0.99+before*0.01 cross=last
let overshoot = (peak - after) / (after - before) * 100
let settle_ns = (settle - 50n) * 1e9
echo chain_step vctrl overshoot_pct=$&overshoot settle_ns=$&settle_ns
alterparam vctl_step=0
alterparam band_step0=-1
alterparam band_step1=-1
alterparam band_step2=-1
alterparam band_step3=1
reset
tran 20p 150n
meas tran before find i(visum) at=49n
meas tran after find i(visum) at=149n
meas tran peak max i(visum) from=50n to=149n
meas tran dip min i(visum) from=50n to=149n
meas tran settle when i(visum)=after*0.99+before*0.01 cross=last
let ratio = after / before
let peak_ua = peak * 1e6
let dip_ua = dip * 1e6
let settle_ns = (settle - 50n) * 1e9
echo chain_step band ratio=$&ratio peak_ua=$&peak_ua dip_ua=$&dip_ua settle_ns=$&settle_ns
echo run_complete
.endc
