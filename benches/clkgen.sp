* Etamir clkgen: bank handover and grounding gaps over temperature, supply and duty

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The clock generator has its own AVDD source, so its current is read alone.
.param avdd_level={vdd} width=24n
VAVDD AVDD  0 {avdd_level}
VCG   AVDDC 0 {avdd_level}
VDVDD DVDD  0 {dvdd}

* ----------------------------------------------------------------------------
* Clock and power-down through the level shifters
* ----------------------------------------------------------------------------
* width + 1 ns is the high time at half swing: 19n, 24n and 29n give 40, 50
* and 60% duty.
VCLK CLKS 0   pulse(0 {dvdd} 0 1n 1n {width} 50n)
RCLK CLKS CLK 100
CCLK CLK  0   20f
XLCK DVDD AVDD 0 CLK CLKA etamir_levelup

VPD  PDS  0   {dvdd}
RPD  PDS  PD  100
XLPD DVDD AVDD 0 PD PDNA etamir_levelup

XCG AVDDC 0 CLKA PDNA PHIA PHIB GNDA GNDB EN ENB etamir_clkgen

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The switched resistor at code 64, with node A held near 0.5 V by CB and a
* 1 kOhm source, so every switch gate sees its real bias.
VC0 CODE0 0   0
VC6 CODE6 0   {dvdd}
VHF HALF  0   {dvdd}
VA  AS    0   0.5
RA  AS    A   1k
XCB A     0   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=4 mult=4
XSC A 0 PHIA PHIB GNDA GNDB CODE0 CODE0 CODE0 CODE0 CODE0 CODE0 CODE6 HALF
+   etamir_scres

* power-down gates across the core
CEN EN  0 0.2p
CEB ENB 0 0.2p

.control
save v(AVDD) v(PHIA) v(PHIB) v(GNDA) v(GNDB) i(VCG)

* Cases 1 and 2 are 27 C at the corner's supply with 40% and 60% duty, cases
* 3 to 6 the four corners of temperature and AVDD at 50%.
set temperatures = ( 27  27  -40  -40  105  105  )
set supplies     = ( 0   0   1.62 1.98 1.62 1.98 )
set widths       = ( 19n 29n 24n  24n  24n  24n  )
set duties       = ( 40  60  50   50   50   50   )

let case = 0
while case < 6
  let case = case + 1
  set k = "$&case"
  alterparam width = $widths[$k]
  if $supplies[$k] > 0
    alterparam avdd_level = $supplies[$k]
  end
  reset
  option temp = $temperatures[$k]
  tran 10p 300n 0 20p

  * series phases, each bank joining for the first time after 200 ns
  meas tran a_on  when v(PHIA)=0.45 rise=1 td=200n
  let start = a_on - 10n
  meas tran b_off when v(PHIB)=1.0  fall=1 td=$&start
  meas tran b_on  when v(PHIB)=0.45 rise=1 td=200n
  let start = b_on - 10n
  meas tran a_off when v(PHIA)=1.0  fall=1 td=$&start

  * grounding phases around each series phase
  let start = a_on - 20n
  meas tran ga_fall when v(GNDA)=0.5 fall=1 td=$&start
  meas tran ga_rise when v(GNDA)=0.5 rise=1 td=$&a_off
  let start = b_on - 20n
  meas tran gb_fall when v(GNDB)=0.5 fall=1 td=$&start
  meas tran gb_rise when v(GNDB)=0.5 rise=1 td=$&b_off

  * one period of each bank
  meas tran icell  avg  i(VCG)  from=200n to=300n
  meas tran supply find v(AVDD) at=200n

  let handover_ab_ns = 1e9 * (b_on - a_off)
  let handover_ba_ns = 1e9 * (a_on - b_off)
  let gap_a_open_ns  = 1e9 * (a_on - ga_fall)
  let gap_a_close_ns = 1e9 * (ga_rise - a_off)
  let gap_b_open_ns  = 1e9 * (b_on - gb_fall)
  let gap_b_close_ns = 1e9 * (gb_rise - b_off)
  let iavdd_ua       = -1e6 * icell
  echo "condition $temperatures[$k] C, AVDD $&supply V, CLK duty $duties[$k]%"
  echo "handover_ab_ns = $&handover_ab_ns"
  echo "handover_ba_ns = $&handover_ba_ns"
  echo "gap_a_open_ns = $&gap_a_open_ns"
  echo "gap_a_close_ns = $&gap_a_close_ns"
  echo "gap_b_open_ns = $&gap_b_open_ns"
  echo "gap_b_close_ns = $&gap_b_close_ns"
  echo "iavdd_ua = $&iavdd_ua"

  * Handovers are kept as control variables, since vectors stay with the
  * run that made them.
  if $k = 1
    set ab_40 = "$&handover_ab_ns"
    set ba_40 = "$&handover_ba_ns"
  end
  if $k = 2
    let shift = abs(handover_ab_ns - $ab_40)
    if abs(handover_ba_ns - $ba_40) > shift
      let shift = abs(handover_ba_ns - $ba_40)
    end
    * Rounded to 0.1 ps, because the shift is at the simulator's resolution and
    * would otherwise print as a number without its unit's prefix.
    let shift = floor(1e4 * shift + 0.5) / 1e4
    echo "duty_handover_shift_ns = $&shift"
  end
  if $k = 3
    set low  = "$&handover_ab_ns"
    set high = "$&handover_ab_ns"
  end
  if $k > 2
    if handover_ab_ns < $low
      set low = "$&handover_ab_ns"
    end
    if handover_ba_ns < $low
      set low = "$&handover_ba_ns"
    end
    if handover_ab_ns > $high
      set high = "$&handover_ab_ns"
    end
    if handover_ba_ns > $high
      set high = "$&handover_ba_ns"
    end
  end
end

* spread of both handovers over the four corners of temperature and AVDD
let handover_drift_ns = $high - $low
echo "handover_drift_ns = $&handover_drift_ns"
.endc
.end
