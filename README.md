# arireg

arireg is a 1.20 V linear regulator for the switchable core domain of a low-power microcontroller on IHP SG13G2. It runs from a 3.0 to 3.6 V supply (VDD) over -20 to 105 C, delivers 0 to 5 mA, and is switched off in deep sleep. An sg13_hv PMOS pass device is driven by a symmetric P-input OTA biased from a self-biased PTAT reference, so that the amplifier's transconductance stays flat over temperature. A second instance of the same OTA is the power-good comparator. A small sequencer on the 1.2 V logic supply (VDDL) brings the blocks up in order and reports power-good.

```
  VDDL side                         VDD side
                                                  ibias_ea                 gate
  EN, CLK,  +-----------+ en_bias  +-------+     +----------+ ------> +--------+ ---+---> +-------------+
  RST_N --->| sequencer | en_amp   | ls_up |---->| ptat_ref |         | ota_p  |    |     | pass_stage  |--+--> VOUT
            |           |--------->|  x3   |     |          |         |  error |<- vfb    | interlock   |  |
  PG    <---|           | en_pass  +-------+     +----------+         |  amp   |<- VREF   | Cc, Rz      |  |
  FAULT <---|           |                           |    | bias_ok    +--------+    |     | Cout 100 pF |  |
            |           |<- bias_ok  +---------+    |    +--------------------------|---> +-------------+  |
            |           |<- vdd_ok   | ls_down |<---+ ibias_pg                      |            ^ vdd_ok   |
            |           |<- vout_low-|   x3    |<-- ota_p comparator <-- vpg ---- divider <------|----------+
            +-----------+            +---------+      (VREF at INP)         |      vfb, vpg     |
                                          ^                                 +-- supply_guard ---+
                                          +------------- vdd_ok ----------------  (VDD fall latch, gate hold)
                                                                                   ^ vdd_ok of vdd_monitor
                                                                                   |   (VDD tap and VREF check)
```

## Results

The error amplifier (ota_p, both instances) and the reference (ptat_ref) are drawn, and every bench that uses them simulates their netlists extracted from the layout (devices and wiring capacitance, Magic). The other blocks are schematics (sg13g2 devices with junction areas, cparasitic wire loads and 5 fF on every node). The benches marked RTL sequencer run the sequencer's RTL in Icarus inside ngspice behind transistor-level kit buffers; top and off run its synthesised gates at transistor level. The figures below come from `signoff run signoff/arireg.toml` in a clean-clone run of `.ci/run`, with the core extracted in every row except the monitor rows, whose bench runs vdd_monitor alone as a schematic, and the logic rows, which run the RTL in Icarus and the routed sequencer in OpenSTA. The monitor rows were measured again after the reference check gained its hold at enable, with `signoff sim` at the three corners and 30 mismatch samples, and CI has not run them since.

Each figure is the worst over the three corners of the specification (tt: 3.3 V, 27 C, VDDL 1.20 V; slow_cold: ss, 3.0 V, -20 C, 1.08 V, wcs passives; fast_hot: ff, 3.6 V, 105 C, 1.32 V, bcs passives), with the corner that gave it. Rows marked own are the project's own.

| Row | Limit | Result | Bench, netlist |
|---|---|---|---|
| function_tt: VOUT error after power-good, 0 and 5 mA | at most 3 % | 0.040 % (0 mA) | top at tt, extracted core |
| function: the same at every corner | at most 3 % | 0.200 % (slow_cold, 5 mA; settled window 0.45 us after PG) | top, extracted core |
| vout_0ma: VOUT at 0 mA, 30 mismatch samples, 3 sigma | 1.164 to 1.236 V | 1.193 to 1.208 V (fast_hot) | dcload, extracted core |
| vout_5ma: VOUT at 5 mA, 30 mismatch samples, 3 sigma | 1.164 to 1.236 V | 1.192 to 1.206 V (fast_hot) | dcload, extracted core |
| wake: EN to VOUT within 2 %, 5 mA | at most 10 us | 7.57 us (slow_cold) | top, extracted core |
| phase_margin, 0 and 5 mA | at least 45 deg | 69.5 deg (tt, 0 mA) | loop, extracted core |
| quiescent current at 0 mA, VDD | at most 70 uA | 56.9 uA | top at tt, extracted core |
| sequencer current from VDDL, clock running (printed) | none | 11.7 uA at tt, 19.2 uA at fast_hot | top, extracted core |
| power_down current at 105 C, VDD and VDDL, CLK running in sleep | at most 2 uA | 1.82 uA (fast_hot, 1.79 uA of it from VDDL) | off, extracted core |
| load_regulation, 0 to 5 mA | at most 10 mV | 2.06 mV (fast_hot) | dcload, extracted core |
| gm_flatness, -20 to 105 C | at most 1.15 | 1.020 (slow_cold) | gm, extracted core |
| bias_startup, three cases | at most 2.0 us | 0.42 us (slow_cold) | bias, extracted ptat_ref |
| gain_window (own, ota_p alone): DC gain from VDD - 1.6 V to VDD - 0.45 V | at least 50 dB | 51.5 dB (fast_hot) | ota_gain, extracted ota_p |
| startup (own, ptat_ref alone): enable to the current within 10 % | at most 2.0 us | 0.42 us (slow_cold) | ptat_start, extracted ptat_ref |
| wake_peak (own): VOUT peak during wake-up | at most 1.32 V | 1.208 V (slow_cold, 0 mA) | top, extracted core |
| pg_after_vout (own): lowest VOUT while PG is high | at least 1.14 V | 1.195 V (slow_cold, 5 mA) | top, extracted core |
| absent_peak (own): VOUT peak, VDDL absent, VDD to 3.6 V | at most 1.32 V | 0.383 V (slow_cold) | absent, RTL sequencer, extracted core |
| absent_current (own): supply current, VDDL absent | at most 2 uA | 0.42 uA (slow_cold) | absent, RTL sequencer, extracted core |
| vref_late_off (own): VOUT with EN high while VREF is at 0 V | at most 0.1 V | 0.073 V (slow_cold) | absent, RTL sequencer, extracted core |
| vref_late_peak (own): VOUT peak once VREF rises 10 us after EN | at most 1.32 V | 1.205 V (slow_cold) | absent, RTL sequencer, extracted core |
| ramp_peak (own): VOUT peak, 3 us VDD ramp with EN high, 0 and 5 mA | at most 1.32 V | 1.207 V (slow_cold, 0 mA) | dip, RTL sequencer, extracted core |
| trip_peak (own): VOUT peak, VDD 2 us at 2.64 V, 0 and 5 mA | at most 1.32 V | 1.201 V (fast_hot, 0 mA) | dip, RTL sequencer, extracted core |
| dip_peak (own): VOUT peak, VDD at 0.05 V/us to 2.64 V, 2 us there, then to 1.0 V in 1 us, 2 us there and back in 1 us, 0 and 5 mA | at most 1.32 V | 1.202 V (fast_hot, 0 mA) | dip, RTL sequencer, extracted core |
| pg_after_vout_dip (own): lowest VOUT while PG is high, ramp and that dip, 0 and 5 mA | at least 1.14 V | 1.179 V (slow_cold, 5 mA) | dip, RTL sequencer, extracted core |
| glitch_peak (own): VOUT peak, 30 ns VDD glitches to 2.4 V and to 3.0 V, 5 mA | at most 1.32 V | 1.275 V (slow_cold) | glitch, RTL sequencer, extracted core |
| glitch_pg_late (own): PG high with VOUT below 1.14 V, the same glitches | at most 1.0 us | 0.052 us (slow_cold) | glitch, RTL sequencer, extracted core |
| range_low and range_high (own): VDD 3.6 to 3.0 to 3.6 V at 0.05 V/us, 0 and 5 mA | 1.164 to 1.236 V | 1.179 to 1.220 V (slow_cold) | supplyslew, extracted core |
| load_ramp_low and load_ramp_high (own): 0 to 5 mA and back at 0.05 mA/us | 1.164 to 1.236 V | 1.180 to 1.224 V (slow_cold) | loadslew, extracted core |
| pg_drop (own): PG high with VOUT below 1.14 V, 100 ns load step and release | at most 1.0 us | 0.74 us (slow_cold) | loadstep, RTL sequencer, extracted core |
| monitor_fall (own): VDD_OK falling trip, 30 samples, 3 sigma | 2.65 to 2.85 V | 2.690 to 2.831 V (fast_hot) | monitor, schematic |
| monitor_rise (own): VDD_OK rising trip, 30 samples, 3 sigma | 2.75 to 2.95 V | 2.761 to 2.908 V (slow_cold) | monitor, schematic |
| monitor_safe (own): VDD_OK while disabled or below 2.5 V | at most 0.3 V | 0.014 V (fast_hot) | monitor, schematic |
| monitor_start (own): enable to VDD_OK | at most 1 us | 0.84 us (slow_cold) | monitor, schematic |
| monitor_ramp (own): VDD_OK below 2.5 V on a 3 us ramp from 0 V, EN following VDD, 30 samples | at most 0.3 V | 0.078 V (slow_cold) | monitor, schematic |
| monitor_vref (own): VREF at which VDD_OK is released, 30 samples | 0.25 to 0.50 V | 0.347 to 0.450 V (fast_hot highest) | monitor, schematic |
| monitor_vref_low (own): VDD_OK while VREF is below 0.25 V, 30 samples | at most 0.3 V | 0.005 V (fast_hot) | monitor, schematic |
| monitor_vref_enable (own): VDD_OK after EN rises with VREF held at 0.24 V, 30 samples | at most 0.3 V | 0.003 V (fast_hot) | monitor, schematic |
| monitor_edges (own): VDD_OK edges through the monitor bench, 30 samples | 8 | 8 in every run | monitor, schematic |
| model_agreement: wake-up of the real-number model against the transistors, 5 mA | at most 15 % | 2.88 % (fast_hot) | model, model and RTL sequencer with extracted core |
| model_unity_gain (own): loop unity-gain frequency at 5 mA that the model takes, slow_cold | at most 0.45 MHz | 0.420 MHz | modelfit, extracted core |
| logic_bench and logic_reset: failures and unknown outputs of the sequencer's bench | 0 | 0 and 0 | seqbench, RTL and model in Icarus |
| logic_routed: routing violations | 0 | 0 | flow, routed sequencer |
| logic_setup and logic_hold: slack at the slow and fast corners, 5 % derate | at least 0 ns | 78.39 ns setup, 0.12 ns hold | flow, routed sequencer in OpenSTA |
| wake_fast (stretch) | at most 3 us | 7.57 us (slow_cold), not met | top, extracted core |
| psrr (stretch), 100 kHz | at least 30 dB | 12.0 dB (slow_cold, 0 mA), not met | psrr, extracted core |

The two stretch rows are out of reach with a Miller-compensated loop and gate nothing: PSRR at 100 kHz is about 1 / (1 + f_u / 100 kHz), and a wake-up within 3 us would need the sequencer's waits and the Miller slew to fit in under 1 us.

The clean-clone run of `.ci/run` ended SIGNOFF PASS for arireg (every row of the specification and of the project's own met, the three planted faults of arireg caught), ota_p and ptat_ref (DRC, LVS, extraction and their rows at the three corners, the planted layout fault caught). It took 14 minutes 49 seconds of wall time and 102.2 CPU-minutes on 8 cores, inside the budget of 150 CPU-minutes with 30 % in hand (133 on a machine 30 % slower) and above the aim of about 100. Three later clean-clone runs of the same circuits, benches and limits took 94.5 CPU-minutes (13 minutes 24 seconds), 134.1 (20 minutes 8 seconds, 9 transients stopped and run again) and 138.8 (20 minutes 20 seconds, 12 stopped), the last two inside the budget but without 30 % in hand (up to 180 on a machine 30 % slower). On 2 cores 138.8 CPU-minutes need at least 69 minutes of wall time, 90 on a machine 30 % slower, inside CI's 120. The specification's stretch rows wake_fast and psrr are printed and missed.

CPU-minutes by bench in that run, summed over the processes of each bench (user and system time, sampled every half second, so runs shorter than that are missed). A stopped attempt is a transient that ngspice ended with "timestep too small" or in which the Icarus shim reported a time reversal, and that scripts/tran_bench.tcl ran again with another maximum step.

| Bench | Runs | CPU-minutes | Note |
|---|---|---|---|
| top | 6 (and 2 stopped attempts) | 33.6 | sequencer gates at transistor level |
| off | 3 (and 1 stopped attempt) | 18.5 | sequencer gates at transistor level, 105 C |
| monitor | 93 | 11.7 | 30 mismatch samples and a run without mismatch, three corners |
| dcload | 93 | 8.1 | 0 and 5 mA in one run, 30 mismatch samples and a run without mismatch, three corners |
| dip | 6 (and 2 stopped attempts) | 7.7 | 0 and 5 mA, RTL sequencer |
| glitch | 3 (and 5 stopped attempts) | 4.3 | RTL sequencer |
| model | 3 | 2.4 | block simulations, the model in Icarus, RTL wake-up |
| absent | 3 (and 2 stopped attempts) | 1.5 | RTL sequencer |
| loadstep | 3 | 1.3 | RTL sequencer |
| loop, psrr, loadslew, supplyslew, modelfit, bias, gm, ota_gain, ptat_start | | 7.0 | |
| planted faults | | 1.3 | |
| build, flow, DRC, LVS, extraction, Icarus, Tcl tests, signoff itself | | 2.7 | the sampled total is 100.1 of the 102.2 that .ci/run printed |

Each block's shortest bench was also run once at the crossings of the ranges (ss at 105 C and 3.0 V, ff at -20 C and 3.6 V, ff at 105 C and 3.0 V, ss with bcs passives, ff with wcs passives) by `make crossings`, before the core was drawn and before the error amplifier's mirrors were lengthened (schematic). Every row was met there except the stretch row wake_fast (see the corner-crossings page in doc/).

## Operation

The sequencer leaves every block off while EN is low, and its clock passes through the kit's clock-gate cell with EN as the gate, so no flip-flop toggles in deep sleep whether or not CLK runs. When EN rises it asserts en_bias and waits until BIAS_OK from the reference and VDD_OK from the supply monitor, each synchronised by two flip-flops, have held for 12 clocks. It then asserts en_amp, waits 5 clocks (0.5 us) and asserts en_pass. The error amplifier pulls the pass gate down from VDD and the loop takes VOUT to 2 x VREF. Power-good is asserted once the comparator has reported VOUT above 95 % of 1.20 V on 4 consecutive synchronised clocks while en_pass is asserted, and cleared after it reports VOUT low on 2 consecutive clocks.

The comparator's inputs are VREF on INP and vpg on INN, so its output (VOUT_LOW) is high while VOUT is below 1.14 V. A disabled ota_p drives its output to VDD, so the comparator reads as "VOUT low" until it is enabled and has settled. Its threshold is a tap of VOUT against VREF, so power-good, like VOUT, follows VREF: with VREF at 0.5 V the output settles at 1.00 V and PG rises near 0.95 V (seqbench, real-number model: VOUT 1.002 V when PG rose). The supply monitor holds VDD_OK low while VREF is missing (below about 0.11 x VDD), also when EN rises while VREF already sits at a low level, so a late reference delays the wake-up instead.

EN low (or RST_N low) clears every enable, PG and FAULT at once, without a clock. BIAS_OK and VDD_OK clear their synchronisers as they fall, so PG drops at once and the sequencer returns to its bias step on the next clock, however short the fall. FAULT is raised if BIAS_OK has not come within 40 clocks while VDD_OK is high, or power-good within 100 clocks of en_pass or of its loss. FAULT stays high until EN falls, also when power-good returns, and the sequencer keeps trying.

The pass stage holds its gate at VDD unless EN_PASS, EN_AMP, BIAS_OK and VDD_OK are all high, and every ls_up output settles low while VDDL is absent. vdd_monitor compares a tap of VDD with VREF: VDD_OK falls at 2.758 to 2.773 V and rises at 2.829 to 2.844 V over the three corners without mismatch (monitor, 10 mV/us ramp, schematic), so a supply dip below the falling trip (about 2.76 V) restarts the whole sequence from the bias step, while a dip that stays above it is ridden by the loop at the stated supply slew. The VDD_OK that the interlock sees falls 53 to 131 ns late (an RC in the pass stage; pass stage alone, fast_hot to slow_cold, schematic), so that PG, which falls through ls_down and the synchronisers' clear within tens of nanoseconds, drops before the pass gate is cut in a dip at full load. PG stays truthful only when VDD reaches the trip at the stated slew; a faster fall, such as a dip to 1.0 V within 1 us at 5 mA, takes VOUT below 1.14 V while PG is still high (RTL sequencer, extracted core, tt, slow_cold and fast_hot, in runs outside the project's benches).

The monitor needs 133 to 186 ns to see a supply that falls at 2 V/us (monitor, every corner with 30 mismatch samples, schematic), so a fast glitch passes it. supply_guard keeps a memory of VDD on 0.5 pF behind 1 MOhm. A wide PMOS with its source on the memory and its gate on VDD conducts once VDD has fallen below the memory by about a threshold voltage, and sets a latch while en_pass is high. The set latch holds the pass gate at VDD and pulls the VDD_OK seen by the pass stage and the sequencer low, so PG falls at once and the sequence restarts from its bias step. en_pass low clears the latch, and the regulator comes back through its ordinary wake-up instead of a gate that was left low when VDD returned.

Conditions of use beyond the specification's rows:

| Condition | Value | Run that holds it |
|---|---|---|
| VDD slew above the monitor's trip, for VOUT within 3 % and a truthful PG, 0 mA | at most 0.05 V/us | supplyslew and dip, every corner, extracted core |
| load slew, 0 to 5 mA and back, for VOUT within 3 % | at most 0.05 mA/us (5 mA in 100 us) | loadslew, every corner, extracted core |
| VREF | VOUT, PG and the supply trip follow VREF; the monitor holds VDD_OK low while VREF is below about 0.1 x VDD, also through an enable with VREF at 0.24 V, and releases it at 0.35 to 0.45 V (VREF rising at 0.1 V/us) | monitor, every corner, 30 mismatch samples, schematic |
| power-good response to a 100 ns load step | PG falls within 1 us of VOUT leaving 1.14 V (0.74 us worst) | loadstep, slow_cold, extracted core |
| capacitance at VOUT | none beyond the 100 pF on chip; the phase margin at 0 mA falls below 45 deg with about 250 pF more | ac runs with capacitance added at VOUT, 0 mA, every corner, extracted core, outside the project's benches (design review, finding R19) |

| Port | Domain | Direction | Function |
|---|---|---|---|
| VDD | 3.0 to 3.6 V | supply | analog supply, pass device source |
| VDDL | 1.08 to 1.32 V | supply | logic supply of the sequencer and level shifters |
| VSS | 0 V | supply | ground |
| VREF | 0.600 V | input | reference from the system |
| EN | VDDL | input | high to run, low for deep sleep |
| CLK | VDDL | input | 10 MHz clock; must run while EN is high, because PG and FAULT move only on its edges; may run or stop in deep sleep |
| RST_N | VDDL | input | asynchronous reset of the sequencer, active low; hold RST_N or EN low until VDDL is up, or FAULT may power up set and stay high until EN falls |
| VOUT | 1.20 V | output | regulated core supply, 0 to 5 mA |
| PG | VDDL | output | power-good |
| FAULT | VDDL | output | BIAS_OK not reached within 40 clocks while VDD is in range, or power-good not within 100 clocks; cleared by EN low |

## Sources

| File | Contents |
|---|---|
| spice/ptat_ref.spice | self-biased PTAT reference, start-up, BIAS_OK detector |
| spice/vdd_monitor.spice | supply monitor, rhigh tap of VDD against VREF with hysteresis, and VREF against a lower tap |
| spice/supply_guard.spice | supply guard, a memory of VDD and a latch that holds the pass gate at VDD and VDD_OK low after a fast fall of VDD |
| spice/ota_p.spice | symmetric P-input OTA, mirror ratio 2, output to VDD when disabled |
| spice/pass_stage.spice | pass PMOS, four-input gate interlock, Miller capacitor with zero resistor, 100 pF output capacitor |
| spice/divider.spice | 114 equal rhigh units, generated by scripts/divider.tcl |
| spice/ls_up.spice, spice/ls_down.spice | level shifters between VDDL and VDD |
| rtl/sequencer.sv | sequencer, synthesised by Yosys to sg13g2_stdcell at build time |
| spice/arireg.spice | top level, included by the benches: arireg with the synthesised sequencer, arireg_rtl with its RTL, both around the same level shifters and analog blocks |
| spice/sequencer_rtl.spice.in | the sequencer's RTL in Icarus through XSPICE d_cosim, behind kit buffers on every pin but the digital clock; make writes build/sequencer/sequencer_rtl.spice from it with the image's path |
| scripts/sequencer_clock.tcl | writes the RTL benches' digital clock, a d_source file and its model line, at build time |
| layout/ota_p.tcl, layout/ptat_ref.tcl | Magic scripts that draw the two core blocks on the PDK's device generators |
| benches/ | ngspice testbenches, one for each figure group |
| scripts/rules.tcl | the project's own measurement of LU.b and the wide-metal spacing rules on a GDS, with KLayout |
| scripts/layout_png.tcl | writes the layout pictures in doc/ |
| model/arireg_model.sv | real-number SystemVerilog model of the regulator, with the sequencer's RTL inside |
| benches/model.tcl, benches/model/ | model bench: block simulations for the model's parameters, the model in Icarus and the transistors' wake-up at the same corner |
| benches/seqbench.tcl, benches/seqbench/ | the sequencer's self-checking Icarus testbench and reset test around the model |
| flow/ | the sequencer through the PDK's stock OpenROAD flow (slow and fast corners, 5 % derate, 10 MHz) |
| scripts/settle.tcl | reads ngspice wrdata and print output and measures edges and settling |
| scripts/plots.tcl | writes the datasheet's curves from the testbenches at tt with gnuplot |
| sweeps/ | job lists of the runs outside CI (corner crossings, slow supply ramp) |

## Layout

ota_p and ptat_ref are drawn by short Tcl scripts in Magic (batch, no display) on the PDK's sg13g2 device generators, and `make layout` writes build/layout/ota_p.gds and build/layout/ptat_ref.gds. Each script places the devices, their dummies and ties, and draws every wire of its block. The other blocks stay schematics.

| Block | Matching | Area (signoff run of its own configuration) | Wiring capacitance (same run, Magic extraction) |
|---|---|---|---|
| ota_p | input pair in two rows ABBA / BAAB with dummies, NMOS loads and mirrors as one row of equal 6 um / 12 um units (D T3 T4 T3 T6 T5 T6 D), T7 and T8 as ABBAABBA with dummies, T9 to T12 from equal units | 7946 um2 | 253 fF |
| ptat_ref | xm1 in the middle of a 3 x 3 array of its eight xm2 units, the PMOS mirror and outputs interdigitated in two rows of equal units, loop and detector resistor segments side by side in one array with dummies at both ends, the sense capacitor beside them | 8984 um2 | 454 fF |

Both blocks sit in a substrate-tie ring with tie rows between their device rows, and every port is labelled on metal in the top cell. signoff checks each against the PDK's KLayout DRC deck and its schematic (netgen LVS), extracts its capacitance with Magic, and simulates the extracted netlist in every bench of the whole regulator and in its own configuration (signoff/ota_p.toml: DC gain over the gate window, signoff/ptat_ref.toml: start-up). Magic writes no EXTBlock or nSD over the rppd and rhigh resistors, so layout/ptat_ref.tcl adds them to the GDS. `make rules` runs scripts/rules.tcl on both layouts and is part of `make test`. `make pictures` writes doc/ota_p_layout.png and doc/ptat_ref_layout.png.

![ota_p](doc/ota_p_layout.png)

![ptat_ref](doc/ptat_ref_layout.png)

The sequencer netlist (build/sequencer/sequencer.spice) is generated by scripts/synth_sequencer.tcl and scripts/gate_spice.tcl from the RTL and the PDK's standard-cell transistor netlists, with VDDL and VSS as supplies. It is never edited. Synthesis may use one cell beyond plain logic, the clock gate sg13g2_lgcp_1, which the RTL instantiates.

The benches absent, dip, glitch and loadstep, the transistor wake-up of the model bench and the slow supply ramps simulate arireg_rtl, in which the sequencer's RTL runs in Icarus inside ngspice (XSPICE d_cosim). Every input and output of the RTL except the clock passes through an sg13g2_buf_1 at transistor level on VDDL, so the level shifters and the pins are driven and loaded by a kit cell as in the synthesised netlist, and no bridge touches an analog block. The input bridges switch at VDDL / 2 and the output bridges ramp in 2 ns. Only the RTL sees the clock, so these benches drive it as a digital signal straight into the d_cosim instance, from an XSPICE d_source (sequencer_clock). Its edges are those of the gate benches' pulse at VDDL / 2, rising at 50.5 ns and every 100 ns after and falling 50 ns later, for 2 ms. `make build` compiles the RTL with the kit's cell models into build/sequencer/sequencer_rtl.vvp and writes its absolute path into build/sequencer/sequencer_rtl.spice. scripts/sequencer_clock.tcl writes the clock's edges into build/sequencer/sequencer_clock.txt and the model line that reads them into build/sequencer/sequencer_clock.spice, which the benches include. ngspice lowers the case of both paths, so where the build folder's path has capitals the Makefile links the image and the clock file from a lower-case folder under /tmp named by a checksum of the path. The slow ramp fails before it starts if it would outlast the clock. The model bench runs benches/top.sp with `--swap arireg=arireg_rtl` and two `--replace` options, which scripts/tran_bench.tcl applies to the deck's instance and to its clock source and resistor, so that the digital clock drives the RTL there too. The top and off benches keep the synthesised gates at transistor level and the analog clock with its 100 Ohm source, because they measure the sequencer's own supply current and its leakage in deep sleep.

At tt the RTL sequencer gave the same figures as the gates to within 0.6 mV, 0.6 nA and one maximum time step (7 ns) in the power-good latency of loadstep, and PG came 0.5 ns later. With the gates at transistor level, dip took 989 s of processor time, loadstep 559 s and the model bench 386 s at tt. With the RTL, the digital clock took the place of the analog one and gave the same figures within 1 mV and one maximum step. The processor time of each bench at tt (user and system time of `signoff sim`, one core, on a machine shared with other runs) fell as follows, with the time points of the attempt that ended clean.

| Bench at tt | RTL, analog clock | RTL, digital clock |
|---|---|---|
| absent | 128 s (12815 time points) | 15 s (1909) |
| dip, 0 and 5 mA | 486 s (27056 and 27053) | 84 s (8667 and 8685) |
| glitch | 158 s (17315) | 49 s (4371, second attempt) |
| loadstep | 137 s (14329) | 27 s (3498) |
| model, with the wake-up at 5 mA | 103 s (7627 in the wake-up) | 41 s (1542) |

The benches that run the sequencer (top, off, absent, dip, glitch, loadstep) are started through scripts/tran_bench.tcl. ngspice can stop at a clock edge with "timestep too small", and in the RTL benches ngspice can back out of a step that Icarus has already run, which the Icarus shim reports as a time reversal. The script then runs the same deck again from the start with another maximum step, reports only a run that ends without an error, and prints the number of attempts as tran_attempts. These benches use the default tolerances with gmin=1e-10 and 1 TOhm from every node (rshunt), because looser tolerances made the stops frequent and once let the sequencer skip a wait without any error, and those that wake the regulator check the sequencer's step spacing against the clock. The slow supply and load ramps (supplyslew, loadslew) run the analog blocks alone with every enable high, and fail if BIAS_OK or VDD_OK falls or the comparator reads VOUT low, the conditions under which the sequencer would keep every enable and power-good. The design notes describe the failures.

## Use

The project needs the tools of its machine: ngspice, Yosys (with read_slang), Icarus Verilog, tclsh with tcllib, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the sign-off command that judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending).

```
make             # builds the sequencer and runs the whole regulator at the typical corner, 0 and 5 mA
make test        # Tcl and Icarus tests, then signoff run on every configuration in signoff/
make crossings   # each block's shortest bench at the crossings of the ranges, outside CI
make slow-ramp   # the whole regulator on a 1 ms VDD ramp with EN high, outside CI (4 to 12 minutes a corner)
make slow-ramp-short  # the same on a 100 us ramp, outside CI (under 2 minutes at tt)
make layout      # the GDS of ota_p and ptat_ref
make rules       # the project's measurement of LU.b and the wide-metal spacing on both layouts
make flow        # the sequencer through the OpenROAD flow into build/flow
make pictures    # the layout pictures in doc/
make plots       # the datasheet's curves in doc/, from the testbenches at tt (needs gnuplot)
```

`.ci/run` installs the Debian packages it needs, builds everything, prints signoff/pending, runs `make test` and prints its wall and CPU time.

## Documents

All are in doc/.

- Datasheet: pins, operating conditions, every figure of the specification with its run and margin, the main curves, the supply currents, the real-number model and the changes from the 5 V sizing of the reused OTA.
- Design review: the findings of the reviews of the plan, of the first cut and of the repairs, each with the run that covers it.
- Design notes: the design failures met so far, with cause and fix.
- Corner crossings, slow supply ramp (1 ms) and supply ramp of 100 us: the runs outside CI, written by scripts/sweep.tcl.
