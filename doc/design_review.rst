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
       sequence.
     - absent: vout_peak_v and iabsent_ua with VDDL absent at 3.6 V (rows
       absent_peak and absent_current); ramp: vout_peak_v through a 3 us
       VDD ramp with EN high (row ramp_peak); dip: vout_peak_v through a
       VDD dip to 1.0 V after power-good (row dip_peak). These rows are
       the project's own. The 1 ms ramp with EN high is not run yet and is
       on the pending list.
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
