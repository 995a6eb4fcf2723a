arireg datasheet
================

arireg is a 1.20 V linear regulator for the switchable core domain of a
low-power microcontroller on IHP SG13G2. It runs from a 3.0 to 3.6 V supply
(VDD) over -20 to 105 C, delivers 0 to 5 mA, and is switched off in deep
sleep. An sg13_hv PMOS pass device is driven by a symmetric P-input OTA that
is biased from a self-biased PTAT reference, so that the amplifier's
transconductance stays flat over temperature. A second instance of the same
OTA is the power-good comparator. A supply monitor keeps the pass device off
while VDD is below its range. A sequencer on the 1.2 V logic supply (VDDL)
brings the blocks up in order and reports power-good (PG) and a fault.

Every figure in this datasheet comes from SG13G2 simulations in ngspice. A
figure names the testbench, the corner and the netlist that gave it. The
error amplifier and the reference are drawn, and their extracted netlists
(devices and wiring capacitance) are simulated wherever they appear. The
supply monitor, supply guard, pass stage, divider, level shifters and the
sequencer are schematics. The sequencer is simulated as the transistor
netlists of its synthesised standard cells in top and off, and as its RTL
in Icarus inside ngspice, behind transistor-level kit buffers, in the other
benches that clock it (marked RTL sequencer).

Block diagram
-------------

::

     VDDL side                         VDD side
                                                     ibias_ea                 gate
     EN, CLK,  +-----------+ en_bias  +-------+     +----------+ ------> +--------+ ------> +-------------+
     RST_N --->| sequencer | en_amp   | ls_up |---->| ptat_ref |         | ota_p  |         | pass_stage  |--+--> VOUT
               |           |--------->|  x3   |     |          |         |  error |<- vfb   | interlock   |  |
     PG    <---|           | en_pass  +-------+     +----------+         |  amp   |<- VREF  | Cc, Rz      |  |
     FAULT <---|           |                           |    | bias_ok    +--------+         | Cout 100 pF |  |
               |           |<- bias_ok  +---------+    |    +-----------------------------> +-------------+  |
               |           |<- vdd_ok   | ls_down |<---+ ibias_pg                                            |
               |           |<- vout_low-|   x3    |<-- ota_p comparator <-- vpg ---- divider <--------------+
               +-----------+            +---------+      (VREF at INP)                vfb, vpg
                                             ^
                                             +------ vdd_monitor (VDD tap against VREF)

Pins
----

=====  ================  =========  =================================================================
Pin    Domain            Direction  Function
=====  ================  =========  =================================================================
VDD    3.0 to 3.6 V      supply     analog supply, pass device source
VDDL   1.08 to 1.32 V    supply     logic supply of the sequencer and the level shifters
VSS    0 V               supply     ground
VREF   0.600 V           input      reference from the system; VDD_OK is held low while it is missing
EN     VDDL              input      high to run, low for deep sleep
CLK    VDDL              input      10 MHz clock; must run while EN is high, because PG and FAULT
                                    move only on its edges; may run or stop in deep sleep
RST_N  VDDL              input      asynchronous reset of the sequencer, active low; hold RST_N
                                    or EN low until VDDL is up, or FAULT may power up set and
                                    stay high until EN falls
VOUT   1.20 V            output     regulated core supply, 0 to 5 mA, 100 pF on chip
PG     VDDL              output     power-good
FAULT  VDDL              output     BIAS_OK not within 40 clocks while VDD is in range, or power-good
                                    not within 100 clocks; cleared by EN low
=====  ================  =========  =================================================================

Operating conditions
--------------------

==========================  ==============================  ===========================================
Condition                   Range                           Note
==========================  ==============================  ===========================================
VDD                         3.0 to 3.6 V                    VDD_OK falls near 2.76 V and rises near 2.84 V (monitor, tt, schematic)
VDDL                        1.08 to 1.32 V                  may be absent while VDD is up
temperature                 -20 to 105 C
load                        0 to 5 mA
load slew                   at most 0.05 mA/us              for VOUT within 3 % (loadslew)
VDD slew                    at most 0.05 V/us               above the monitor's trip, for VOUT within
                                                            3 % and a truthful PG (supplyslew, dip)
capacitance at VOUT         none beyond the 100 pF on       the phase margin at 0 mA falls below
                            chip                            45 deg with about 250 pF more (ac runs
                                                            with it added, every corner, extracted
                                                            core, outside the project's benches;
                                                            design review, finding R19)
==========================  ==============================  ===========================================

The corners of the specification are tt (tt, 3.3 V, 27 C, VDDL 1.20 V),
slow_cold (ss, 3.0 V, -20 C, VDDL 1.08 V, wcs passives) and fast_hot (ff,
3.6 V, 105 C, VDDL 1.32 V, bcs passives).

Operation
---------

With EN low every block is off and the sequencer's clock is gated, so deep
sleep draws leakage only, whether or not CLK runs. When EN rises the
sequencer enables the reference and the supply monitor, waits until BIAS_OK
and VDD_OK have held for 12 synchronised clocks, enables both OTAs, and 5
clocks later releases the pass device. The error amplifier pulls the pass
gate down from VDD, and the loop takes VOUT to twice VREF. PG is asserted
after the comparator has reported VOUT above 95 % of 1.20 V on 4 consecutive
clocks, and falls after 2 samples of VOUT low, or at once when BIAS_OK or
VDD_OK falls. The pass stage holds its gate at VDD unless both enables,
BIAS_OK and VDD_OK are high, so VOUT stays off while VDD is below its range
and while VDDL is absent.

Supply edges and reference
--------------------------

A supply dip below the monitor's falling trip (about 2.76 V) sends the
sequencer back to its bias step. VDD_OK reaches the pass stage's interlock
through an RC that delays its fall by 53 to 131 ns (pass stage alone,
fast_hot to slow_cold, schematic), so that PG, which falls through its level
shifter and the synchronisers' clear within tens of nanoseconds, is low
before the pass gate is cut, also at 5 mA. PG stays truthful only when VDD
reaches the trip at the stated slew; a faster fall, such as a dip to 1.0 V
within 1 us at 5 mA, takes VOUT below 1.14 V while PG is still high (RTL
sequencer, extracted core, tt, slow_cold and fast_hot, in runs outside the
project's benches).

EN may be high while VDD ramps up. The bias time-out counts only while
VDD_OK is high, so a slow ramp raises no FAULT, and the regulator wakes once
VDD has passed the monitor's rising trip. On a ramp from 0 V to 3.0 V in
1 ms with EN high, PG came at VDD 2.845 to 2.854 V, VOUT peaked at 1.208 V
at most and FAULT stayed low (make slow-ramp, every corner, RTL sequencer,
extracted core). On a ramp of 100 us PG came at 2.98 to 3.00 V and VOUT
peaked at 1.216 V at most (make slow-ramp-short, every corner, RTL
sequencer, extracted core).

A glitch faster than the monitor, which needs 133 to 186 ns to see a supply
that falls at 2 V/us (monitor, every corner with 30 mismatch samples,
schematic), is caught by supply_guard.
It keeps a memory of VDD on 0.5 pF behind 1 MOhm, and a wide PMOS between the
memory and VDD sets a latch once VDD has fallen about a threshold voltage
below it. The set latch holds the pass gate at VDD and pulls the VDD_OK of the
interlock and the sequencer low, so PG falls at once and the regulator comes
back through its ordinary wake-up when the sequencer has cleared the latch
with en_pass. Without it, a 30 ns glitch from 3.6 V to 2.4 V at 5 mA took
VOUT to 0.32 V and then 1.33 V (glitch, fast_hot, extracted core, before
the guard). The latch sets for 30 ns falls of about 0.53 V (fast_hot) to
0.80 V (slow_cold) (guard alone, schematic), so at tt a glitch from 3.3 V to
3.0 V is ridden by the loop (VOUT down to 0.94 V for 45 ns with PG high;
glitch, tt, RTL sequencer, extracted core), while at
fast_hot a glitch from 3.6 V to 3.0 V restarts the regulator. With 30 ns
glitches to 2.4 V and to 3.0 V at 5 mA VOUT stays at or below 1.275 V
(glitch, slow_cold, RTL sequencer, extracted core).

VOUT and the power-good threshold are set by VREF: the loop regulates
2 x VREF and the comparator compares a tap of VOUT with VREF, so with VREF at
0.5 V the output is 1.00 V and PG rises near 0.95 V (seqbench, real-number
model: VOUT 1.002 V when PG rose). The supply monitor's
trips follow VREF too (about 4.61 x VREF falling and 4.72 x VREF rising;
monitor, tt, schematic). The
monitor holds VDD_OK low while VREF is below about 0.11 x VDD (0.33 V at
3.0 V, 0.40 V at 3.6 V), so a reference that arrives after EN delays the
wake-up and leaves no FAULT: the bias time-out runs only while VDD_OK is
high. It does so also when EN rises while VREF already sits at a low
level, because the reference check is held in its "missing" state until the
monitor's divider has settled. With VREF at 0.24 V VDD_OK stays below 3 mV
(monitor_vref_enable, monitor, 30 samples at every corner, schematic).

PG and FAULT move only on clock edges, so CLK must run while EN is high. With
CLK stopped and EN high, an overload or a supply dip leaves PG as it was.

Electrical characteristics
--------------------------

Each result is the worst over the three corners, with the corner and the
netlist of the run (clean-clone run of the project's CI, ``signoff run
signoff/arireg.toml``, which ended SIGNOFF PASS). Extracted core means ota_p and ptat_ref extracted
from their layouts and the other blocks as schematics. The margin is the
distance from the result to the limit.

.. list-table::
   :header-rows: 1
   :widths: 34 14 20 10 22

   * - Row of the specification
     - Limit
     - Result (worst corner)
     - Margin
     - Run (bench, netlist)
   * - function_tt: VOUT error after power-good, 0 and 5 mA
     - at most 3 %
     - 0.040 % (tt, 0 mA)
     - 2.96 %
     - top at tt, extracted core
   * - function: the same at every corner
     - at most 3 %
     - 0.200 % (slow_cold, 5 mA)
     - 2.80 %
     - top, extracted core
   * - vout_0ma: VOUT at 0 mA, 3 sigma of 30 mismatch samples
     - 1.164 to 1.236 V
     - 1.193 to 1.208 V (fast_hot)
     - 28 mV
     - dcload, extracted core
   * - vout_5ma: VOUT at 5 mA, 3 sigma of 30 mismatch samples
     - 1.164 to 1.236 V
     - 1.192 to 1.206 V (fast_hot)
     - 28 mV
     - dcload, extracted core
   * - wake: EN to VOUT within 2 %, 5 mA
     - at most 10 us
     - 7.57 us (slow_cold)
     - 2.43 us
     - top, extracted core
   * - phase_margin, 0 and 5 mA
     - at least 45 deg
     - 69.5 deg (tt, 0 mA)
     - 24.5 deg
     - loop, extracted core
   * - quiescent: VDD current at 0 mA, divider included, tt
     - at most 70 uA
     - 56.9 uA
     - 13.1 uA
     - top at tt, extracted core
   * - power_down: VDD and VDDL current at 105 C, CLK running
     - at most 2 uA
     - 1.82 uA (fast_hot)
     - 0.18 uA
     - off, extracted core
   * - load_regulation: VOUT change from 0 to 5 mA
     - at most 10 mV
     - 2.06 mV (fast_hot)
     - 7.94 mV
     - dcload, extracted core
   * - gm_flatness: error amplifier gm max/min, -20 to 105 C
     - at most 1.15
     - 1.020 (slow_cold)
     - 0.130
     - gm, extracted core
   * - bias_startup: enable or supply ramp to 90 % of the final current
     - at most 2.0 us
     - 0.42 us (slow_cold)
     - 1.58 us
     - bias, extracted ptat_ref
   * - model_agreement: wake-up of the model against the transistors, 5 mA
     - at most 15 %
     - 2.88 % (fast_hot)
     - 12.1 %
     - model, model and RTL sequencer with extracted core
   * - logic_bench: failures of the sequencer's bench
     - 0
     - 0
     - none
     - seqbench, RTL and model in Icarus
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     - none
     - seqbench, RTL and model in Icarus
   * - logic_routed: routing violations
     - 0
     - 0
     - none
     - flow, routed sequencer
   * - logic_setup: setup slack, slow corner, 5 % derate
     - at least 0 ns
     - 78.39 ns
     - 78.39 ns
     - flow, routed sequencer
   * - logic_hold: hold slack, fast corner, 5 % derate
     - at least 0 ns
     - 0.12 ns
     - 0.12 ns
     - flow, routed sequencer
   * - wake_fast (stretch): EN to VOUT within 2 %, 5 mA
     - at most 3 us
     - 7.57 us (slow_cold), missed
     - -4.57 us
     - top, extracted core
   * - psrr (stretch): supply rejection at 100 kHz, 0 and 5 mA
     - at least 30 dB
     - 12.0 dB (slow_cold, 0 mA), missed
     - -18.0 dB
     - psrr, extracted core

The project adds rows of its own for the conditions that a processor's
supply imposes: supply ramps and dips, load slews, VDDL absent and the
power-good timing.

.. list-table::
   :header-rows: 1
   :widths: 34 14 20 10 22

   * - Row of the project's own
     - Limit
     - Result (worst corner)
     - Margin
     - Run (bench, netlist)
   * - gain_window: ota_p DC gain from VDD - 1.6 V to VDD - 0.45 V
     - at least 50 dB
     - 51.5 dB (fast_hot)
     - 1.5 dB
     - ota_gain, extracted ota_p
   * - startup: ptat_ref enable to the current within 10 %
     - at most 2.0 us
     - 0.42 us (slow_cold)
     - 1.58 us
     - ptat_start, extracted ptat_ref
   * - model_unity_gain: loop unity-gain frequency at 5 mA, slow_cold
     - at most 0.45 MHz
     - 0.420 MHz
     - 0.030 MHz
     - modelfit, extracted core
   * - wake_peak: VOUT peak during wake-up
     - at most 1.32 V
     - 1.208 V (slow_cold, 0 mA)
     - 112 mV
     - top, extracted core
   * - pg_after_vout: lowest VOUT while PG is high
     - at least 1.14 V
     - 1.193 V (slow_cold, 5 mA)
     - 53 mV
     - top, extracted core
   * - absent_peak: VOUT peak with VDDL absent, VDD to 3.6 V
     - at most 1.32 V
     - 0.383 V (slow_cold)
     - 0.937 V
     - absent, RTL sequencer, extracted core
   * - absent_current: supply current with VDDL absent
     - at most 2 uA
     - 0.42 uA (slow_cold)
     - 1.58 uA
     - absent, RTL sequencer, extracted core
   * - vref_late_off: VOUT with EN high while VREF is at 0 V
     - at most 0.1 V
     - 0.073 V (slow_cold)
     - 27 mV
     - absent, RTL sequencer, extracted core
   * - vref_late_peak: VOUT peak once VREF rises 10 us after EN
     - at most 1.32 V
     - 1.205 V (slow_cold)
     - 115 mV
     - absent, RTL sequencer, extracted core
   * - ramp_peak: VOUT peak, 3 us VDD ramp with EN high, 0 and 5 mA
     - at most 1.32 V
     - 1.207 V (slow_cold, 0 mA)
     - 113 mV
     - dip, RTL sequencer, extracted core
   * - trip_peak: VOUT peak, VDD 2 us just below the monitor's trip
     - at most 1.32 V
     - 1.201 V (fast_hot, 0 mA)
     - 119 mV
     - dip, RTL sequencer, extracted core
   * - dip_peak: VOUT peak, VDD at 0.05 V/us to 2.64 V, 2 us there, then
       to 1.0 V in 1 us, 2 us there and back in 1 us
     - at most 1.32 V
     - 1.202 V (fast_hot, 0 mA)
     - 118 mV
     - dip, RTL sequencer, extracted core
   * - pg_after_vout_dip: lowest VOUT while PG is high, ramp and that dip
     - at least 1.14 V
     - 1.179 V (slow_cold, 5 mA)
     - 39 mV
     - dip, RTL sequencer, extracted core
   * - glitch_peak: VOUT peak, 30 ns VDD glitches to 2.4 V and to 3.0 V, 5 mA
     - at most 1.32 V
     - 1.275 V (slow_cold)
     - 45 mV
     - glitch, RTL sequencer, extracted core
   * - glitch_pg_late: PG high with VOUT below 1.14 V, the same glitches
     - at most 1.0 us
     - 0.052 us (slow_cold)
     - 0.95 us
     - glitch, RTL sequencer, extracted core
   * - range_low, range_high: VDD 3.6 to 3.0 to 3.6 V at 0.05 V/us
     - 1.164 to 1.236 V
     - 1.179 to 1.220 V (slow_cold)
     - 15 mV
     - supplyslew, extracted core
   * - load_ramp_low, load_ramp_high: 0 to 5 mA and back at 0.05 mA/us
     - 1.164 to 1.236 V
     - 1.180 to 1.224 V (slow_cold)
     - 12 mV
     - loadslew, extracted core
   * - pg_drop: PG high with VOUT below 1.14 V, 100 ns load step and release
     - at most 1.0 us
     - 0.74 us (slow_cold)
     - 0.26 us
     - loadstep, RTL sequencer, extracted core
   * - monitor_fall: VDD_OK falling trip, 3 sigma of 30 samples
     - 2.65 to 2.85 V
     - 2.690 to 2.831 V (fast_hot)
     - 19 mV
     - monitor, schematic
   * - monitor_rise: VDD_OK rising trip, 3 sigma of 30 samples
     - 2.75 to 2.95 V
     - 2.761 to 2.908 V (slow_cold)
     - 11 mV
     - monitor, schematic
   * - monitor_safe: VDD_OK while disabled or below 2.5 V
     - at most 0.3 V
     - 0.014 V (fast_hot)
     - 0.286 V
     - monitor, schematic
   * - monitor_start: enable to VDD_OK
     - at most 1 us
     - 0.84 us (slow_cold)
     - 0.16 us
     - monitor, schematic
   * - monitor_ramp: VDD_OK below 2.5 V, 3 us ramp from 0 V, EN following VDD, 30 samples
     - at most 0.3 V
     - 0.078 V (slow_cold)
     - 0.222 V
     - monitor, schematic
   * - monitor_vref: VREF at which VDD_OK is released, 30 samples
     - 0.25 to 0.50 V
     - 0.347 to 0.450 V (fast_hot highest)
     - 50 mV
     - monitor, schematic
   * - monitor_vref_low: VDD_OK while VREF is below 0.25 V, 30 samples
     - at most 0.3 V
     - 0.005 V (fast_hot)
     - 0.295 V
     - monitor, schematic
   * - monitor_vref_enable: VDD_OK after EN rises with VREF held at 0.24 V, 30 samples
     - at most 0.3 V
     - 0.003 V (fast_hot)
     - 0.297 V
     - monitor, schematic
   * - monitor_edges: VDD_OK edges through the monitor bench, 30 samples
     - exactly 8
     - 8 in every run
     - none
     - monitor, schematic

Curves
------

.. figure:: wake.png

   VOUT and PG from EN at 1 us, 5 mA, tt, extracted core (top).

.. figure:: loadstep.png

   A 0 to 5 mA load step at 10 us and its release at 14 us, each in 100 ns,
   tt, extracted core (loadstep). This step is faster than the stated load
   slew, and VOUT leaves the 3 % band; PG falls within 1 us.

.. figure:: loop.png

   Loop gain at 0 and 5 mA, tt, extracted core (loop).

.. figure:: gm.png

   Error amplifier transconductance from -20 to 105 C, biased by ptat_ref,
   tt, extracted core (gm).

.. figure:: ota_p_layout.png

   ota_p as drawn by layout/ota_p.tcl, 7946 um2.

.. figure:: ptat_ref_layout.png

   ptat_ref as drawn by layout/ptat_ref.tcl, 8984 um2.

Supply currents
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Current (top, off and absent, extracted core)
     - tt
     - slow_cold
     - fast_hot
   * - VDD at 0 mA, running, divider included
     - 56.5 uA
     - 40.0 uA
     - 89.7 uA
   * - VDDL, running, 10 MHz clock
     - 11.4 uA
     - 9.6 uA
     - 18.6 uA
   * - VDD and VDDL asleep at 105 C, CLK running
     - 0.50 uA
     - 0.26 uA
     - 1.82 uA
   * - of which VDDL
     - 0.50 uA
     - 0.26 uA
     - 1.79 uA
   * - VDD and VDDL at 105 C after EN fell, CLK stopped
     - 0.55 uA
     - 0.54 uA
     - 1.48 uA

The sleep currents are taken at 105 C at every corner. Nearly all of the
sleep current is leakage of the sequencer's standard cells on VDDL, largest
at the ff process and 1.32 V. The quiescent current at fast_hot is above the
specification's 70 uA, which holds at the typical corner only. With VDDL
absent and VDD at 3.6 V the regulator draws at most 0.41 uA (absent,
slow_cold).

Stretch goals
-------------

Two rows of the specification are stretch goals, printed and not binding.
Both are missed and are out of reach with this architecture.

A Miller-compensated loop rejects supply ripple only up to its unity-gain
frequency. Above it the pass device's gate follows VOUT's reference rather
than VDD, and the rejection at a frequency f is about 1 + f_u / f. With f_u
near 0.36 MHz at 0 mA and slow_cold (loop, extracted core) the rejection at
100 kHz is about 1 + 3.6, 13 dB, against the 30 dB goal (psrr gives 12.0 dB).
30 dB would need f_u near 3 MHz, above the pass device's second pole at
about 0.8 MHz at 0 mA (the plan's estimate at slow_cold).

The wake-up goal of 3 us leaves no room for the sequence itself. At
slow_cold the monitor needs about 0.7 us (monitor, schematic), the sequencer's
waits from EN to en_amp are about 21 clocks, 2.1 us (top, extracted core),
and the amplifier slews the gate by about 1.3 V with 7 uA into the 12 pF of
the Miller capacitor and the gate, about 2.2 us (model bench, slow_cold),
before the loop settles to 2 %. The result is 7.57 us at 5 mA (top, extracted core).

Real-number model
-----------------

model/arireg_model.sv is a real-number SystemVerilog model of arireg with the
ports of the regulator (supplies and VREF as real, ILOAD as the load current)
for the chip team's simulations of the processor. The sequencer's RTL runs
inside it. Its parameters come from block simulations at the corner, which
the model bench (benches/model.tcl) runs on the same netlists before it
compares the model's wake-up with the transistors'.

The model bench prints every parameter it measured. The main ones, and
the wake-up of the model against the transistors at 5 mA, are:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model bench)
     - tt
     - slow_cold
     - fast_hot
   * - reference start-up, enable to BIAS_OK (model)
     - 0.13 us
     - 0.14 us
     - 0.13 us
   * - amplifier gm at balance (model)
     - 70.5 uS
     - 60.2 uS
     - 82.6 uS
   * - amplifier output current limit (model)
     - 10.3 uA
     - 7.1 uA
     - 12.6 uA
   * - Miller capacitor (model)
     - 10.8 pF
     - 11.9 pF
     - 9.8 pF
   * - loop unity-gain frequency at 5 mA (model)
     - 0.544 MHz
     - 0.420 MHz
     - 0.711 MHz
   * - pass device source-gate voltage at 0 and 5 mA (model)
     - 0.57 and 1.19 V
     - 0.68 and 1.28 V
     - 0.43 and 1.09 V
   * - comparator delay (model)
     - 0.37 us
     - 0.44 us
     - 0.32 us
   * - wake-up, model
     - 5.42 us
     - 7.55 us
     - 4.47 us
   * - wake-up, transistors (extracted core)
     - 5.43 us
     - 7.49 us
     - 4.51 us
   * - wake_error_pct
     - 0.12 %
     - 0.71 %
     - 0.78 %

A slip in the circuit moves the model with it, because the parameters are
measured again at every run. The planted fault with one Miller plate in
place of two doubles the unity-gain frequency that the model takes, to
0.81 MHz at slow_cold (model bench on a patched copy, extracted core).

Changes from the 5 V sizing of the reused OTA
---------------------------------------------

The error amplifier and the comparator follow the symmetric P-input OTA of
the reuse library (Optimised, reusable OTA circuits, section IV.A, Figure 1
and Tables 1 and 2): the input pair T1 and T2, NMOS loads and mirrors T3 to
T6 with the mirror ratio B, the PMOS mirror T7 and T8, and the bias mirrors
T9 to T12 fed by a pull-up bias current (section II). The library's sizing
was made for a 5 V automotive process, and every size was chosen again on
sg13_hv devices.

=======  ===========================  ===========================  ===================================================
Device   Library sizing (5 V)         arireg (SG13G2)              Reason
=======  ===========================  ===========================  ===================================================
T1, T2   30 um / 5 um, two devices    30 um / 2 um, four fingers   moderate inversion at 2.5 uA per side for a flat
                                                                   gm with the PTAT bias
T4, T5   8 um / 22 um                 6 um / 12 um                 22 um would put the mirror pole near the loop's
                                                                   unity-gain frequency; 12 um keeps 51.5 dB of gain
                                                                   at the top of the gate window (fast_hot)
T3, T6   8 um / 22 um, two devices    two 6 um / 12 um units       B = 2 kept, as a count of equal units
T7, T8   10 um / 15 um                40 um / 4 um, four fingers   W/L of 10 keeps the saturation voltage near
                                                                   0.2 V with the output 0.45 V below VDD
T9-T12   2 um / 2 um                  2 um / 4 um, T12 five units  longer for matching at 1 uA; a 5 uA tail
=======  ===========================  ===========================  ===================================================

The mirror ratio stays B = 2, so the output stage carries twice the current
of each input branch and the slew current is 10.3 uA at tt (model bench,
tt, extracted core). The gain over the
gate window from VDD - 1.6 V to VDD - 0.45 V is 56.3 dB at tt, 59.8 dB at
slow_cold and 51.5 dB at fast_hot (ota_gain, extracted ota_p). At fast_hot
it is set by the output conductance of T6, which rises with its drain
voltage (design notes).

The inputs work at 0.6 V, the reference and the feedback node. With the
inputs there, the pair's common source sits at 1.33 V and the load diodes at
0.91 V (operating point of the ota_gain deck, tt, extracted ota_p), so the pair stays 0.34 V from the edge of
saturation and the tail source has 2 V of headroom. An N-input pair at a
0.6 V common mode would leave its tail no headroom, because the pair's own
gate-source voltage is near 0.7 V on sg13_hv devices. The library's input
range of -0.3 to 2.8 V at 5 V describes another process and supply and was
not used.

Sources
-------

- Optimised, reusable OTA circuits (a copy-and-paste reuse library of OTA
  topologies), sections II and IV.A, Tables 1 and 2.
- SG13G2 process specification, HV-NMOS and HV-PMOS, for the device ranges.
