# Blocks and their connections

quasi-radix resolves one sample in twelve 166.7 ns cycles of a 6 MHz clock. Phase 1 (CLK high) decides and resets, and phase 2 (CLK low) amplifies. Array A samples the input in cycle 0 and amplifies in the odd cycles, array B samples the residue in the odd cycles and amplifies, crossed, in the even cycles. This page gives the ports of every block and the meaning of every control, so that the blocks can be built and tested apart. Every block is one file in spice/ with a subcircuit of the same name.

## Supplies and shared nets

| Net | Level | Made by |
|---|---|---|
| avdd, avss | 2.7 to 3.6 V, 0 V | bench |
| dvdd, dvss | 1.08 to 1.32 V, 0 V | bench |
| vrefp | 1.000 V | bench, 25 ohm and 100 nF at the pin |
| ibias | 10 uA into the pin | bench, current source with 10 Mohm in parallel |
| vcm | avdd/2 | bias |
| vx | about 1.2 V | bias |
| vmid | vrefp/2 | bias |
| vbp, vbpc, vbnc, vbn, vcmbias | OTA and CMFB bias | bias |

bias drives vcm, vx and vmid from rppd dividers through buffers, each with cap_cmim decoupling on its output. vcm and vx have single-stage buffers. vmid has a two-stage buffer, because every d = 0 amplify phase pushes about 0.8 pC from the bottom plates into vmid, and a single-stage buffer can sink no more than its tail current. The row dac_common_mode (benches/mdac_cm.sp) covers that step, and buffer_ac covers the loop.

| vmid buffer device | Size | Current |
|---|---|---|
| tail, PMOS | 10/1 um | 20 uA |
| input pair, PMOS | 10/2 um | 10 uA each |
| mirror, NMOS | 66.7/0.5 um | 10 uA each |
| sink, NMOS | 160/0.5 um, 16 fingers | 30 uA quiescent |
| pull-up, PMOS | 15/1 um | 30 uA |
| Miller capacitor, series rppd | 0.6 pF, 7.3 kohm | |
| decoupling, cap_cmim | 2.65 pF | |

## Analog blocks

| Cell | Ports |
|---|---|
| bias | avdd avss ibias vrefp vbp vbpc vbnc vbn vcmbias vcm vx vmid |
| ota | avdd avss inp inn outp outn cmctl vbp vbpc vbnc vbn |
| cmfb | avdd avss outp outn cmctl vcm vcmbias ph1 ph1b ph2 ph2b |
| mdac_caps | avss at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n |
| core | avdd avss sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n vbp vbpc vbnc vbn vcm vcmbias ph1 ph1b ph2 ph2b |
| mdac_switches | avdd avss inp inn vcm vx vrefp vmid sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n, then each control of the table below with its complement (ph1 ph1b a_top a_topb ...) |
| comparator | avdd avss vin_p vin_n vres_p vres_n vrefp vcm out outb ph1 ph1b ph2e ph2eb cin cinb cres cresb |
| level_shifter | dvdd dvss avdd avss in out outb dvdd_low |
| level_shifter_hold | avdd avss dvdd dvdd_low |
| level_shifter_down | avdd avss dvdd dvss in out |
| clockgen | dvdd dvss clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo, then the 22 phases of the table below |

In ota, outp - outn = A (inp - inn). In core the summing node sump carries the top plates of the p side of array A in amplify, and the feedback capacitors of that side return to outp. The OTA inputs are wired inside core so that this loop is negative. mdac_caps takes top plates first (the cap_cmim PLUS terminal on the summing side). Array nets are at (top plates, all 31 units a side), asb (bottom plates of the 15 Cs units) and afb (bottom plates of the 16 Cf units), and the same for b.

The comparator decides at the rising edge of ph1 and holds its decision in an SR latch through phase 2. It samples the converter input (vin_p, vin_n) while cin is high and the OTA outputs (vres_p, vres_n) while cres is high, with its top plates released by the early phase ph2e. out is high when the sampled (p - n) is above +vrefp/4. The low comparator is the same cell with its p and n inputs swapped, so its out is high when the sample is below -vrefp/4.

## Phases

clockgen makes the phases at dvdd from CLK and the logic's controls, and one level_shifter a phase takes each of them to avdd with both polarities. p1 and p2 are the non-overlapping phases, with p1 high while CLK is high. p2e rises with p2 and falls a lead delay before it (bottom-plate sampling). The gap and lead delays are rppd resistors into cap_cmim rather than gate chains, because an RC delay moves far less over the corners than a gate delay. Each shifter turns its switch off faster than it turns it on, which widens every gap at the switch gates. The phase_gap row holds the non-overlap and the top-plate lead at the switch gates to at least 1 ns at every corner. While run is low, p1 is held high and p2 and p2e low, so the analog is static.

In the tables below p1, p2 and p2e are the clockgen outputs ph1, ph2 and ph2e at dvdd.

| Phase | Logic | Switches it closes |
|---|---|---|
| ph1 | p1 | OTA outputs shorted, both summing nodes to vx, CMFB phase 1, comparator decision |
| ph2 | p2 | CMFB phase 2 |
| ph2e | p2e | comparator top plates to their reset level |
| cin | p2 & samp_in | comparator bottom plates to INP, INN, OTA outputs shorted, both summing nodes to vx |
| cres | p2 & !samp_in | comparator bottom plates to outp, outn |
| a_top | p2e & (samp_in \| amp_b) \| p1 & rst_a | at to vx |
| a_sum | p2 & amp_a | at_p to sump, at_n to sumn |
| a_in | p2 & samp_in & !cal | asb, afb to INP, INN |
| a_vcm | p2 & samp_in & cal \| p1 & rst_a | asb, afb to vcm |
| a_res | p2 & amp_b | asb to outp, outn (residue sampling) |
| a_fb | p2 & (amp_a \| amp_b) | afb to outp, outn (feedback, or residue sampling) |
| a_dp | p2 & amp_a & dpos | asb_p to vrefp, asb_n to avss |
| a_dn | p2 & amp_a & dneg | asb_p to avss, asb_n to vrefp |
| a_dz | p2 & amp_a & !dpos & !dneg | asb_p, asb_n to vmid |
| b_top | p2e & amp_a \| p1 & rst_b | bt to vx |
| b_sum | p2 & amp_b | bt_p to sumn, bt_n to sump (crossed) |
| b_vcm | p1 & rst_b | bsb, bfb to vcm |
| b_res | p2 & amp_a | bsb, bfb to outp, outn, straight (residue sampling) |
| b_fb | p2 & amp_b | bfb_p to outn, bfb_n to outp (crossed feedback) |
| b_dp | p2 & amp_b & dpos | bsb_p to vrefp, bsb_n to avss |
| b_dn | p2 & amp_b & dneg | bsb_p to avss, bsb_n to vrefp |
| b_dz | p2 & amp_b & !dpos & !dneg | bsb_p, bsb_n to vmid |

The DAC takes the raw comparator outputs: dpos = force ? force_hi : hi and dneg = force ? !force_hi : lo, where hi and lo are the decisions of the two comparators taken down to dvdd by level_shifter_down. cal is only high together with samp_in, so clockgen gates a_vcm with cal alone.

### Control timing

Every control of the table above reaches its gate through a latch that is transparent only while the opposite phase is high, so it changes only while its own phase is low. The latch is needed because the phases lag the clock: phase 2 ends a lead delay after the rising edge, where the logic moves the phase-2 controls, and phase 1 ends a few gate delays after the falling edge, where it moves rst_a and rst_b. Each control must therefore leave the logic on the edge that opens its latch.

| Control | Logic edge | Latch transparent while | Gated by |
|---|---|---|---|
| run | rising | no latch, it changes while CLK is high | CLK |
| samp_in, cal, amp_a, amp_b, force, force_hi | rising | p1 | p2, p2e |
| rst_a, rst_b | falling | p2 | p1 |
| hi, lo | phase 1, after the comparators fire | SR latch in the comparator | p2 |

Through an idle stretch p2 never rises, so rst_a and rst_b keep the values latched in the last phase 2. The logic sets both high before every idle stretch, so the arrays are reset while the analog is idle, and a change of rst_a or rst_b during the idle stretch takes effect in the first phase 1 after the next phase 2. After power-up the two latches hold no defined value until the first clocked cycle. This is harmless because every switch that they gate connects an array to vx or vcm while all phase-2 switches are open.

### Supply sequence

A microcontroller brings AVDD up before DVDD. level_shifter_hold senses dvdd with a thick-oxide nmos against a pull-up of about 1 uA and drives dvdd_low high while dvdd is below its threshold. dvdd_low pulls the latch of every level_shifter to out low and outb high, so every switch is open. The threshold must lie below the lowest DVDD of 1.08 V at every corner.

| Corner | dvdd threshold |
|---|---|
| tt | 0.73 V |
| slow_hot | 0.65 V |
| slow_cold | 0.78 V |
| fast_cold | 0.74 V |
| ss, -40 C, AVDD 3.6 V | 0.82 V |
| ff, 125 C, AVDD 2.7 V | 0.57 V |

## Logic

The logic (rtl/) runs in ngspice through d_cosim. It reads CLK, RST_N and the decisions hi and lo, and drives the controls below, CODE[9:0], VALID and CAL_DONE. Its phase-2 controls change on the rising edge of CLK, at the start of the cycle that uses them. Its phase-1 controls change on the falling edge, half a cycle before the phase 1 that uses them, and the decisions are taken on the same falling edge. Both edges fall inside the tail of the phase before, so clockgen latches every control (Control timing above).

| Control | Edge | High when |
|---|---|---|
| run | rising | the analog is clocked |
| samp_in | rising | cycle 0 (array A and the comparators sample the input), and every other clocked cycle in which no array amplifies (warm-up and calibration tail), so the OTA outputs stay shorted |
| cal | rising | cycle 0 of a calibration conversion (array A samples vcm on both sides) |
| amp_a | rising | cycles 1, 3, ... 11 |
| amp_b | rising | cycles 2, 4, ... 10 |
| force, force_hi | rising | cycle 1 of a calibration conversion, d1 = -1 (force_hi low) or +1 (force_hi high) |
| rst_a | falling | the next phase 1 is that of cycle 0, 2, ... 10 |
| rst_b | falling | the next phase 1 is that of cycle 0, 1, 3, ... 11 |

Decision d(k) is taken on the falling edge of cycle k for k = 1 to 11, and d12 on the falling edge of the next cycle 0.
