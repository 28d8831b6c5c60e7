* clock buffer duty cycle
.param rsource=2.8k

* Let the time step follow the charge of the 2 fF coupling and the 0.15 fF wires. With the default chgtol
* of 10 fC the step stays at its largest and the duty wanders by 0.1 % from one period to the next.
.option chgtol=1e-16 trtol=1

Vdd vdd 0 {vdd}

* ring nodes through their own output resistance
* The testbench adds Bclkp and Bclkn, which repeat one recorded period of the ring.
Rclkp clkp_src clkp {rsource}
Rclkn clkn_src clkn {rsource}

* clock buffer into the serializer
Xbuffer_clk clkp clkn clk_out vdd 0 buffer
Cserializer clk_out 0 20f

* wires between blocks
Cw_clkp clkp 0 {wire_between*wire_scale*cap_scale}
Cw_clkn clkn 0 {wire_between*wire_scale*cap_scale}
Cw_clk_out clk_out 0 {wire_between*wire_scale*cap_scale}
