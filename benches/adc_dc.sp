whole converter from power-up: calibration, radix search and four dc conversions

.include spice/adc.spice

.param tclk={1/6meg}
.param tramp=2u
.param tclock=2.5u
.param trst=3.05u

* stress runs
.param input_offset=0
.param clock_delay=0

* cycle 0 of the first conversion after calibration is the logic's clock edge 159 after reset
* (edge 4 of the clock); the input steps assume it and the run checks it
.param tfirst={tclock + clock_delay + (4 + 159)*tclk}
.param tconv={12*tclk}

* The over-range conversion runs at the typical supply only, where its row is judged. Every other
* run starts with the first of the four dc inputs and saves a conversion.
.param overrange={abs(vdd - 3.3) < 0.01 ? 1 : 0}
.param conversions={4 + overrange}
.param level0={input_offset + (overrange > 0.5 ? 1.05 : -0.85)}
.param level1={input_offset + (overrange > 0.5 ? -0.85 : -0.2)}
.param level2={input_offset + (overrange > 0.5 ? -0.2 : 0.3)}
.param level3={input_offset + (overrange > 0.5 ? 0.3 : 0.9)}
.param level4={input_offset + 0.9}

* supplies and reference ramped together from zero
vsupply supply 0 pwl(0 0 0.1u 0 {0.1u+tramp} {vdd})
rsupply supply avdd_pin 0.5
* pin capacitors with their series resistance
csupply avdd_pin avdd_esr 100n
resr_avdd avdd_esr 0 20m
vavdd avdd_pin avdd 0
vlogic logic 0 pwl(0 0 0.1u 0 {0.1u+tramp} {dvdd})
rlogic logic dvdd 0.5
cdvdd dvdd dvdd_esr 100n
resr_dvdd dvdd_esr 0 20m
vref reference 0 pwl(0 0 0.1u 0 {0.1u+tramp} 1.0)
rref reference vrefp_pin 25
cref vrefp_pin vrefp_esr 100n
resr_vrefp vrefp_esr 0 20m
vavref vrefp_pin vrefp 0

* bias current
* bias current from the avdd pin network, so that the analog power counts it
ibias avdd ibias pwl(0 0 0.1u 0 {0.1u+tramp} 10u)
rbias avdd ibias 10meg

* clock and reset
vclock clock 0 pulse(0 {dvdd} {tclock + clock_delay} 1n 1n {tclk/2-1n} {tclk})
rclock clock clk 50
vreset reset 0 pwl(0 0 {trst} 0 {trst+1n} {dvdd})
rreset reset rst_n 50

* differential input: the four dc inputs, after the over-range one where it runs, each from the middle
* of the conversion before
* the input ramps with the supplies. Driven into an unpowered converter, it forward-biased the input
* switches' junctions, and the operating point then converged only through the transient fallback.
.param tstep1={tfirst + 0.5*tconv}
vcommon common 0 pwl(0 0 0.1u 0 {0.1u+tramp} {vdd/2})
vdiff diffin 0 pwl(0 0 0.1u 0 {0.1u+tramp} {level0} {tstep1} {level0} {tstep1+1n} {level1}
+ {tstep1+tconv} {level1} {tstep1+tconv+1n} {level2}
+ {tstep1+2*tconv} {level2} {tstep1+2*tconv+1n} {level3}
+ {tstep1+3*tconv} {level3} {tstep1+3*tconv+1n} {level4})
einp inp_source common diffin 0 0.5
einn inn_source common diffin 0 -0.5
rinp inp_source inp 100
rinn inn_source inn 100

xadc avdd 0 dvdd 0 inp inn vrefp ibias clk rst_n
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid cal_done adc

* readout of the code bits, uncalibrated code and radix
bcode code 0 v = u(v(code0)-dvdd/2) + 2*u(v(code1)-dvdd/2) + 4*u(v(code2)-dvdd/2) + 8*u(v(code3)-dvdd/2)
+ + 16*u(v(code4)-dvdd/2) + 32*u(v(code5)-dvdd/2) + 64*u(v(code6)-dvdd/2) + 128*u(v(code7)-dvdd/2)
+ + 256*u(v(code8)-dvdd/2) + 512*u(v(code9)-dvdd/2)
buncal uncal 0 v = u(v(xadc.code_uncal0)-dvdd/2) + 2*u(v(xadc.code_uncal1)-dvdd/2) + 4*u(v(xadc.code_uncal2)-dvdd/2)
+ + 8*u(v(xadc.code_uncal3)-dvdd/2) + 16*u(v(xadc.code_uncal4)-dvdd/2) + 32*u(v(xadc.code_uncal5)-dvdd/2)
+ + 64*u(v(xadc.code_uncal6)-dvdd/2) + 128*u(v(xadc.code_uncal7)-dvdd/2) + 256*u(v(xadc.code_uncal8)-dvdd/2)
+ + 512*u(v(xadc.code_uncal9)-dvdd/2)
bradix radix 0 v = (u(v(xadc.radix0)-dvdd/2) + 2*u(v(xadc.radix1)-dvdd/2) + 4*u(v(xadc.radix2)-dvdd/2)
+ + 8*u(v(xadc.radix3)-dvdd/2) + 16*u(v(xadc.radix4)-dvdd/2) + 32*u(v(xadc.radix5)-dvdd/2)
+ + 64*u(v(xadc.radix6)-dvdd/2) + 128*u(v(xadc.radix7)-dvdd/2) + 256*u(v(xadc.radix8)-dvdd/2)
+ + 512*u(v(xadc.radix9)-dvdd/2) + 1024*u(v(xadc.radix10)-dvdd/2) + 2048*u(v(xadc.radix11)-dvdd/2)
+ + 4096*u(v(xadc.radix12)-dvdd/2) + 8192*u(v(xadc.radix13)-dvdd/2) + 16384*u(v(xadc.radix14)-dvdd/2)
+ + 32768*u(v(xadc.radix15)-dvdd/2) + 65536*u(v(xadc.radix16)-dvdd/2) + 131072*u(v(xadc.radix17)-dvdd/2))/262144

.csparam tfirst={tfirst}
.csparam tconv={tconv}
.csparam tclk={tclk}
.csparam supply_volts={vdd}
.csparam threshold={dvdd/2}
.csparam overrange={overrange}
.csparam conversions={conversions}
.csparam trst={trst}

* Gear, the configuration's own method, at its tolerances. The trapezoidal rule took a third fewer
* points but stopped with 'timestep too small' at clock corners in half of the runs, because it does
* not damp the femtosecond modes of the cap_cmim series resistors.
* KLU. Sparse 1.3 took the fast_cold and fourth-sample runs past their KLU stops, but its slow_cold
* run had not finished after 90 minutes, against 38 with KLU (doc/failures.md).
.options klu
* the last code arrives one cycle into the next conversion
.tran 1n {tfirst + (conversions + 0.2)*tconv} 0 5n
.save v(code) v(uncal) v(radix) v(valid) v(cal_done) v(xadc.samp_in) v(xadc.cal) i(vavdd) i(vavref) v(avdd) v(vrefp) v(diffin)
.save v(xadc.xanalog.outp) v(xadc.xanalog.outn) v(xadc.hi) v(xadc.lo) v(xadc.force) v(xadc.force_hi)

.control
set xtrtol=7
run

* schedule check: the first conversion after calibration must start where the input steps assume
* samp_in and cal_done rise on the same clock edge, so the search starts half a cycle before it
meas tran tcal when v(cal_done)=$&threshold rise=1
let tsearch = tcal - tclk/2
meas tran tstart when v(xadc.samp_in)=$&threshold rise=1 td=$&tsearch
let schedule_error_ns = abs(tstart - tfirst)*1e9
echo "result_schedule $&schedule_error_ns"
echo "result_threshold $&threshold"

* each conversion's code arrives with the first valid after the next conversion has sampled
let n = 0
while n < conversions
  let tfrom = tstart + (n + 1)*tconv
  let tsample = tstart + n*tconv + 100n
  meas tran tvalid when v(valid)=$&threshold rise=1 td=$&tfrom
  if tvalid < tfrom
    echo "error: no valid after conversion $&n"
  end
  let tread = tvalid + 20n
  meas tran vin find v(diffin) at=$&tsample
  meas tran c find v(code) at=$&tread
  meas tran cu find v(uncal) at=$&tread
  echo "result_conversion $&n $&vin $&c $&cu"
  let n = n + 1
end
meas tran x find v(radix) at=$&tread
echo "result_radix $&x"

* residues and decisions of every cycle: two calibration conversions, then the ones above
meas tran tcalibrate when v(xadc.cal)=$&threshold rise=1
let n = 0
while n < conversions + 2
  if n < 2
    let tbegin = tcalibrate + n*tconv
  else
    let tbegin = tstart + (n - 2)*tconv
  end
  if n < 2
    echo "result_input $&n 0"
  else
    let tinput = tbegin + tclk - 3n
    meas tran vsampled find v(diffin) at=$&tinput
    echo "result_input $&n $&vsampled"
  end
  let k = 1
  while k < 12
    let tresidue = tbegin + (k + 1)*tclk - 3n
    let tdecision = tbegin + (k + 0.5)*tclk - 2n
    let residue = v(xadc.xanalog.outp) - v(xadc.xanalog.outn)
    meas tran r find residue at=$&tresidue
    meas tran h find v(xadc.hi) at=$&tdecision
    meas tran l find v(xadc.lo) at=$&tdecision
    meas tran f find v(xadc.force) at=$&tdecision
    meas tran fh find v(xadc.force_hi) at=$&tdecision
    echo "result_cycle $&n $&k $&r $&h $&l $&f $&fh"
    let k = k + 1
  end
  let n = n + 1
end

* analog power over the four dc conversions, from avdd and the reference
let tp0 = tstart + overrange*tconv
let tp1 = tstart + conversions*tconv
meas tran iavdd avg i(vavdd) from=$&tp0 to=$&tp1
meas tran avdd_volts avg v(avdd) from=$&tp0 to=$&tp1
meas tran iref avg i(vavref) from=$&tp0 to=$&tp1
meas tran vrefp_volts avg v(vrefp) from=$&tp0 to=$&tp1
echo "result_supply $&iavdd $&avdd_volts $&iref $&vrefp_volts"

* time points and collapsed steps, from the run's own time vector
let points = length(time)
let steps = time[1,points-1] - time[0,points-2]
let collapsed = steps lt 1e-13
let collapses = mean(collapsed)*length(collapsed)
echo "result_points $&points $&collapses"

* points in each stretch: supply ramp, clocked warm-up, idle wait, calibration, search, conversions
meas tran twarm when v(xadc.samp_in)=$&threshold fall=1
let tsearch_from = tcalibrate + 23*tclk
meas tran tsearch_begin when v(xadc.samp_in)=$&threshold fall=1 td=$&tsearch_from
let bounds = vector(7)
let bounds[0] = 0
let bounds[1] = trst
let bounds[2] = twarm
let bounds[3] = tcalibrate
let bounds[4] = tsearch_begin
let bounds[5] = tstart
let bounds[6] = time[points-1] + 1n
let stretch = 0
while stretch < 6
  let inside = (time ge bounds[stretch])*(time lt bounds[stretch+1])
  let count = mean(inside)*length(inside)
  echo "result_stretch $&stretch $&count"
  let stretch = stretch + 1
end
.endc
.end
