comparator trip points at plus and minus vrefp/4, found by bisection to 0.1 mV

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference pin, 25 ohm and 100 nF
vref_src vref_pin 0 1.0
rref vref_pin vrefp 25
cref vrefp 0 100n

* vcm from the bias block
vcm_src vcm_pin 0 {vdd/2}
rcm vcm_pin vcm 5k
ccm vcm 0 2p

* phases at avdd, 100 ohm and 1 ns edges, 2 ns non-overlap, ph2e 1 ns ahead of cres and cin.
* two residue samples, then two input samples, one decision after each.
.param tclk={1/6meg}
.param width={tclk/2-4n}
vph1 ph1_pin 0 pulse(0 {vdd} 1n 1n 1n {width} {tclk})
vph1b ph1b_pin 0 pulse({vdd} 0 1n 1n 1n {width} {tclk})
vph2e ph2e_pin 0 pulse(0 {vdd} {tclk/2+1n} 1n 1n {width-1n} {tclk})
vph2eb ph2eb_pin 0 pulse({vdd} 0 {tclk/2+1n} 1n 1n {width-1n} {tclk})
vcres cres_pin 0 pulse(0 {vdd} {tclk/2+1n} 1n 1n {width} {tclk} 2)
vcresb cresb_pin 0 pulse({vdd} 0 {tclk/2+1n} 1n 1n {width} {tclk} 2)
vcin cin_pin 0 pulse(0 {vdd} {2.5*tclk+1n} 1n 1n {width} {tclk} 2)
vcinb cinb_pin 0 pulse({vdd} 0 {2.5*tclk+1n} 1n 1n {width} {tclk} 2)
rph1 ph1_pin ph1 100
rph1b ph1b_pin ph1b 100
rph2e ph2e_pin ph2e 100
rph2eb ph2eb_pin ph2eb 100
rcres cres_pin cres 100
rcresb cresb_pin cresb 100
rcin cin_pin cin 100
rcinb cinb_pin cinb 100

* residue from the ota near +vrefp/4, input near -vrefp/4 at a common mode 0.2 v high
.param residue_diff=0.25 input_diff=-0.25
vres_p res_p_pin 0 {vdd/2+residue_diff/2}
vres_n res_n_pin 0 {vdd/2-residue_diff/2}
rres_p res_p_pin vres_p 500
rres_n res_n_pin vres_n 500
vin_p in_p_pin 0 {vdd/2+0.2+input_diff/2}
vin_n in_n_pin 0 {vdd/2+0.2-input_diff/2}
rin_p in_p_pin vin_p 100
rin_n in_n_pin vin_n 100

* high and low comparators, the low one with its inputs swapped
xhi avdd 0 vin_p vin_n vres_p vres_n vrefp vcm out_hi outb_hi ph1 ph1b ph2e ph2eb cin cinb cres cresb comparator
xlo avdd 0 vin_n vin_p vres_n vres_p vrefp vcm out_lo outb_lo ph1 ph1b ph2e ph2eb cin cinb cres cresb comparator
xdown_hi avdd 0 dvdd 0 out_hi hi level_shifter_down
xdown_lo avdd 0 dvdd 0 out_lo lo level_shifter_down
cbridge_hi hi 0 5f
cbridge_lo lo 0 5f

* the high decision is read late in cycle 2, the low one in the phase 1 of cycle 4
.csparam tend={4*tclk+80n}
.csparam hi_from={2*tclk+50n}
.csparam hi_to={3*tclk-5n}
.csparam lo_from={4*tclk+50n}
.csparam logic_half={dvdd/2}
.csparam vdd_value={vdd}
.option rshunt=1e12
.save v(hi) v(lo) v(vrefp) i(vavdd)

.control
* both searches share each run, 11 halvings of 160 mV
set hi_low = 0.17
set hi_high = 0.33
set lo_low = -0.33
set lo_high = -0.17
repeat 11
  let hi_trial = ($hi_low + $hi_high) / 2
  let lo_trial = ($lo_low + $lo_high) / 2
  set hi_text = "$&hi_trial"
  set lo_text = "$&lo_trial"
  alterparam residue_diff = $hi_text
  alterparam input_diff = $lo_text
  reset
  tran 0.5n $&tend 0 1n
  let hi_window = (time gt hi_from) * (time lt hi_to)
  let lo_window = time gt lo_from
  let hi_state = vecmax(v(hi) * hi_window)
  let lo_state = vecmax(v(lo) * lo_window)
  if hi_state > logic_half
    set hi_high = $hi_text
  else
    set hi_low = $hi_text
  end
  if lo_state > logic_half
    set lo_low = $lo_text
  else
    set lo_high = $lo_text
  end
end

* trip points, and the supply current of the last run
let reference = mean(v(vrefp))
let threshold_hi_mv = 500 * ($hi_low + $hi_high)
let threshold_lo_mv = 500 * ($lo_low + $lo_high)
let error_hi = abs(threshold_hi_mv - 250 * reference)
let error_lo = abs(threshold_lo_mv + 250 * reference)
let threshold_error_mv = error_hi
if error_lo > error_hi
  let threshold_error_mv = error_lo
end
* time-weighted, because the time points crowd at the edges
meas tran supply_current avg i(vavdd)
let power_uw = -1e6 * supply_current * $&vdd_value
echo "vref_v = $&reference"
echo "threshold_hi_mv = $&threshold_hi_mv"
echo "threshold_lo_mv = $&threshold_lo_mv"
echo "threshold_error_mv = $&threshold_error_mv"
echo "power_uw = $&power_uw"
.endc
.end
