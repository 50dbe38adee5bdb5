* Etamir phase: phi1 width and gaps over temperature and supply

* CLK enters through the level shifter as in the core. phi1 error is its
* width at half swing less the CLK pin's high time; gap1 runs from phi1
* falling to phi2 rising, gap2 from phi2 falling to phi1 rising.
.param avdd_level={vdd}
VAVDD AVDD 0 {avdd_level}
VDVDD DVDD 0 {dvdd}
VCLK CLKS 0 pulse(0 {dvdd} 0 1n 1n 24n 50n)
RCLK CLKS CLK 100
CCLK CLK  0   20f
XLCK DVDD AVDD 0 CLK CLKA etamir_levelup
XCG AVDD 0 CLKA AVDD PHI1 PHI2 EN ENB etamir_clkgen
CP1 PHI1 0 10f
CP2 PHI2 0 10f

.control
save v(CLK) v(PHI1) v(PHI2) v(DVDD) v(AVDD)
foreach temperature -40 105
  foreach supply 1.62 1.98
    alterparam avdd_level = $supply
    reset
    option temp = $temperature
    tran 10p 260n
    meas tran dlevel find v(DVDD) at=100n
    meas tran alevel find v(AVDD) at=100n
    let dhalf = 0.5 * dlevel
    let ahalf = 0.5 * alevel
    meas tran clk_rise when v(CLK)=$&dhalf rise=4
    meas tran clk_fall when v(CLK)=$&dhalf fall=4
    meas tran p1_rise when v(PHI1)=$&ahalf rise=4
    meas tran p1_fall when v(PHI1)=$&ahalf fall=4
    meas tran p2_rise when v(PHI2)=$&ahalf rise=4
    meas tran p2_fall when v(PHI2)=$&ahalf fall=4
    let phi1_error_ns = 1e9 * ((p1_fall - p1_rise) - (clk_fall - clk_rise))
    let gap1_ns = 1e9 * (p2_rise - p1_fall)
    let gap2_ns = 1e9 * (p1_rise - p2_fall)
    echo "phi1_error_ns = $&phi1_error_ns"
    echo "gap1_ns = $&gap1_ns"
    echo "gap2_ns = $&gap2_ns"
    echo "condition $temperature C, AVDD $supply V"
  end
end
.endc
.end
