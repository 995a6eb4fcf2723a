Design review
=============

The plan of arireg was reviewed against the specification before design
work began, and a second review of the plan added one case. This table keeps
each finding with the run that covers it. Severity is the review's. Figures
are from signoff runs of the schematics (sg13_hv devices with estimated wire
loads) and name their bench and corner. A finding whose row is not met, or
whose bench is not built yet, stands on the pending list of signoff.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Phase margin near 40 deg at 0 mA, because the second pole at light
       load is lower than first estimated.
     - Divider bleed of 30 uA (40 kOhm). Miller capacitor of 10.8 pF (two
       cap_cmim) with a 10.9 kOhm rppd zero resistor.
     - loop: pm_deg, ugf_hz and gain_margin_db at 0 and 5 mA at every
       corner (row phase_margin).
   * - R2
     - high
     - Wake-up slew too slow at slow_cold with the input pair in weak
       inversion.
     - Input pair 30 um / 2 um in four fingers, gm/Id near 13 /V at 27 C and
       15 /V at -20 C. BIAS_OK handshake in place of a fixed wait.
     - top: wake_us at 5 mA at every corner (row wake); gm: gm_ratio (row
       gm_flatness).
   * - R3
     - high
     - Pass device released before the 3.3 V side is ready, with VDDL absent
       or during a VDD ramp with EN high, so VOUT rises far above 1.2 V.
     - The pass stage holds its gate at VDD unless EN_PASS, EN_AMP and
       BIAS_OK are all high (three-input NAND on VDD). Every ls_up output
       settles low with VDDL absent. The sequencer returns to its bias step
       when BIAS_OK falls, and a supply monitor in ptat_ref pulls BIAS_OK
       low while VDD is below about 2 V, so a dip of VDD restarts the
       sequence. (Since the review of the first cut, the monitor is a block
       of its own and the interlock has a fourth input, VDD_OK; see R12.)
     - absent: vout_peak_v and iabsent_ua with VDDL absent at 3.6 V (rows
       absent_peak and absent_current); dip: vout_ramp_peak_v through a
       3 us VDD ramp with EN high (row ramp_peak) and vout_peak_v through
       the dip after power-good (row dip_peak). These rows are the
       project's own. The 1 ms ramp with EN high is a make target outside
       CI (see R16).
   * - R4
     - high
     - Divider ratio mismatch near 1.1 % at 3 sigma with two large halves.
     - 114 equal rhigh units of 7 um by 1.68 um, taps at 57, 60 and 76
       units. The netlist is typed out by scripts/divider.tcl.
     - dcload: vout at 0 and 5 mA with 30 mismatch samples at every corner
       (rows vout_0ma and vout_5ma), vfb_ratio printed beside it.
   * - R5
     - high
     - Comparator output undefined while disabled, so PG can rise with VOUT
       at 0 V, or the pass device conducts in deep sleep.
     - A disabled ota_p drives its output to VDD. The sequencer counts the
       comparator only while en_pass is asserted. See also C1.
     - top: vout_pg_min_v at every corner and load (row pg_after_vout);
       off: ioff_ua at 105 C (row power_down). The sequencer's logic bench
       is not built yet.
   * - R6
     - medium
     - Load regulation near 40 mV with too little amplifier gain, and no
       headroom for T8 at fast_hot, 0 mA.
     - T7 and T8 at 40 um / 4 um in four fingers (W/L = 10), mirror ratio
       B = 2. The gain over the gate window has no bench yet and is on
       the pending list (see the design notes). The load regulation row
       holds.
     - dcload: load_reg_mv at every corner (row load_regulation).
   * - R7
     - medium
     - A start-up that injects whenever the loop is off draws current in
       deep sleep.
     - The start-up device is in series with a switch gated by EN and is
       driven only while BIAS_OK is low.
     - off: ioff_ua at 105 C (row power_down); bias: start_us (row
       bias_startup). The planted fault on the start-up must fail
       bias_startup.
   * - R8
     - medium
     - Power-down needs clock edges, so with CLK stopped the enables stay
       high.
     - EN low (or RST_N low) clears the enable synchroniser at once, and
       every other flip-flop is reset by its output, without a clock.
     - off: EN falls after PG, CLK stops 50 ns later, ioff_ua 20 us later
       (row power_down).
   * - R9
     - medium
     - The slow-ramp start-up time cannot pass when it is timed from the
       start of the ramp.
     - Three cases: enable, a 0 to 3.0 V ramp over 1 ms with EN high timed
       from VDD = 3.0 V, and re-enable after a 100 ns EN pulse. The worst is
       judged.
     - bias: start_us, three values at every corner (row bias_startup).
   * - R10
     - medium
     - A load resistor of 1.2 V / iload is infinite at 0 mA.
     - The load is a conductance of iload / 1.2 V.
     - top at 0 mA prints iq_ua (row quiescent).
   * - R11
     - medium
     - Both stretch rows are out of reach with a Miller loop: PSRR near
       14 dB at 100 kHz and wake-up above 3 us.
     - None. Both rows stay printed as unmet stretch rows.
     - psrr: psrr_db at every corner (row psrr); top: wake_us (row
       wake_fast).
   * - C1
     - high
     - A disabled comparator reads as power-good. With the plan's input
       order the comparator output stayed high for 0.73 us after en_amp at
       slow_cold with vpg at 0 V (block transient of ptat_ref and ota_p,
       schematic), longer than the synchroniser and the four counted
       clocks, so PG could rise with VOUT near 0 V.
     - The comparator instance has its inputs exchanged, so a high output
       means VOUT low and the disabled state reads as VOUT low. The
       sequencer input is VOUT_LOW.
     - top: vout_pg_min_v of at least 1.14 V at every corner, 0 and 5 mA
       (row pg_after_vout, the project's own).

Review of the first cut
-----------------------

The first cut was reviewed once it ran at every corner on the schematic.
Its findings R12 to R18 changed the plan: a supply monitor of its own, a
gated sequencer clock, power-good that falls, load and supply transients
with stated slews, and a shorter CI run. Figures are from the schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12
     - high
     - A VDD dip above the old monitor's trip (1.4 V to 2.2 V) left BIAS_OK
       high, and VOUT peaked at 1.71 V on the return.
     - vdd_monitor: an rhigh tap of VDD against VREF with hysteresis, on
       only with en_bias, fails safe without bias. VDD_OK is the fourth
       input of the pass-stage interlock and reaches the sequencer through
       a third ls_down. The monitor inside ptat_ref is removed.
     - monitor: vdd_fall_v and vdd_rise_v with 30 mismatch samples at every
       corner (rows monitor_fall and monitor_rise), ok_low_max_v (row
       monitor_safe), start_us (row monitor_start). dip: VDD falling at
       0.05 V/us to 2.64 V, 2 us there, then to 1.0 V for 2 us (rows
       trip_peak, dip_peak, pg_after_vout_dip). supplyslew: 3.6 V to 3.0 V
       and back at 0.05 V/us, 0 and 5 mA (rows range_low, range_high).
       Clean-clone CI run, schematic: falling trip 2.691 V to 2.832 V and
       rising trip 2.759 V to 2.906 V over the corners at 3 sigma (10 mV/us
       ramp); peaks 1.202 V (fast_hot); lowest VOUT with PG high 1.180 V
       (slow_cold); in-range dip 1.179 V to 1.220 V (slow_cold).
   * - R13
     - high
     - The sequencer drew 12.7 uA from VDDL in deep sleep with CLK running.
     - The sequencer's clock passes through the kit's clock-gate cell
       (sg13g2_lgcp_1) with EN as its gate.
     - off: sleep with a free-running 10 MHz clock, ioff_ua at 105 C (row
       power_down): 1.82 uA at fast_hot, 1.79 uA of it from VDDL (clean-clone
       CI run, schematic).
   * - R14
     - high
     - Power-good never fell, also with VOUT at 0.79 V after a load step.
     - PG clears after VOUT_LOW on two consecutive synchronised clocks, and
       at once when BIAS_OK or VDD_OK falls.
     - loadstep: pg_late_us, the time PG stays high with VOUT below
       1.14 V after a 0 to 5 mA step in 100 ns (row pg_drop, at most
       1.0 us). tests/sequencer.test: PG and the return to the bias step
       after a 40 ns fall of VDD_OK (Icarus, RTL and netlist).
       pg_late_us 0.60 us at slow_cold (after the release), 0.43 us after
       the step at every corner (clean-clone CI run, schematic).
   * - R15
     - high
     - A 0 to 5 mA step in 100 ns took VOUT to 0.79 V, and the release to
       1.66 V.
     - The datasheet states 0.05 mA/us (5 mA in 100 us) as the largest
       load slew. The 100 ns step is printed, not judged. A transient clamp
       is not part of this design.
     - loadslew: 0 to 5 mA and back at 0.05 mA/us (rows load_ramp_low,
       load_ramp_high). loadstep: vout_step_min_v and vout_step_max_v.
       Load ramps 1.181 V to 1.223 V (slow_cold). The 100 ns step takes VOUT
       to 0.654 V, the release to 1.666 V and then down to 1.000 V
       (slow_cold); see the design notes on the release undershoot.
   * - R16
     - medium
     - FAULT was raised on a 1 ms supply ramp with EN high, and stayed.
     - The bias time-out counts only while VDD_OK is high. EN low clears
       FAULT.
     - tests/sequencer.test, case 9: VDD_OK low for 50 us with EN high, no
       FAULT (Icarus). make slow-ramp: the whole regulator on the 1 ms
       ramp at every corner, with no FAULT, PG at VDD 2.845 to 2.854 V and
       VOUT at most 1.208 V (slow_cold; sequencer RTL, extracted core).
       make slow-ramp-short: the same bench on a 100 us ramp, PG at VDD
       2.98 to 3.00 V and VOUT at most 1.216 V (slow_cold).
   * - R17
     - medium
     - The CI run took 38 minutes and 180 CPU-minutes, most of it in
       transients that stopped and were run again.
     - Default tolerances with gmin=1e-10 in the whole-regulator
       testbenches (the looser ones stopped and corrupted the sequencer),
       slow ramps on the analog blocks alone, shorter transients, and .ci/run
       prints its wall and CPU time.
     - .ci/run: the time line; tran_attempts of every transient.
       The first clean-clone run took 32 minutes and 169 CPU-minutes on
       8 cores, above the aim of about 100 CPU-minutes. The whole-regulator
       transients took 153 of them: dip 65, top 36, loadstep 36 and off
       16, and 37 of the 153 went into attempts that stopped. The second,
       with other simulations sharing the machine, took 36 minutes and
       188 CPU-minutes. Open, on the pending list (ci_time).
   * - R18
     - low
     - The ls_down comment on XMF named the wrong condition.
     - Comment corrected.
     - none

Review of the repairs
---------------------

The repairs were reviewed before the core is drawn on them. The review read
the changed netlists, RTL and testbenches and ran its own decks: whole-
regulator transients, analog-block transients and an Icarus testbench of the
sequencer (RTL and synthesised netlist). Those decks are not part of the
project. Where a finding is fixed, the test named here is the project's own.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - A fall of VDD_OK shorter than a clock period (VDD to 2.4 V for
       50 ns, tt, 5 mA) dropped PG through the gate on BIAS_OK and VDD_OK
       but was missed by the synchronisers, so PG rose again with VOUT at
       0.18 V and stayed high with VOUT below 1.14 V for 422 ns.
     - BIAS_OK and VDD_OK clear their synchronisers as they fall, and PG is
       gated by the synchronised flags, so any fall sends the sequence back
       to its bias step and PG returns only through its 4-clock filter.
     - tests/sequencer.test, case 2 (a 40 ns fall of VDD_OK): PG low and the
       sequence back at its bias step, RTL and netlist. The previous RTL
       fails three checks of this case. The review's glitch deck (VDD to
       2.4 V for 50 ns, tt, 5 mA, schematic) run again on the repaired
       sequencer: EN_PASS drops and the sequence restarts, and PG is high
       with VOUT below 1.14 V for 65 ns, before VDD_OK falls (see F4).
   * - F2
     - high
     - With the looser tolerances (reltol=5e-3 and others) four flip-flops
       switched in one 0.55 ns time step at a clock edge (fast_hot, 5 mA),
       a wait was skipped and EN_PASS never came, without any error.
     - Default tolerances with gmin=1e-10 in every testbench that clocks the
       sequencer, and a check of the step spacing in each of them.
     - measure/sequence.ctl in top, dip and loadstep: EN_AMP at least
       14 clocks after EN_BIAS, EN_PASS 500 ns after EN_AMP within 2 ns,
       printed as sequence_amp_clocks and sequence_pass_ns.
   * - F3
     - medium
     - A dip to 2.80 V, just above the monitor's trip, with 1 us edges took
       VOUT from 1.025 V to 1.350 V with PG high (tt, 0 mA). With 0.2 V/us
       edges VOUT stayed between 1.122 V and 1.273 V at every corner, still
       below 1.14 V.
     - The datasheet states 0.05 V/us as the largest VDD slew above the
       monitor's trip. The dip testbench falls at that slew.
     - dip (rows trip_peak, dip_peak, pg_after_vout_dip), supplyslew (rows
       range_low, range_high).
   * - F4
     - medium
     - Supply glitches with 10 ns edges get past the monitor: at fast_hot,
       5 mA, 3.6 V to 2.4 V for 30 ns, VDD_OK never fell, VOUT fell to
       0.31 V and then peaked at 1.43 V (analog blocks). The Miller
       capacitor holds the pass gate to VOUT, not to VDD.
     - Fixed later by supply_guard (see R22). A gate-to-VDD coupling would
       need about 1 nF.
     - glitch at every corner (rows glitch_peak and glitch_pg_late).
   * - F5
     - medium
     - The supply testbenches run at 0 mA only. The analog blocks at 5 mA
       stayed at or below 1.199 V through dips to 0.3 V to 2.64 V at every
       corner, but the restart of the whole regulator at 5 mA is not run.
     - Not fixed. A one-off run of the dip testbench at 5 mA (slow_cold,
       schematic) showed the race that this finding feared: PG stayed high
       for 12 ns while VOUT fell to 0.73 V, because the interlock cuts the
       pass gate within 10 ns of VDD_OK falling and PG falls through
       ls_down 15 ns later. Peaks stayed at 1.199 V. Fixed later: the
       interlock takes VDD_OK through an RC, 53 to 131 ns (see R22).
     - dip at 0 and 5 mA at every corner (row pg_after_vout_dip at both
       loads).
   * - F6
     - low
     - On a 100 us ramp from 0 V with EN following VDD, VDD_OK is above
       VDD / 2 between about 0.5 V and 1.0 V (tt), because the tail and the
       second-stage load are off there. VOUT cannot exceed VDD, and the
       interlock also needs BIAS_OK.
     - Fixed later: a junction capacitor from the second stage's output
       to VDD holds VDD_OK low while the monitor's current is still off.
     - monitor: a 3 us ramp from 0 V with EN following VDD, 30 samples at
       every corner (row monitor_ramp). Ramps of 100 us and 1 ms on the
       monitor alone were run by hand (at most 0.15 V below 2.5 V,
       slow_cold, schematic); they are not a project testbench.
   * - F7
     - low
     - With VREF at 0 V and EN high the monitor reads the supply as good.
     - Fixed later by the monitor's reference check (see R23).
     - monitor (rows monitor_vref and monitor_vref_low); absent (rows
       vref_late_off and vref_late_peak).
   * - F8
     - low
     - The monitor rows were read on a 50 mV/us ramp. At fast_hot the
       static falling trip is about 2.78 V, 18 mV above the ramp figure,
       which puts the +3 sigma falling trip near 2.84 V against the 2.85 V
       limit.
     - The monitor testbench ramps at 10 mV/us, and the rows name the
       ramp.
     - monitor, 30 samples at every corner (rows monitor_fall and
       monitor_rise): 2.773 V falling and 2.844 V rising at fast_hot
       without mismatch, against 2.761 V and 2.863 V on the old ramp.
   * - F9
     - low
     - The deep-sleep current with the clock running is 1.77 uA at
       fast_hot, 105 C (1.75 uA from VDDL), against 2 uA.
     - None. The margin left is the allowance for layout.
     - off: ioff_ua and ioff_vddl_ua at 105 C (row power_down): 1.82 uA in
       the clean-clone CI run after the synchroniser change, 0.18 uA
       below the limit.
   * - F10
     - low
     - If power-good is lost and not regained within 100 clocks, FAULT
       rises and stays until EN falls, while PG may return.
     - Described in the README (Operation).
     - tests/sequencer.test, case 4.
   * - F11
     - low
     - The analog-only slew testbenches printed, but did not enforce, that
       BIAS_OK and VDD_OK stayed high and the comparator read VOUT good.
     - supplyslew and loadslew fail if any of the three changes after the
       start.
     - supplyslew and loadslew at every corner.

Review of the built design and of the next plan
-----------------------------------------------

Once every row of the specification was signed off with the core drawn, the
built design was reviewed against a core domain's own capacitance, a late
reference, a supply glitch and a change of the output setting, and the plan
was extended. The findings R19 to R28 are the architecture's. R19 to R21 and
R27 belong to the core-domain and output-range work that follows and are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R19
     - high
     - The phase margin at 0 mA falls below 45 deg with about 250 pF of core
       capacitance beside the 100 pF output capacitor.
     - Not built yet: a stated largest core capacitance and a loop that
       holds 45 deg up to it.
     - Not built yet. The loop bench checks the output at the operating
       point of each ac run (R25), which such a sweep needs.
   * - R20
     - high
     - A core that starts its load at power-good steps VOUT far outside
       3 %; the stated load slew is 0.05 mA/us.
     - Not built yet: a faster stated slew with and without core
       capacitance, and the chip-level wake-up.
     - Not built yet. loadslew holds 0.05 mA/us today (rows load_ramp_low
       and load_ramp_high).
   * - R21
     - high
     - A change of the output setting would leave VOUT below the 0.90 V band
       (down) or PG high below the new threshold (up).
     - Not built yet: the 0.90 V output range.
     - Not built yet.
   * - R22
     - high
     - A 30 ns VDD glitch from 3.6 V to 2.4 V with 10 ns edges at 5 mA
       took VOUT to 0.32 V and then 1.33 V (glitch, fast_hot, schematic
       with the extracted core), because the monitor needs 100 to 300 ns to
       see a falling supply and the gate was low when VDD returned. In a
       dip at 5 mA PG stayed high for 12 ns with VOUT at 0.73 V.
     - supply_guard: a memory of VDD (1 MOhm, 0.5 pF) and a wide PMOS that
       sets a latch when VDD falls a threshold below it; the latch holds the
       pass gate at VDD and pulls the VDD_OK of the interlock and the
       sequencer low, and en_pass low clears it. The interlock takes VDD_OK
       through an RC (53 to 131 ns), so PG falls first in a dip.
     - glitch: 5 mA, glitches to 2.4 V and to 3.0 V at every corner (rows
       glitch_peak and glitch_pg_late); dip at 0 and 5 mA (rows ramp_peak,
       dip_peak, trip_peak, pg_after_vout_dip).
   * - R23
     - medium
     - With VREF low, VOUT and PG follow it, and with VREF at 0 V the monitor
       read the supply as good.
     - vdd_monitor compares VREF with a string node at 0.109 x VDD, with
       its own stage and hysteresis, and holds VDD_OK low below it. The
       README and the datasheet state that VOUT, PG and the trips follow
       VREF above that. The model's trips and power-good threshold scale
       with VREF, and its monitor reads a missing VREF as supply low.
     - monitor: VREF falling, held at 0 V through an enable and rising,
       30 samples at every corner (rows monitor_vref, monitor_vref_low);
       absent: VREF rising 10 us after EN with the whole regulator (rows
       vref_late_off, vref_late_peak, no FAULT); seqbench: VREF late and
       VREF at 0.5 V; monitor: EN rising while VREF is held at 0.24 V,
       30 samples at every corner (row monitor_vref_enable). The reference
       check is held at 'missing' for 0.28 us (tt) to 0.37 us (slow_cold)
       after enable (vdd_monitor alone, schematic), while
       the string settles.
   * - R24
     - medium
     - PG and FAULT move only with clock edges, so with CLK stopped and EN
       high PG can stay high through an overload.
     - The pin tables of the README and the datasheet state that CLK must
       run while EN is high.
     - none (a condition of use)
   * - R25
     - medium
     - Each ac run of the loop bench finds its operating point again, and a
       point that does not regulate raised no error.
     - Every ac run carries its own output voltage: a behavioural source
       multiplies VOUT by a unit ac source of zero dc, so its small-signal
       value is the operating point's VOUT. The bench fails when it is more
       than 3 % from 1.20 V.
     - loop: vout_op_voltage_v and vout_op_current_v at every corner and
       load. In the clean-clone run every ac run regulated at 1.1993 to
       1.2014 V. The psrr bench checks its ac run the same way.
   * - R26
     - medium
     - CI took about 210 CPU-minutes, twice its aim, mostly in clocked
       transients with the sequencer's gates at transistor level.
     - The sequencer's RTL runs in Icarus inside ngspice (d_cosim) behind
       transistor-level kit buffers in absent, dip, glitch, loadstep and the
       model bench's wake-up; the model's parameters have a bench of their
       own (modelfit), which the Miller fault reruns; dcload reads both
       loads from one start-up; windows and waits are cut to what their
       figures need (see the design notes). top and off keep the gates.
     - .ci/run prints its time: 102.2 CPU-minutes and 14 minutes 49 s on
       8 cores in the clean-clone run with the digital clock (20 minutes
       and 149.0 CPU-minutes before it), inside the budget of 150 and above
       the aim of 100 (pending row ci_time). The README gives CPU-minutes
       by bench.
   * - R27
     - low
     - The power-down margin is 0.18 uA for the cells of the output setting,
       and top's load draws less current at 0.90 V.
     - Not built yet: part of the 0.90 V output range.
     - Not built yet. off: ioff_ua at 105 C (row power_down).
   * - R28
     - low
     - The README's diagram, its slow-ramp page and two of its claims were
       wrong.
     - The diagram shows three ls_up, three ls_down, the supply monitor and
       the supply guard; the slow-ramp page is written by make slow-ramp;
       the README says which dips restart the sequence and that PG follows
       VREF.
     - none

Review of the supply protection as built
----------------------------------------

Once the supply guard, the monitor's reference check and the interlock's
delayed VDD_OK were built, they were reviewed against supply events and
mode changes, and the clean-clone CI of that tree was measured on a second
machine of the same kind. The whole regulator was run on glitches of other
depths and widths outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R29
     - medium
     - Glitches between the monitor's trip and the guard's threshold, 60 to
       250 ns long, were estimated to pass both detectors. Runs at tt and
       slow_cold (0.5 to 0.65 V falls for 100 to 200 ns) restarted the
       regulator with no overshoot.
     - None in the circuit.
     - Not built yet: a third glitch in the glitch bench, VDD to 2.65 V for
       150 ns, with the pass stage drawn.
   * - R30
     - medium
     - The tree that took 140 to 149 CPU-minutes on one machine took 191
       on another of the same kind.
     - The benches with the sequencer's RTL take a digital clock that only
       the RTL sees, and dcload reads its 0 mA and 5 mA rows from one run.
     - .ci/run prints its time: 102.2 CPU-minutes in the clean-clone run
       after both changes, 133 on a machine 30 % slower. The README gives
       CPU-minutes by bench.
   * - R31
     - low
     - The sequencer cell's reason in the signoff configuration said that
       its logic bench was pending, and the README's first paragraph read
       "A sg13_hv PMOS".
     - Corrected.
     - none
