"""Ring oscillator runs"""

from spice_run import SimulationError, run
from stimulus import static_inputs, wire_loads


class Oscillator:
    """Ring frequency at given band and control voltage, from the transistor oscillator with its bias."""

    def __init__(self, corner):
        self.corner = corner
        self.runs = 0

    def measure(self, points):
        """Frequencies at (band, vctrl) or (band, vctrl, supply scale) points."""
        vdd = self.corner.vdd
        inputs = {"pll_en": 1, "div_rst": 0}
        bands = [f"Vband{bit}_src band{bit}_src 0 {{band_level{bit}}}\nRband{bit}_src band{bit}_src band{bit} 1k\n"
                 f"Cband{bit}_wire band{bit} 0 {{wire_between*wire_scale*cap_scale}}" for bit in range(4)]
        body = ["Vdd vdd 0 {vdd*supply_scale}", static_inputs(inputs, vdd), *bands,
                ".param vctl=0.3 supply_scale=1 band_level0=0 band_level1=0 band_level2=0 band_level3=0",
                "Vctl vctrl_src 0 {vctl}",
                "Rctl vctrl_src vctrl 100",
                "Xbias pll_en vbn vbn_pump vdd 0 bias_gen",

                # oscillator, loaded as in the loop up to the first divider
                "Xvtoi vctrl vbn isum vdd 0 vtoi",
                "Xband band0 band1 band2 band3 vbn isum vdd 0 band_dac",
                "Xreplica isum pll_en vtail vbp vdd 0 replica_bias",
                "Xring vtail vbp clkp clkn divp divn vdd 0 ring",
                "Xbuffer_clk clkp clkn clk_out vdd 0 buffer",
                "Xbuffer_div divp divn divclk vdd 0 buffer",
                "Xdiv2 divclk div_rst half vdd 0 div2_tspc",
                *wire_loads(("vbn", "vctrl", "isum", "vtail", "vbp", "clkp", "clkn", "divp", "divn", "divclk", "half")),
                "Cserializer clk_out 0 20f",
                "Cprog_div_clock half 0 2.2f",
                # start the ring off balance, with the divider clocks low so that the TSPC stage has an operating point
                f".ic v(clkp)={vdd} v(clkn)={0.5 * vdd} v(divclk)=0 v(half)=0"]
        control = []
        for index, point in enumerate(points):
            band, vctrl, supply = (*point, 1.0)[:3]
            control.append(f"alterparam vctl={vctrl:.6f}")
            control.append(f"alterparam supply_scale={supply:.4f}")
            for bit in range(4):
                control.append(f"alterparam band_level{bit}={vdd if (band >> bit) & 1 else 0}")
            control += ["reset",
                        "tran 2p 5.5n",
                        "meas tran t_start when v(clkp)=v(clkn) rise=4",
                        "meas tran t_stop when v(clkp)=v(clkn) rise=10",
                        f"echo oscillator_point {index} $&t_start $&t_stop"]
        self.runs += 1
        log, _, _ = run(self.corner, f"oscillator_{self.runs}", "oscillator tuning", "\n".join(body), "\n".join(control),
                        solver="sparse")
        results = {}
        for line in log.splitlines():
            if line.startswith("oscillator_point"):
                _, index, start, stop = line.split()
                start, stop = float(start), float(stop)
                if not 0 < start < stop:
                    raise SimulationError(f"oscillator point {index}: edges {start} and {stop} make no period")
                results[int(index)] = 6 / (stop - start)
        if len(results) != len(points):
            raise SimulationError(f"oscillator run gave {len(results)} of {len(points)} points")
        return [results[index] for index in range(len(points))]
