comparator trip points on the residue path, both comparators, by bisection to 0.08 mV

.include spice/comparator.spice
.include spice/level_shifter_down.spice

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

* phases at avdd, 100 ohm and 1 ns edges, 2 ns non-overlap, ph2e 1 ns ahead of cres.
* two residue samples, one decision after each, the input switches held open
.param tclk={1/6meg}
.param width={tclk/2-4n}
vph1 ph1_pin 0 pulse(0 {vdd} 1n 1n 1n {width} {tclk})
vph1b ph1b_pin 0 pulse({vdd} 0 1n 1n 1n {width} {tclk})
vph2e ph2e_pin 0 pulse(0 {vdd} {tclk/2+1n} 1n 1n {width-1n} {tclk})
vph2eb ph2eb_pin 0 pulse({vdd} 0 {tclk/2+1n} 1n 1n {width-1n} {tclk})
vcres cres_pin 0 pulse(0 {vdd} {tclk/2+1n} 1n 1n {width} {tclk} 2)
vcresb cresb_pin 0 pulse({vdd} 0 {tclk/2+1n} 1n 1n {width} {tclk} 2)
rph1 ph1_pin ph1 100
rph1b ph1b_pin ph1b 100
rph2e ph2e_pin ph2e 100
rph2eb ph2eb_pin ph2eb 100
rcres cres_pin cres 100
rcresb cresb_pin cresb 100
vcin cin 0 0
vcinb cinb 0 {vdd}

* each comparator has its own residue source, 500 ohm a side as the ota output
.param residue_hi=0.25 residue_lo=-0.25
vhi_p hi_p_pin 0 {vdd/2+residue_hi/2}
vhi_n hi_n_pin 0 {vdd/2-residue_hi/2}
rhi_p hi_p_pin res_hi_p 500
rhi_n hi_n_pin res_hi_n 500
vlo_p lo_p_pin 0 {vdd/2+residue_lo/2}
vlo_n lo_n_pin 0 {vdd/2-residue_lo/2}
rlo_p lo_p_pin res_lo_p 500
rlo_n lo_n_pin res_lo_n 500
vin_cm in_cm 0 {vdd/2}

* high and low comparators, the low one with its inputs swapped
xhi avdd 0 in_cm in_cm res_hi_p res_hi_n vrefp vcm out_hi outb_hi ph1 ph1b ph2e ph2eb cin cinb cres cresb comparator
xlo avdd 0 in_cm in_cm res_lo_n res_lo_p vrefp vcm out_lo outb_lo ph1 ph1b ph2e ph2eb cin cinb cres cresb comparator
xdown_hi avdd 0 dvdd 0 out_hi hi level_shifter_down
xdown_lo avdd 0 dvdd 0 out_lo lo level_shifter_down
cbridge_hi hi 0 5f
cbridge_lo lo 0 5f

* the decision on the second residue is read late in phase 1 of cycle 2, where the latch
* holds it, and the run stops there
.csparam tend={2*tclk+80n}
.csparam read_from={2*tclk+50n}
.csparam logic_half={dvdd/2}
* trapezoidal integration gives the same bisection intervals in half the time
.option rshunt=1e12 method=trap
.save v(hi) v(lo)

.control
* both searches share each run, 14 halvings of 1.28 V, wide enough for a threshold far off
set hi_low = 0
set hi_high = 1.28
set lo_low = -1.28
set lo_high = 0
repeat 14
  let hi_trial = ($hi_low + $hi_high) / 2
  let lo_trial = ($lo_low + $lo_high) / 2
  set hi_text = "$&hi_trial"
  set lo_text = "$&lo_trial"
  alterparam residue_hi = $hi_text
  alterparam residue_lo = $lo_text
  reset
  tran 0.5n $&tend 0 1n
  let window = time gt read_from
  let hi_state = vecmax(v(hi) * window)
  let lo_state = vecmax(v(lo) * window)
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
echo "result_threshold hi $hi_low $hi_high"
echo "result_threshold lo $lo_low $lo_high"
.endc
.end
