Design notes
============

Each entry is a failure met while bringing arireg up, with its cause and the
fix that was made. Figures name the bench, corner and netlist that gave them.

Comparator polarity in the disabled state
-----------------------------------------

In the first plan the power-good comparator compared vpg against VREF with
its output high for "VOUT good". A disabled ota_p drives its output to VDD,
so before en_amp the comparator already reported a good output. A
block-level transient at slow_cold (ptat_ref feeding the comparator, vpg at
0 V, en_amp rising after BIAS_OK, schematic) showed the output still high
0.73 us after en_amp. The two synchroniser stages and four counted clocks
sample it between 0.3 us and 0.7 us after en_amp, so PG would have risen
with VOUT near 0 V.

Fix: the comparator instance has its inputs exchanged (INP at VREF, INN at
vpg), so its output is high while VOUT is below 95 % of 1.20 V, and the
disabled state reads as "VOUT low". The sequencer input is named VOUT_LOW and
power-good needs four consecutive low samples while en_pass is asserted. The
project row pg_after_vout takes the lowest VOUT while PG is high in the top
bench and requires at least 1.14 V at every corner and load.

ngspice stops at clock edges of the sequencer
---------------------------------------------

The whole-regulator transients (top, off, supplies) stopped with "timestep
too small" at a clock edge, at a different edge for every change of load,
step or solver option. A shim around the kit's compiled PSP model, used only
for this diagnosis, showed the cause: within one Newton iteration at a clock
edge the clock inverter inside a flip-flop jumps to about 1e7 V, the PSP
evaluation returns NaN, and every later attempt starts from the NaN solution,
so the step is cut until ngspice gives up. A single toggling
sg13g2_dfrbpq_1 reproduces it within 60 us in three runs of eight, with any
integration method, with KLU, with rshunt and with an ideal clock. An
inverter chain never failed.

Fix: the option cshunt=5e-15 places 5 fF from every circuit node to ground,
which stands for the wiring of the blocks that are not drawn yet and keeps
the Newton steps at the edges small. With it the top bench ran at the typical
corner at 0 and 5 mA. The option applies to every bench. A run that still
stops is reported by signoff as not measured, never as a pass. The top bench
runs for 15 us (EN at 1 us, settled window from 10 to 15 us), which halves
the number of clock edges.

A resistive supply feed in the top bench made ngspice stop at clock edges for
the same reason, so the supplies are ideal sources at the corner voltage.

Error amplifier gain at the top of the gate window
--------------------------------------------------

With T7 and T8 at the library's W/L, the output PMOS T8 left saturation at
fast_hot and 0 mA, where the pass gate sits near VDD - 0.45 V, and the
amplifier gain fell well below 50 dB. T7 and T8 are now 40 um / 4 um in four
fingers (W/L = 10), which keeps their saturation voltage near 0.2 V there.

False BIAS_OK from the reference at a low supply
------------------------------------------------

During a supply ramp the start-up kick could lift the detector's sense node
before the replica branch conducted, so BIAS_OK rose while the loop was still
off and the start-up stopped. A 0.23 pF cap_cmim on the sense node makes it
charge more slowly than the replica gate, so the detector only trips on real
loop current.

Level shifter output glitch at power-up
---------------------------------------

A symmetric ls_up latch settled at random while VDD ramped with VDDL absent.
The latch is now asymmetric: a weak, long pull-up on the set side and a wide
pull-down that holds it low from leakage, plus a keeper stack gated by VDDL
that lifts the inverted node when both inputs are off. Every ls_up output
settles low with VDDL absent.

cap_cmim on a switching node
----------------------------

The kit's cap_cmim has a 55 mOhm series resistor. On a node that switches in
nanoseconds this adds a time constant of picoseconds, and ngspice stalled on
it. cap_cmim is used only where the node moves slowly (output, Miller
capacitor, the reference's sense node), and logic nodes carry cparasitic.

Narrow hv PMOS devices
----------------------

sg13_hv_pmos devices narrower than about 0.5 um carry more current than
their W/L predicts. The ls_up keeper stack was sized from simulation of the
stack itself, not from W/L scaling.

Measurement pitfalls in the benches
-----------------------------------

Two errors in the first measurement scripts gave wrong figures without an
error. In ngspice control blocks ">" redirects output, so comparisons use
gt, lt, ge and le. A let or meas that fails keeps the value of an earlier
run, so every measurement script first unlets its outputs and ends by
checking that each output exists, and quits with an error otherwise. The
tcltest suite runs these scripts on small decks with known answers.
