* ring
.subckt ring vtail vbp clkp clkn divp divn vdd vss

* four stages, last one crossed
Xstage1 clkp clkn s1p s1n vtail vbp vdd vss delay_cell
Xstage2 s1p s1n divp divn vtail vbp vdd vss delay_cell
Xstage3 divp divn s3p s3n vtail vbp vdd vss delay_cell
Xstage4 s3p s3n clkn clkp vtail vbp vdd vss delay_cell

* wires between stages
Cw_s1p s1p vss {wire_between*wire_scale*cap_scale}
Cw_s1n s1n vss {wire_between*wire_scale*cap_scale}
Cw_s3p s3p vss {wire_between*wire_scale*cap_scale}
Cw_s3n s3n vss {wire_between*wire_scale*cap_scale}
.ends
