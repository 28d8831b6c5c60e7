* replica amplifier tail

* ring stages, each biased on its own at its balanced point
* This subcircuit must come ahead of the include, because ngspice keeps the first definition of a subcircuit.
* With mismatch the closed ring's balanced point is the equilibrium of a loop gain near a thousand, which no
* solver found at some seeds (ss_cold, band 15, low tap), and the ring opened after its fourth stage failed at
* others. Each stage instead takes the common level of its own outputs at both inputs. Every tail still sits on
* vtail and every load on vbp, and the amplifier's inputs sit at sense whichever state the ring is in.
.subckt ring vtail vbp clkp clkn divp divn vdd vss
Xstage1 common1 common1 s1p s1n vtail vbp vdd vss delay_cell
Xstage2 common2 common2 divp divn vtail vbp vdd vss delay_cell
Xstage3 common3 common3 s3p s3n vtail vbp vdd vss delay_cell
Xstage4 common4 common4 clkn clkp vtail vbp vdd vss delay_cell
Rcommon1_p s1p common1 1meg
Rcommon1_n s1n common1 1meg
Rcommon2_p divp common2 1meg
Rcommon2_n divn common2 1meg
Rcommon3_p s3p common3 1meg
Rcommon3_n s3n common3 1meg
Rcommon4_p clkn common4 1meg
Rcommon4_n clkp common4 1meg
Cw_s1p s1p vss {wire_between*wire_scale*cap_scale}
Cw_s1n s1n vss {wire_between*wire_scale*cap_scale}
Cw_s3p s3p vss {wire_between*wire_scale*cap_scale}
Cw_s3n s3n vss {wire_between*wire_scale*cap_scale}
.ends

* whole oscillator with its bias chain, read at its operating points only
.include oscillator.sp
