# Bias chain cascodes run out of headroom at ss_hot

## Cause
The first build of the unit-current vtoi and band_dac biased every cascode gate from a fixed drop below vdd (a vbn copy through 10 kOhm and a PMOS diode), with the same circuit in both blocks so that the pass device and the unit copies see the same Vsd. At ss_hot and with isum held at 0.43 V, only 0.235 V is left between vdd and isum for the mirror device and its cascode. At 125 C the lvt PMOS keeps little output resistance at the 0.1 V or so that each device gets, and a longer channel does not help, because the loss comes from drain saturation rather than from channel length modulation. isum then moved by 0.159 %/% of vdd with isum held at 0.43 V (band 0, vctrl 0.20 V), and by 0.136 %/% with isum following 0.85 of the supply step at vctrl 0.45 V, where the vtoi cascode is squeezed. ff_hot reached 0.055 %/%, and the other corners stayed within 0.04 %/%.

## Fix
The mirror drains are now regulated. In each block an NMOS-pair amplifier compares the drain of the always-on mirror (drain_pass in vtoi, drain_base in band_dac) with the drop below vdd and drives the cascode gates through an NMOS follower, so the mirror keeps its Vsd however little is left for the cascode. The follower keeps the amplifier output below vdd at ss_cold. The band groups take the regulated gate through their switches, and they follow the base group because they run at the same density into the same isum. isum now moves by at most 0.11 % between 0.32 and 0.43 V (ss_hot, band 15), where the plain cascodes moved it by up to 1.26 %, and the worst supply sensitivity fell to 0.060 %/% at ss_hot and 0.039 %/% at ff_hot.

The ss_hot figure still misses 0.05 %/%. Most of what remains is vbn itself: a 50-fin copy of the vbn reference moves 0.078 %/% of vdd at ss_hot, and I_f carries that into isum in proportion to its share of the unit, which is largest at the low tap. A smaller part is the vtoi amplifier's supply rejection. Both blocks' own drain regulation contributes almost nothing.

## Runs
`bench/oscillator/bias_chain.sp` at ss_hot, with the plain cascodes at commit 479e688 (one operating point per tap) and with the regulated drains at commit f18fec0 (a DC sweep over vctrl per case). The other four corners were run with the same deck at both commits.
