* ring loop gain

* ring opened between the fourth stage and the first
* This subcircuit must come ahead of the include, because ngspice keeps the first definition of a subcircuit and
* oscillator.sp includes the closed ring. The control block reads nodes that only this ring has.
.subckt ring vtail vbp clkp clkn divp divn vdd vss

* four stages, the first driven at the break
Xstage1 break_p break_n s1p s1n vtail vbp vdd vss delay_cell
Xstage2 s1p s1n divp divn vtail vbp vdd vss delay_cell
Xstage3 divp divn s3p s3n vtail vbp vdd vss delay_cell
Xstage4 s3p s3n clkn clkp vtail vbp vdd vss delay_cell

* wires between stages
Cw_s1p s1p vss {wire_between*wire_scale*cap_scale}
Cw_s1n s1n vss {wire_between*wire_scale*cap_scale}
Cw_s3p s3p vss {wire_between*wire_scale*cap_scale}
Cw_s3n s3n vss {wire_between*wire_scale*cap_scale}

* first stage's input load, kept on the fourth stage's outputs
* The dummy's outputs carry a second stage's input and wire, as the first stage's outputs do.
Xdummy clkp clkn dummy_p dummy_n vtail vbp vdd vss delay_cell
Xdummy_load dummy_p dummy_n dummy_load_p dummy_load_n vtail vbp vdd vss delay_cell
Cw_dummy_p dummy_p vss {wire_between*wire_scale*cap_scale}
Cw_dummy_n dummy_n vss {wire_between*wire_scale*cap_scale}

* break, closed at DC and open over the sweep
* The inductors close the ring for the operating point, so every node sits at the closed ring's balanced point.
* From the sweep's 1 MHz up they are open, and the capacitors tie the first stage's inputs to the source.
Lbreak_p clkp break_p 1k
Lbreak_n clkn break_n 1k
Cdrive_p drive_p break_p 1
Cdrive_n drive_n break_n 1
Vdrive_p drive_p vss dc 0 ac 0.5
Vdrive_n drive_n vss dc 0 ac 0.5 180
.ends

.include oscillator.sp
