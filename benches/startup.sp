bias, core and cmfb start-up from a supply ramp with the clock running

* supplies and reference ramp together over 1 us, the clock starts at 1 us.
* avdd starts at 0.2 v because the hv models find no operating point at zero bias at -40 c,
* neither as a dc solution at slow_cold nor from uic at fast_cold.
.param tramp = 1u
.param period = 166.667n
vavddsrc avddsrc 0 pwl(0 0.2 {tramp} {vdd})
ravdd avddsrc avdd 1
cavdd avdd 0 1n
vrefsrc vrefsrc 0 pwl(0 0 {tramp} 1)
rref vrefsrc vrefp 25
cref vrefp 0 100n
iib avdd ibias pwl(0 0 {tramp} 10u)
rib avdd ibias 10meg
xbias avdd 0 ibias vrefp vbp vbpc vbnc vbn vcmbias vcm vx vmid bias

* phases at avdd: p1, p2 with 2 ns gaps, p2e 1 ns ahead of p2, and complements, all low before the clock starts
vp1 p1src 0 pulse(0 {vdd} {tramp + 1n} 1n 1n 80.333n {period})
vp1b p1bsrc 0 pulse(0 {vdd} {tramp + 82.333n} 1n 1n 84.333n {period})
vp2 p2src 0 pulse(0 {vdd} {tramp + 85.333n} 1n 1n 78.333n {period})
vp2b p2bsrc 0 pulse(0 {vdd} {tramp - 2n} 1n 1n 86.333n {period})
vp2e p2esrc 0 pulse(0 {vdd} {tramp + 85.333n} 1n 1n 77.333n {period})
vp2eb p2ebsrc 0 pulse(0 {vdd} {tramp - 3n} 1n 1n 87.333n {period})
rp1 p1src p1 50
rp1b p1bsrc p1b 50
rp2 p2src p2 50
rp2b p2bsrc p2b 50
rp2e p2esrc p2e 50
rp2eb p2ebsrc p2eb 50
vctlhi ctlsrc 0 pwl(0 0 {tramp} {vdd})
rctlhi ctlsrc hi 50
rctllo lo 0 50

* input at the common mode, 100 ohm a side
vin insrc 0 {vdd/2}
rinp insrc inp 100
rinn insrc inn 100

* every cycle: a resets in phase 1 and amplifies with d = 0, b samples the residue
xcore avdd 0 sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ vbp vbpc vbnc vbn vcm vcmbias p1 p1b p2 p2b cmctl core
xsw avdd 0 inp inn vcm vx vrefp vmid sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n
+ bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ p1 p1b p1 p1b p2 p2b lo hi p1 p1b lo hi p2 p2b lo hi lo hi p2 p2b
+ p2e p2eb lo hi lo hi p2 p2b lo hi lo hi lo hi lo hi lo hi mdac_switches
xcmpp outp 0 cap_cmim w=8.1u l=8.1u
xcmpn outn 0 cap_cmim w=8.1u l=8.1u

bcm cm 0 v = (v(outp) + v(outn)) / 2

.control
* trapezoidal rule and a 20 ns maximum step, because the 1 ns phase edges set the step anyway
option klu method=trap
tran 0.5n 22u 0 20n
meas tran vrefp_time_s when v(vrefp)=0.999 rise=1

* output common mode 70 ns into each amplify phase, from a 0.5 ns grid
linearize v(cm)
let tstart = 1u
let period = 166.667n
let cycles = floor((22u - tstart) / period) - 1
let cmsample = vector(cycles)
let n = 0
while n < cycles
  let point = floor((tstart + n * period + 85.333n + 70n) / 0.5n + 0.5)
  let cmsample[n] = v(cm)[point]
  let n = n + 1
end

* last sample more than 10 mv from the final one
let final = cmsample[cycles - 1]
let last = -1
let n = 0
while n < cycles
  if abs(cmsample[n] - final) > 10m
    let last = n
  end
  let n = n + 1
end
let settle_us = (last + 1) * period * 1e6
let vrefp_settle_us = (tran1.vrefp_time_s - tstart) * 1e6
let cm_final_v = final
print settle_us vrefp_settle_us cm_final_v
.endc
.end
