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

The whole-regulator transients (top, off and the supply sequences) stopped with "timestep
too small" at a clock edge, at a different edge for every change of load,
corner, step or solver option. A wrapper around the PDK's compiled PSP model,
used only for this diagnosis and not kept, showed the cause. Within one
Newton iteration at a clock edge the clock inverter inside a flip-flop jumps
to about 1e7 V, the PSP evaluation returns NaN, and every later attempt at
that time point starts from the NaN solution, so the step is cut until
ngspice gives up. A single toggling sg13g2_dfrbpq_1 over 600 clock cycles
stopped in two to seven runs of eight (clock edges from 0.8 to 1.5 ns), with
trap or gear integration, with 1 pF on the clock and with an ideal clock. A
chain of three inverters did not stop in eight runs. KLU, rshunt and a smaller maximum
step did not cure the whole sequencer.

Two measures keep the runs going. The option cshunt=5e-15 places 5 fF from
every circuit node to ground, which stands for the wiring of the blocks that
are not drawn yet and makes the stops rarer. The benches that run the
sequencer are started through scripts/tran_bench.tcl, which runs the same
deck again from the start with another maximum step, or with gear in place of
trapezoidal integration, when ngspice stops, and reports only a run that
reaches its end, with the number of attempts (tran_attempts). In the first
runs the top bench at slow_cold, 5 mA, stopped at 3.05 us with a 10 ns
maximum step and completed with 7 ns. The top bench also runs for 15 us
instead of 25 us (EN at 1 us, settled window from 10 to 15 us), which removes
100 clock cycles. The stops remain a lottery: a run that stops in every
attempt is reported as not measured and listed as pending.

A first retry inside the deck (a loop over tran commands in one ngspice run)
did complete, but signoff voids every run whose log holds the "timestep too
small" message, so the retries run as separate ngspice processes in a
command bench.

A resistive supply feed in the top bench made ngspice stop at clock edges for
the same reason, so the supplies are ideal sources at the corner voltage.

Output overshoot after a supply dip
-----------------------------------

In the first supply-sequence bench at tt (schematic), a dip of VDD from 3.3 V to 1.0 V
for 2 us, with 1 us edges, drove VOUT to 2.05 V when VDD returned. BIAS_OK
stayed high through the dip: the reference cannot run at 1.0 V, but the
detector's sense node kept its charge, so the sequencer kept every enable
and PG high. The error amplifier had pulled the pass gate to 0.55 V while
VOUT fell, and on the 2.3 V/us return of VDD the amplifier's 10 uA could not
lift the gate through the Miller capacitor, so the pass device conducted
fully and only the 30 uA bleed discharged the 100 pF afterwards.

Fix: ptat_ref has a supply monitor (a six-unit rhigh divider with its tap at
VDD / 3 on an NMOS, against a weak PMOS pull-up, 2 uA while enabled) that
discharges the sense node while VDD is low. BIAS_OK then falls, the
sequencer returns to its bias step, the pass stage holds its gate at VDD,
and the start-up kick is armed for the return of VDD. On a slow ramp of a
ptat_ref block transient (schematic) BIAS_OK falls at VDD = 1.91 V and rises
at 1.98 V at tt, 2.20 V and 2.26 V at slow_cold, 1.40 V and 1.51 V at
fast_hot.

Output overshoot at the end of a fast supply ramp
-------------------------------------------------

In the ramp bench at fast_hot (VDD from 0 V to 3.6 V in 3 us with EN high,
schematic), VOUT peaked at 1.343 V against the project's limit of 1.32 V.
The supply monitor releases BIAS_OK at about 1.5 V at fast_hot, and with a
wait of two clocks the sequencer asserted en_pass at about VDD = 2.8 V, while
VDD still rose at 1.2 V/us. The error amplifier slews the pass gate at about
10 uA over the 10.8 pF Miller capacitor, under 1 V/us, so the gate fell
behind VDD and the pass device overdrove the output.

Fix: the sequencer waits 12 clocks after the synchronised BIAS_OK before
en_amp, so en_pass comes about 2 us after BIAS_OK, when such a ramp has
ended. This adds 1 us to every wake-up.

Error amplifier gain at the top of the gate window
--------------------------------------------------

At fast_hot and 0 mA the pass gate sits near VDD - 0.45 V. The ota_gain
testbench (ota_p alone, open loop, 1 uA bias, DC sweep of the input) gave
48.5 dB at the top of the window at fast_hot with T3 to T6 at 4 um and T7,
T8 at 40 um / 4 um (schematic), against the plan's 50 dB. The operating
point showed the cause. The output conductance of the NMOS sink T6 rises
from 2.2e-8 S at VDS = 2.0 V to 1.3e-7 S at 3.1 V, four times that of T8,
so the loss is at the high drain voltage of the NMOS and not the headroom
of T8. Three changes were simulated at fast_hot (schematic):

=====================================================  ============
Change                                                 Lowest gain
=====================================================  ============
T7 and T8 80 um / 8 um                                 49.1 dB
T3 to T6 at 8 um length, T7 and T8 80 um / 8 um        50.5 dB
T3 to T6 at 12 um length, T7 and T8 80 um / 8 um       51.0 dB
=====================================================  ============

The third change cost the loop dearly. The larger gates at nleft, nright
and pgate lowered the amplifier's inner poles, the phase margin at 0 mA fell
from 75.7 to 63.0 degrees (loop, slow_cold, schematic), and VOUT overshot to
1.307 V during the wake-up at 0 mA (top, slow_cold, schematic), 13 mV inside
the project's limit. Each half of the change was then tried alone in the
gain testbench (lowest gain over the window, fast_hot) and the loop
testbench (0 mA, slow_cold), and the NMOS width was halved (schematic):

=====================================================  ============  ============
Change from the first sizing                           Gain          Phase margin
=====================================================  ============  ============
T3 to T6 at 12 um / 12 um units, T7 and T8 unchanged   50.3 dB       67.2 deg
T7 and T8 80 um / 8 um, T3 to T6 unchanged             49.1 dB       71.4 deg
T3 to T6 at 6 um / 12 um units, T7 and T8 unchanged    51.5 dB       70.2 deg
=====================================================  ============  ============

The narrow unit gave more gain than the wide one, and cost less phase. Fix: T4 and T5 are 6 um / 12 um, T3 and T6 two such units, and T7 and
T8 keep 40 um / 4 um. The gain over the window is 56.3 dB at tt, 59.8 dB at
slow_cold and 51.5 dB at fast_hot (ota_gain, extracted ota_p), the phase
margin at 0 mA 69.5 to 70.3 degrees over the three corners (loop, extracted
core), and the wake-up peak at 0 mA at slow_cold 1.201 V (top, schematic).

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

Three more slips of this kind were found later. The ramp testbench printed
as the monitor's trip the highest VDD while VDD_OK was low, which is the
rising trip plus its delay (3.01 V at tt); it now reads VDD where VDD_OK
first falls below half of VDD. The loadstep testbench summed the time with
PG high and VOUT low over the step and the release (see the release
undershoot below). ``make`` ran top with ``--at iload=0,0.005``, which makes
signoff judge every row at both loads, so the quiescent row, which holds at
0 mA, read 5052.9 uA at 5 mA and the default target failed; it now runs top
at the loads of its rows.

Operating point of the enabled regulator
----------------------------------------

The operating point of the analog blocks with every enable high often failed
to converge (singular matrix at the internal nodes of the rhigh units, then
failed gmin, source and transient stepping), at a different corner, load or
mismatch sample for every small change of the netlist. The self-biased
reference has a zero-current state as well, so the search from 0 V is hard.

The dcload bench no longer needs it: it starts from the all-off state,
enables the blocks at 0.1 us, and reads the settled output from a transient
at the load of the run, at 0 mA and at 5 mA. The loop and psrr benches need
an operating point for the AC analysis, so they give ngspice a starting
guess (.nodeset) on VOUT, the feedback node, the pass gate and the
reference's bias and detector nodes, and use 100 gmin steps. A guess only steers the search:
at tt and 0 mA, where the loop bench also converged without it, the phase
margin moved from 76.11 deg to 76.09 deg. The order of the
guesses mattered (another order failed at slow_cold, 5 mA), which shows how
narrow the margin still is.

With the supply monitor added, the operating point at 5 mA failed again in
loop at tt, slow_cold and fast_hot and in psrr at slow_cold and fast_hot
(gmin and source stepping fail, then the transient fallback stops with
"timestep too small"). Reaching 5 mA in steps from 0 mA, one op per step,
did not help: the log shows that every op starts its search again from zero
rather than from the solution before it. The cause is the fallback itself:
it ramps the supplies from zero, and an ideal 5 mA sink then pulls VOUT far
below ground. The load of loop and psrr is now ideal above 1.0 V and folds
back to a resistor below it (a B source of iload x min(1, max(0, vout))).
At the regulated 1.2 V it is the same ideal sink with zero small-signal
conductance. Both benches then converged at every corner and load, and the
twelve runs took 11 s instead of 2 min (loop, psrr; tt, slow_cold,
fast_hot; schematic).

Supply monitor
--------------

The supply monitor (vdd_monitor) replaced the monitor inside ptat_ref, whose
trip of 1.4 V to 2.2 V lay far below the supply range. Several first cuts
failed in its own testbench (monitor, schematic) before it met both windows:

- A large second-stage gate (32 um2) on the pair output slowed the
  comparator, and the 50 mV/us testbench ramp read trips of 2.60 V and
  2.95 V. A small device with the same W/L fixed it.
- A string of 96 units of 1 um by 25 um, with 5 fF on every node, settled in
  microseconds, so the start-up took more than 1 us. Nineteen narrow units of
  0.5 um by 62.5 um fixed it, because the string's time constant scales with
  the square of the width at a fixed resistance.
- With the tail biased from a PMOS diode and an 8.5 MOhm resistor, the bias
  lagged a 2 V/us supply drop, the comparator froze in the OK state and
  VDD_OK followed VDD down to 0.5 V. The tail now takes its gate from a node
  of the string, and the second-stage load has its gate on VSS, so a
  comparator that loses its current reads "VDD low".
- An rhigh pull-up on the second-stage output was slowed by its own
  capacitance and let VDD_OK rise during a fast supply rise from 0.5 V. It
  was replaced by a stack of long PMOS devices.
- With the input pair's bulk on its tail, the tail edge at enable kicked the
  tap and VDD_OK reached 0.15 V at fast_hot. The bulk is now on VDD.
- An NMOS capacitor from the top of the string to the tap, meant to speed up
  the response, lifted the tap to 0.86 V at enable and VDD_OK glitched high.
  It was removed.

The comparator delay is part of the trip that the testbench reads on its
ramp. On the first ramp of 50 mV/us the trips were about 2.75 V and 2.85 V
at tt, and on a ramp of 2.5 mV/us 2.767 V and 2.830 V (tt, schematic, hand
run). At fast_hot the static falling trip lay about 18 mV above the 50 mV/us
figure of 2.761 V, which put the +3 sigma falling trip near the 2.85 V limit
without the rows showing it. The testbench now ramps at 10 mV/us, which
reads 2.773 V and 2.844 V at fast_hot (monitor, schematic, no mismatch).

Reference through a supply dip without its monitor
--------------------------------------------------

With the monitor gone from ptat_ref, a dip of VDD could again leave BIAS_OK
high while the reference is starved. A ptat_ref block transient (schematic,
tt, slow_cold and fast_hot) held VDD at 0.8, 1.0, 1.3 and 1.6 V for 200 us
with EN following VDD. The loop never stopped (0.09 uA at slow_cold, 0.8 V)
and the current was back to its nominal value within 40 us of the return at
every corner and level. BIAS_OK therefore stays truthful enough for the
sequencer, and VDD_OK now covers the starved range: the pass stage and the
sequencer both act on VDD_OK, which falls at about 2.75 V.

Load and supply slew
--------------------

The loop moves the pass gate through the Miller capacitor at about 1 V/us,
and near 0 mA the pass device is in weak inversion with little gain. Load
ramps between 0 and 5 mA on the analog blocks (enables high, schematic, hand
runs) left the 3 % window unless they were slow:

=============  ===============  ===============  ===============
Ramp time      tt               slow_cold        fast_hot
=============  ===============  ===============  ===============
5 us           1.113-1.315 V    1.102-1.330 V    1.122-1.303 V
20 us          1.158-1.253 V    1.151-1.262 V    1.166-1.246 V
60 us          1.179-1.227 V    1.174-1.232 V    1.185-1.222 V
100 us         see loadstep     see loadstep     see loadstep
=============  ===============  ===============  ===============

The datasheet therefore states 0.05 mA/us (5 mA in 100 us) as the largest
load slew, and the loadslew testbench holds it at every corner. Supply ramps
from 3.6 V to 3.0 V and back behaved alike: 0.6 V in 5 us took VOUT to
1.150 V at slow_cold and 5 mA, in 10 us to 1.175 V. The stated supply slew is
0.05 V/us, held by the supplyslew testbench at 0 and 5 mA.

Power-good after a short supply dropout
---------------------------------------

The first repair of power-good gated PG with BIAS_OK and VDD_OK without a
clock and left the synchronisers as they were. A fall of VDD_OK shorter than
a clock period then dropped PG for the length of the fall only: the
synchronisers never saw it, EN_PASS stayed high, and PG came back with VOUT
collapsed. With VDD at 2.4 V for 50 ns (tt, 5 mA, schematic) PG rose again
with VOUT at 0.18 V and stayed high with VOUT below 1.14 V for 422 ns. BIAS_OK
and VDD_OK now clear their own synchronisers as they fall, and PG is gated
by the synchronised flags, so any fall sends the sequence back to its bias
step. The same deck then showed EN_PASS dropping and PG high with VOUT low
for 65 ns only, before VDD_OK fell at all. tests/sequencer.test holds the
case in Icarus, and the previous RTL fails three of its checks.

Sequencer corrupted by loose tolerances
---------------------------------------

With reltol=5e-3, vntol=5e-5, abstol=1e-11 and rshunt=1e11, four flip-flops
of the sequencer switched in one 0.55 ns time step at a clock edge while the
gated clock stood at 0.54 V (fast_hot, 5 mA, schematic). The timer jumped, a
wait was skipped and EN_PASS never came, and ngspice ended without an error.
The same options left PG low to the end of top at two of the five corner
crossings (ff at 105 C and 3.0 V, ff with wcs passives), which first looked
like a failure of the design, and stopped in all five attempts at a third
(ss with bcs passives). With the default tolerances all three reached PG
when the crossings were run again, and EN_PASS came 0.500 us after EN_AMP. The clocked testbenches now use the default tolerances, and
measure/sequence.ctl fails any run in which EN_AMP comes less than 14 clocks
after EN_BIAS or EN_PASS is not 500 ns after EN_AMP within 2 ns.

Power-good during a fast supply fall
------------------------------------

The first dip runs took VDD from 3.3 V to 1.0 V and to 2.64 V with 1 us
edges. Power-good stayed asserted while VOUT was below 1.14 V: the lowest
VOUT with PG high was 1.089 V in the dip to 1.0 V and 0.990 V in the dip to
2.64 V (dip and ramp, tt, schematic). The error amplifier moves the pass gate
at about 0.5 V/us, so a faster fall of VDD closes the pass device, and at
0 mA VOUT then sinks at the bleed rate (30 uA into 100 pF, 0.3 V/us). In the
dip to 1.0 V (2.3 V/us) VOUT crossed 1.14 V at VDD = 2.77 V, before VDD
reached the monitor's trip, so no monitor inside the window could have
cleared PG in time. In the dip to 2.64 V (0.66 V/us) VOUT crossed 1.14 V at
3.10 V. Power-good then fell only after the two comparator samples (about
0.5 us) or at the monitor's trip.

PG already falls without a clock when VDD_OK falls, and in the dip to 1.0 V
it fell 0.15 us after VOUT crossed 1.14 V, but a faster monitor could not
remove that interval.

The fall that keeps PG truthful is set by the amplifier's slew and the
loop's response. A fall at 0.2 V/us down to 2.64 V still left PG high with
VOUT at 1.117 V at slow_cold (dip, schematic), although it held at fast_hot
(1.152 V). The testbench therefore falls at 0.05 V/us, the supply slew that
also keeps VOUT within 3 % in the range, down to 2.64 V and faster below
it, where PG is already low, and returns in 1 us. At tt VOUT then stayed at
1.185 V or above while PG was asserted (dip, tt, schematic).

Undershoot after a fast load release
------------------------------------

At slow_cold the loadstep testbench failed: power-good was low at its end.
After the 5 mA release in 100 ns VOUT rose to 1.66 V, the amplifier drove
the pass gate to VDD, and the bleed current (22 uA at slow_cold) discharged
the 100 pF at 0.2 V/us. When VOUT reached 1.2 V the gate had to slew back
down before the pass device conducted again, and VOUT fell to 1.00 V, 3.5 us
after the release (loadstep, slow_cold, schematic). Power-good fell
correctly 0.55 us after VOUT crossed 1.14 V and had not yet returned when
the run ended 4 us after the release. The testbench also summed the time
with PG high and VOUT low over both events (1.04 us against the 1.0 us
limit), although they are separate latencies of 0.45 us and 0.55 us. It
now runs 6 us after the release, and pg_late_us is the larger of the two.
The undershoot is a consequence of the fast release, which lies outside the
stated load slew, and is printed with the 100 ns figures.

Power-good and the interlock at 5 mA
------------------------------------

The dip testbench runs at 0 mA. The same deck with a 5 mA load (a
conductance, as in top) run once at slow_cold read 0.727 V as the lowest
VOUT with PG high (schematic, three attempts). When VDD fell through the
monitor's trip, VDD_OK reached half of VDD at about 18.065 us, the interlock
pulled the pass gate from 1.47 V to 2.38 V within about 10 ns, and the
5 mA load discharged the 100 pF at 50 V/us. PG fell through ls_down and
the synchroniser clear at 18.083 us, 12 ns after VOUT had crossed 1.14 V.
The peaks stayed at 1.199 V. A delay of some 50 ns on the interlock's
VDD_OK input would let PG fall first.

Fix: the pass stage takes VDD_OK to its interlock through 250 kOhm of rhigh
and 0.25 pF. The four-high NMOS stack of the interlock lets go only near
1 V, so a fall of VDD_OK reaches the gate pull-up 53 ns (fast_hot), 90 ns
(tt) and 131 ns (slow_cold) late (pass stage alone, schematic), while PG
falls about 20 ns after VDD_OK. The dip testbench now runs at 0 and 5 mA,
and the lowest VOUT with PG high at 5 mA is 1.184 V at tt, 1.179 V at
slow_cold and 1.187 V at fast_hot, and 1.184 V at tt and 0 mA (dip,
schematic with the extracted core). At 5 mA a run costs 1100 s of CPU at
tt, 1040 s at slow_cold and 1340 s at fast_hot, about as much as at 0 mA
(1170 s at tt). A supply that falls at the stated 0.05 V/us moves by under
7 mV in the delay.

ngspice stops at clock edges, cures tried
-----------------------------------------

The repaired sequencer, the supply monitor and the longer supply and load
sequences made the stops described above more frequent: the first loadstep
run at tt stopped in five attempts in a row, each at a clock edge (1.55 us
to 9.5 us). The first 10 us of that run (the wake-up) stop at 4.75 us every
time with the looser tolerances, which gave a repeatable case for the cures.
Each line is one run of those 10 us at tt (schematic):

===============================================  =====================
Options on top of cshunt=5e-15                   Result
===============================================  =====================
default tolerances                               ran through, 5.2 min
reltol=5e-3 vntol=5e-5 abstol=1e-11 rshunt=1e11  stopped at 4.75 us
the same without rshunt                          stopped at 1.40 us
the same with cshunt=20e-15                      stopped at 4.75 us
the same with gear integration                   stopped at 1.55 us
the same with gmin=1e-10                         ran through, 3.6 min
the same with gmin=1e-10, 7 ns maximum step      ran through
the same with gmin=1e-10, 5 ns maximum step      stopped at 8.70 us
the same with gmin=1e-10 and gear                stopped at 2.45 us
the same with gmin=1e-9                          ran through
default tolerances with gmin=1e-10               ran through, 5.0 min
the same with KLU                                ran through, 7 % faster
===============================================  =====================

The sequencer alone, clocked for 20 us at fast_hot, ran through with the
default tolerances, with the looser ones and with trtol=20, but stopped at
4.05 us with rshunt=1e9, so the analog blocks make the stops more frequent
without being needed for them.

The table above came from one case at tt, and the looser tolerances with
gmin=1e-10 then went into every whole-regulator testbench. At slow_cold they
failed: top at 5 mA stopped in all five attempts (maximum step 10 ns to
2 ns), each at a rising clock edge between 1.4 us and 12.5 us, the dip and
ramp testbenches stopped in two attempts each, and the node named in the
message was the clock or the inverted power-good register. The stops were
repeatable, so each cure was tried on the same decks (slow_cold, schematic):

===========================================  ======================================
Change to the failing decks                  Result
===========================================  ======================================
itl4=100 on top of the looser tolerances     top and dip stopped at the same times,
                                             6.05 us and 2.45 us
smooth clock, looser tolerances              top stopped at 1.12 us, dip at 1.02 us
default tolerances with gmin=1e-10           top and dip ran through
===========================================  ======================================

The smooth clock was a behavioural source (tanh of a sine) with no
breakpoints, which rules out the breakpoint handling of the pulse source.

The whole-regulator testbenches therefore run with the default tolerances
and gmin=1e-10, and the attempts of scripts/tran_bench.tcl vary the maximum
step. Stops remain with these options, less often: in the clean-clone CI
run, 6 of the 18 whole-regulator runs stopped once or twice, each at a clock
edge with a last time step near 1e-20 s. A stop that late in a long run
costs up to 10 minutes of one core. The smooth clock did not cure them with
the default tolerances either: the dip testbench at tt stopped at 0.67 us
with it, where the pulse clock had run to 21.25 us.

Reference testbench stop at a crossing
--------------------------------------

At the crossing of ff, -20 C and 3.6 V the bias testbench stopped at 40 us
("timestep too small" at the supply of the 100 ns enable pulse case). With
gmin=1e-10 it stopped at the same time, and with trapezoidal integration it
ran through but read start times of 8.03 us and 250.6 us, which the other
cases of the same deck do not support. With abstol=1e-13 added to gear
integration it ran through and read 0.245 us. At the corners of the
specification the worst start-up is still 0.336 us (slow_cold, schematic).

First operating point of the whole regulator
--------------------------------------------

After the synchronisers of BIAS_OK and VDD_OK were given their own clear,
top at 0 mA and dip stopped at slow_cold in every attempt with "timestep too
small" at the initial time point: gmin and source stepping failed, the
transient fallback stopped, and the monitor's string read NaN. The same deck
with reltol=1e-3 alone, with gear integration or with gmin=1e-11 stopped in
the same way, and with rshunt=1e12 (1 TOhm from every node, as in dcload) it
converged and ran on. The whole-regulator testbenches now add rshunt=1e12,
which draws about 1 pA per volt at each node. The sleep current at fast_hot,
105 C read 1.82 uA with it and the new synchronisers, against 1.77 uA
before both (off, schematic); the share of each was not separated.

Running time of the whole-regulator testbenches
-----------------------------------------------

A clocked microsecond of the whole regulator costs 15 to 25 s of one core
with eight runs sharing the machine, about as much as the sequencer alone
(22 s at fast_hot), so most of it is spent in the sequencer's 23
flip-flops. The testbenches are therefore kept to the clocked time that
their figures need. The load and supply ramps at the stated slews last
100 us and 24 us, too long to clock, and run on the analog blocks alone
(loadslew, supplyslew), which fail if an enable condition changes. The 3 us
supply ramp with EN high is the first wake-up of the dip testbench rather
than a testbench of its own, and the settled window of top is 3 us. The
dip's fall at the stated 0.05 V/us (13 us at tt, 19 us at fast_hot) is the
longest clocked stretch left.

Slow supply ramp
----------------

``make slow-ramp`` (``tclsh scripts/sweep.tcl --jobs 3 --doc doc/slow_ramp.rst
--title "Slow supply ramp" sweeps/slowramp.jobs``) runs the whole regulator
on a 1 ms VDD ramp from 0 V to 3.0 V with EN high, at tt, slow_cold and
fast_hot, with the default tolerances and gmin=1e-10. A first start with the
looser tolerances was stopped after 25 minutes, when those tolerances were
found to corrupt the sequencer. The second start ran at the lowest priority
beside the other runs of the day, and each corner's ngspice was stopped by
hand after 86 minutes of wall time and about 60 minutes of processor time,
without a result. ngspice in batch mode writes no progress before it ends,
so the simulated time reached is not known. At the 15 to 25 s of one core
that a clocked microsecond costs, a 1 ms run needs about 4 to 7 hours of
one core for each corner, and a stop in one attempt starts it again. The
page that the target writes at its end does not exist yet, and the run stays
on the pending list. The behaviour that the run is meant to show is covered
in parts: the bias time-out counts only while VDD_OK is high
(tests/sequencer.test, 50 us with VDD_OK low and EN high, no FAULT), and the
pass device stays off until VDD_OK, BIAS_OK and both enables are high.


The 1 ms ramp was started again at the beginning of the work on the supply
guard, with the sequencer at transistor level and the design as it then
stood. At tt and fast_hot ngspice ran for 2 hours and 5 minutes of wall time
without a result, and at slow_cold the first attempt stopped with "timestep
too small" after 85 minutes and the second began from the start. The runs
were stopped then, because their design was no longer the one being signed
off and they could not finish within the working session. The deck was then
run with the sequencer's RTL in Icarus (``--swap`` to arireg_rtl, which the
slow-ramp configuration now uses). A 100 us ramp took 1063 to 1342 s of wall
time for each corner on a shared machine, so a 1 ms ramp needs about 3 to
4 hours for each corner. Three 1 ms runs with the RTL were started and were
stopped after 25 minutes to leave the machine to the clean-clone CI run,
without a result.

Fix: ``make slow-ramp-short`` runs the same testbench on a ramp from 0 V to
3.0 V in 100 us at the three corners, and its page (doc/slow_ramp_100us.rst)
stands for the slow ramp until a 1 ms run has finished. On the guarded
design with the fail-safe monitor (extracted core, sequencer RTL) PG came at
VDD 2.984 to 3.000 V, FAULT stayed below 1e-5 of VDDL and VOUT peaked at
1.209 V (fast_hot) to 1.216 V (slow_cold).

With the digital clock of the RTL benches (see CI time) the 1 ms ramp runs
to its end. Started with ``signoff sim`` on the slow-ramp configuration
(schematic with the extracted core), it took 215 s of processor time at tt,
about 200 s at slow_cold and 700 s at fast_hot, where the first attempt
(20 ns) ended with a time reversal and the second (10 ns) ran clean. PG came
at VDD 2.847 V (tt), 2.845 V (slow_cold) and 2.854 V (fast_hot), VOUT peaked
at 1.201 V, 1.208 V and 1.202 V, and FAULT stayed below 1e-5 of VDDL.
``make slow-ramp`` then ran the same jobs on the design with the monitor's
hold of the reference check and wrote doc/slow_ramp.rst with the same
figures to within 0.1 mV. The 100 us page was written again on that design
as well, and it stays as a second, faster ramp.


Drawing the core
----------------

ota_p and ptat_ref are drawn by layout/ota_p.tcl and layout/ptat_ref.tcl on
the PDK's Magic device generators. These failures were met while drawing
them, each seen in Magic's own DRC, in the PDK's KLayout DRC or in the LVS
of signoff.

=================================================  ==================================================
Failure and cause                                  Fix
=================================================  ==================================================
A plain Magic extraction of the written ptat_ref   The script patches the GDS in Tcl before it ends,
GDS lost every rppd and rhigh. Magic wrote no      with 111/0 over every rppd and rhigh and 7/0 over
EXTBlock (111/0) over the resistors and no nSD     every rhigh, each equal to the resistor's pSD box.
(7/0) over rhigh.
The generator's w is the width of one finger, so   The w=10u ng=2 units are drawn as w 5, nf 2.
``w 10 nf 2`` extracted as 20 um.
The generator's own vias left Metal2 pads below    The devices of ptat_ref are drawn without the
the minimum area (M2.d) on the small devices of    generator's vias, and the script draws 0.4 um
ptat_ref.                                          pads.
The generator's port labels (D, G, S in every      The devices of ptat_ref are drawn with
device cell) joined unrelated nets of ptat_ref     ``doports 0``.
once the layout was flattened.
Tie rows of ota_p ended 0.2 um short of the ring   The rows abut the ring, so the diffusions merge.
(Act.b).
VDD via stacks sat on the end of a tap's Metal1    The VDD trunk moved by 0.5 um.
(V1.c).
Two Via3 on the degen riser of ptat_ref were       The resistor input runs on the degen track.
0.33 um apart (V3.b).
A misplaced switch still gave a GDS, with Magic    The scripts stop without a GDS when Magic's DRC
DRC errors in it.                                  count is not zero, and delete any old GDS first.
Two slips in the GDS patch of ptat_ref: a hex      Fixed (``scan %lx``, ``Scc``).
scan that Tcl's expr refused and a wrong record
header format.
=================================================  ==================================================

The project's rule script (scripts/rules.tcl) grew the ties with KLayout's
minkowski_sum at first, which took 28 to 36 s on an array of 800 standard
cells. It now grows convex pieces of the ties with arcs of its own (8.6 s).
Its first search for neighbours of a wide line reached twice the least
space and missed the 0.59 um case of the 10 um class, so it searches three
times the least space.

The planted start-up fault after drawing
----------------------------------------

The planted fault ptat_startup was a patch to the schematic of ptat_ref. Once
ptat_ref was drawn, every bench simulated its extracted layout, so the patch
moved no row and the first clean-clone run with the extracted core failed its
faults check. The patch now makes the same slip in the schematic and in
layout/ptat_ref.tcl (xk1's drain on nbias), as a designer who draws to a wrong
schematic would, and the fault rebuilds the layout. LVS still matches, and the
bias testbench at tt misses bias_startup (the reference never starts).

First maximum step of the long clocked testbenches
--------------------------------------------------

In the two clean-clone runs before the model was added, the dip testbench
stopped at a clock edge in its first attempt (10 ns maximum step) in all six
of its runs, between 16 us and 24 us of simulated time, and loadstep in four
of six. The repeated attempts with 7 ns completed in five of six and three
of four runs. Each stop cost 9 to 15 minutes of one core. The two testbenches
now start with 7 ns and keep 10 ns as a later attempt. top, off and absent
stopped in one of their 24 runs and keep their first step.

Real-number model, sequencer testbench and flow
-----------------------------------------------

=================================================  ==================================================
Failure and cause                                  Fix
=================================================  ==================================================
FAULT stayed unknown in the model's Icarus run.    The model passes EN and RST_N to the sequencer
With EN low from time zero the sequencer's         1 ps late.
flip-flops never saw a falling clear edge.
The loop's phase margin at 5 mA is 97 to 105       The model takes any margin above 89 degrees as 89,
degrees (the Miller zero), and the two-pole        which settles as a single pole at f_u.
equation then gave a negative second pole.
The pass device's gate capacitance came out at     The deck holds the gate at VDD and reads only the
-139 pF at fast_hot: the hot pass device           imaginary part; the bench refuses a capacitance
conducts in weak inversion with the gate at        that is not positive.
VDD - 0.3 V, and its transconductance entered
the measured current.
ngspice's wrdata wrote into the project's root.    ngspice runs inside the run's folder.
A recovered "singular matrix" warning of the       The bench fails on error lines, "timestep too
reference deck at slow_cold was counted as a       small", the exit status and missing outputs only.
failure.
A planted fault with four Miller plates was not    The planted fault has one plate in place of two,
caught with a figure: at slow_cold the wake-up     and a row of the project's own bounds the
left the transistor bench's window, so the run     unity-gain frequency that the model measures
failed instead of missing a row.                   (0.45 MHz at slow_cold, the plan's bound).
Tests of the bench helpers found four silent       Each now fails: a vector the wave file lacks, a
answers: a missing wave column read as empty, a    time outside the wave, a figure printed twice,
sweep starting above the balance point gave a      and a log with counts but no check.
gm of zero, a figure printed twice kept its
last value, and a sequencer log with its counts
and no check passed.
The flow stopped in the power grid (PDN-0185) at   CORE_UTILIZATION is 50 %.
60 % utilisation: the core was narrower than the
stock grid's TopMetal2 strap offset.
The flow platform's Liberty files are an older     Every Liberty file of the flow comes from the
revision with other footprint names than the       PDK, as for scripts/synth_sequencer.tcl.
PDK's.
=================================================  ==================================================

Curves for the datasheet
------------------------

The first run of scripts/plots.tcl stopped at the wake-up curve. It runs
``signoff sim`` on the top testbench at 5 mA alone, and signoff exits
non-zero there because the quiescent row, which is judged at 0 mA, reads the
5 mA supply current as missed. The script now ignores that exit status and
instead requires the run's deck and a non-empty wave file from its own
second ngspice run.

Sequencer RTL inside ngspice
----------------------------

The clocked benches absent, dip and loadstep, and the model bench's
transistor wake-up, run the sequencer's RTL in Icarus through XSPICE d_cosim
(sequencer_rtl, behind sg13g2_buf_1 cells at transistor level). Three
failures were met in a trial deck of sequencer_rtl alone at tt, with its
inputs from ideal sources and the kit's buffer netlist.

=================================================  ==================================================
Failure and cause                                  Fix
=================================================  ==================================================
Every input read unknown. The bridges' digital     The digital nodes end in _d and the analog nodes
nodes had the names of the subcircuit's ports      between the cells and the bridges in _a.
(EN, CLK), so they were the analog ports
themselves.
EN_AMP came 16 clocks after EN_BIAS instead of     The input bridge has one threshold, VDDL / 2, for
17. The input bridge had a band from 0.5 V to      both levels, so its output is never unknown.
0.7 V, and a time point inside the band on a
clock edge took the clock from 0 to unknown to
1, which Icarus counts as two rising edges.
With the image under a folder named with           The Makefile refuses a build path with capitals,
capitals, vvp printed "Unable to open input        and scripts/tran_bench.tcl fails a run whose log
file" and ngspice ran to the end with the RTL's    holds that message.
outputs low and exited without an error.
ngspice lowers the case of sim_args.
=================================================  ==================================================

Supply glitch at full load
--------------------------

A VDD glitch faster than the supply monitor passed the regulator unguarded.
The glitch testbench (whole regulator with its sequencer, 5 mA, a glitch from
the corner's VDD to 2.4 V and a second one to 3.0 V, each 30 ns long with
10 ns edges) took VOUT to 0.322 V and then to 1.328 V on the first design
(glitch, fast_hot, schematic with the extracted core), above the project's
1.32 V. VDD_OK stayed high, because the monitor needs 100 to 300 ns to see a
falling supply. The pass gate, held by the Miller capacitor, could not follow
the 1.2 V fall, so the pass device starved and the 5 mA load drained the
100 pF at 50 V/us. The error amplifier then pulled the gate down, and the gate
was too low when VDD came back. Runs of the analog blocks with every enable
high (schematic with the extracted core) showed how the overshoot grows with
the depth of the fall. Each cell gives the lowest and the highest VOUT:

=====  ===============  ===============  ===============
Fall   tt               slow_cold        fast_hot
=====  ===============  ===============  ===============
0.3 V  0.942-1.251 V    0.939-1.245 V
0.6 V  0.702-1.283 V    0.514-1.272 V    0.715-1.291 V
0.9 V  0.485-1.309 V                     0.503-1.313 V
1.2 V                                    0.322-1.329 V
=====  ===============  ===============  ===============

At slow_cold the fall to 2.4 V also tripped the monitor. A coupling
capacitor from the gate to VDD would need about 1 nF, so the fall is
detected instead.

Fix: a block of its own, supply_guard, keeps a memory of VDD on 0.5 pF behind
1 MOhm (0.5 us). A wide PMOS with its source and bulk on the memory and its
gate on VDD conducts once VDD has fallen below the memory by about its
threshold voltage, and sets a latch. The set latch holds the pass gate at VDD
through its own 4 um PMOS and pulls the VDD_OK that the pass stage and the
sequencer see low, so PG falls at once and the sequencer returns to its bias
step. The latch is cleared while en_pass is low, which restarts the regulator
through its soft wake-up. The block has no path from VDD to ground: it draws
1.5 nA at fast_hot, enabled or not (guard alone, schematic).

The first sizings were tried on the guard alone, with the largest 30 ns fall
(10 ns edges) that leaves the latch clear bisected at each corner
(schematic):

==========================================  ===========  ===========  ===========
Sensing PMOS and sink                       tt           slow_cold    fast_hot
==========================================  ===========  ===========  ===========
2 um, sink 0.3 um by 10 um                  0.90-1.05 V  0.90-1.05 V  0.75-0.90 V
10 um, sink 0.3 um by 40 um                 0.72-0.73 V  0.80-0.82 V  0.56-0.58 V
20 um, sink 0.3 um by 40 um                 0.70-0.72 V  0.78-0.80 V  0.53-0.54 V
20 um, sink 0.3 um by 160 um                0.72-0.73 V  0.82-0.84 V  0.56-0.58 V
40 um, sink 0.3 um by 40 um                 0.68-0.70 V  0.78-0.80 V  0.51-0.53 V
80 um, sink 0.3 um by 40 um                 0.70-0.72 V  0.80-0.82 V  0.51-0.53 V
==========================================  ===========  ===========  ===========

The longest sink raised the threshold instead of lowering it, because its
channel loaded the sense node and slowed the set. Widths beyond 20 um gained
under 20 mV. The block as built (20 um in two fingers with the 40 um sink,
the set gated by en_pass, and the clear described under the guard's
operating point below) reads 0.70-0.72 V, 0.78-0.80 V and 0.53-0.54 V.

The threshold follows the PMOS threshold voltage, and the testbench's falls
land on both sides of it. At fast_hot both glitches set the latch, the one to
3.0 V only 0.06 V above the threshold. At tt the fall to 2.4 V sets it and the
0.3 V fall is ridden through. At slow_cold the fall to 2.4 V stays 0.2 V below
the threshold, the monitor trips, and the gate is cut by the sequencer and the
interlock after the return. Either outcome keeps VOUT below 1.32 V, so a
threshold independent of the process, which would need a bias branch, was not
built. Results (glitch, schematic with the extracted core):

==============================  ==========  ==========  ==========
Figure                          tt          slow_cold   fast_hot
==============================  ==========  ==========  ==========
vout_peak_v                     1.250 V     1.273 V     1.199 V
pg_late_us (worse glitch)       0.045 us    0.052 us    0.009 us
lowest VOUT, first glitch       0.00 V      0.00 V      0.00 V
lowest VOUT, second glitch      0.940 V     1.199 V     0.00 V
PG back after the first glitch  5.95 us     7.75 us     5.15 us
==============================  ==========  ==========  ==========

Timing of the glitch testbench
------------------------------

The first glitch came at 9 us and the second 7 us later. At slow_cold the
first run failed: PG rose 8.45 us after EN (9.45 us), after the first
glitch. With the first glitch at 10 us the next run failed again: the
regulator restarted from the bias step, and PG was not back at the second
glitch at 17 us (it came back 7.75 us after the first glitch in the run
after). The glitches now come at 10 us and 19 us. At fast_hot, where the
second glitch restarts the regulator too, a restart takes 5.15 us, and the
run ends 6 us after the second glitch, at 25 us. One attempt that reaches
the end costs 745 to 810 s of CPU at a corner, and a stopped attempt adds
to it (328 s at slow_cold in the last run).

Operating point with the guard's latch
--------------------------------------

With supply_guard in place the loop testbench read a loop gain below 0 dB at
every frequency (loop, tt, 0 and 5 mA, schematic with the extracted core).
Its operating point had VOUT at 4 uV: the analog testbenches tie en_pass
high, gmin and source stepping failed as before, and ngspice's transient
from zero started the latch in its set state, which holds the pass gate at
VDD. A starting guess (.nodeset) of the clear state did not survive the
transient, and a weaker keeper of the set state did not change it either.

Fix: a PMOS behind a diode-connected PMOS clears the latch while VDD stands
two thresholds above the memory. That happens on a supply step from zero,
but not when a 30 ns glitch returns, because the memory then still lies
within a few tenths of a volt of VDD. The guard alone keeps the latch set
after the return of a 1.2 V glitch at every corner (schematic). The loop
testbench reads 69.5 deg at 0 mA and 97.3 deg at 5 mA again (loop, tt), and
psrr finds VOUT at 1.1996 V (psrr, tt). The AC testbenches also give the
clear state as a starting guess.

Supply monitor on a ramp from 0 V
---------------------------------

The first supply monitor held VDD_OK low only once its comparator ran. On a
supply ramp from 0 V with EN following VDD it read good far below its trip.
The table gives the range of VDD in which VDD_OK was above VDD/2 (monitor
alone, hand runs, schematic):

=============  ===============  ===============  ===============
Ramp time      tt               slow_cold        fast_hot
=============  ===============  ===============  ===============
3 us           0.67 to 2.20 V   0.82 to 2.15 V   0.47 to 2.33 V
30 us          0.55 to 1.19 V   0.71 to 1.25 V   0.33 to 1.12 V
300 us         0.46 to 0.82 V
=============  ===============  ===============  ===============

The second-stage load, eight long PMOS devices with their gates on VSS,
carries picoamperes below 0.6 V and a few nanoamperes at 1 V, and it has to
charge its own channel capacitance as well, so n2 stayed near a tenth of VDD
and the output NOR read good. A behavioural pull-up of 50 nA on n2 while VDD
was below 1.0 V cured every corner, and above that the load kept n2 up on a
3 us ramp. Four capacitors from n2 to a rising node were tried (3 us ramp at
every corner, falling delay from the monitor testbench at tt, schematic):

=================================================  ==================================================
Capacitor on n2                                    Result
=================================================  ==================================================
PMOS gate, 3 um by 3 um, well and diffusions on    Ramps from 3 us to 3 ms held, but the gate is in
VDD                                                inversion while n2 is low, and the falling delay
                                                   grew from 160 ns to 330 ns.
The same on ok_n instead of VDD                    Falling delay 245 ns, but on a 3 ms ramp at
                                                   fast_hot VDD_OK latched high from 0.2 V to 0.5 V.
p+ antenna diode of 20 um2 to VDD                  Falling delay 200 ns and the ramps held, but the
                                                   operating point of the testbench failed in 1 of 30
                                                   mismatch samples at tt (gmin and source stepping).
p+ fingers of a PMOS held off, 20 um in 10         Falling delay 195 ns (175 ns in the final circuit),
fingers, well on VDD                               the ramps held and every sample converged.
=================================================  ==================================================

Fix: the last line (xcu). A junction has most capacitance at zero bias, while
n2 sits at VDD, and less once n2 is low. On the 3 us ramp of the testbench
the highest VDD_OK below 2.5 V is 0.046 to 0.079 V over the three corners and
30 mismatch samples (row monitor_ramp). By hand, ramps of 30 us, 3 ms and
30 ms stayed below 0.08 V at every corner where they were run, and a DC
sweep from 0 V keeps VDD_OK below 0.021 V.

Reference check in the supply monitor
-------------------------------------

The reference check compares VREF with sref, a node two units above low, in a
comparator of its own (0.2 uA from xqt). Its failures on the way
(monitor, hand runs, schematic):

- xrh was first placed between the tap and sref, so that shorting it gave
  both checks hysteresis of the right sign. VDD_OK then chattered at both
  supply trips (eleven edges on a fall at 2 mV/us at tt, also at 10 mV/us at
  slow_cold), because xnh sat between string nodes of about 300 kOhm and its
  gate charge kicked the tap by more than the hysteresis at every edge of
  ok_n. A 0.5 um xnh and a slower ok_n did not cure it at slow_cold. The
  testbench read only the first crossing and passed. xrh went back to the
  bottom of the string, and the testbench now counts the edges of VDD_OK
  (ok_edges, row monitor_edges). The first version read 18 and 22 edges
  there at tt and slow_cold, against 8.
- With xrh at the bottom, sref is 0.109 VDD while VDD_OK is low and 0.115 VDD
  while it is high, a step of the wrong sign. xq3, switched in beside xq2
  while VDD_OK is high, overcomes it. While the check still acted on n2
  through an NMOS in series with xn3, VREF rising at 0.5 mV/us released
  VDD_OK twice at tt and slow_cold: e2 sat near that NMOS's threshold, n2
  near half the supply, and VDD_OK moved before xq3 took hold. Switching xq3
  from n2 made it worse (seven releases at fast_hot). The check now has a
  stage of its own (ref_n) into a three-input NOR. xq3 of 1.5 um still
  chattered at tt, and 2 um leaves 29 to 53 mV of hysteresis (slow_cold to
  fast_hot) with single edges down to 0.1 mV/us.
- Without a clamp e2 swung to 1.8 V, and VREF falling at 0.1 V/us was seen
  only at 0.245 V at slow_cold, with VDD_OK still high below 0.25 V. A
  stronger xpr gave 0.257 V. xnc2 keeps e2 below 1 V, and the reading is
  0.286 V at slow_cold and 0.261 to 0.306 V over 30 samples.
- The first reference tail had 12 um2 of gate on s13 and slowed the string,
  start_us at slow_cold went from 0.72 us to 0.83 us. With 3.6 um2 each for
  xqt and xpr on s8 it is 0.82 us, and 0.75 to 0.92 us over 30 samples
  (0.66 to 0.80 us before).
- The reference pair raised the disabled leakage at fast_hot from 0.449 nA to
  0.455 nA. xsw is now 1 um long, and the figure is 0.401 nA.

A low VREF at enable gave a pulse on VDD_OK. When EN rises onto a string
that starts from 0 V, the tap passes a low VREF within tens of nanoseconds,
while sref, near the bottom, is still below it. The check's tail is strong
at that moment because s8 is still low, so the check reads the reference as
present at once, and with its 0.2 uA it needs several hundred nanoseconds to
turn back after sref has passed VREF. The table gives the time for which
VDD_OK was above VDD/2 after EN rose onto a discharged string with VREF held
(first circuit, vdd_monitor alone, hand runs, schematic, no mismatch):

=========  ===========  ===========  ===================
VREF       tt           slow_cold    fast_hot
=========  ===========  ===========  ===================
0.05 V     none         none         none
0.10 V     none         183 ns       none
0.15 V     196 ns       287 ns       none (1.15 V peak)
0.20 V     250 ns       372 ns       156 ns
0.24 V     305 ns       454 ns       184 ns
=========  ===========  ===========  ===================

The pulse grows with VREF at every corner, and EN low for 1 us instead of a
discharged string changed it by less than 10 %. The testbench therefore
holds VREF at 0.24 V, just below the 0.25 V at which the reference counts as
missing. There the first circuit read VDD_OK peaks of 3.45 V, 3.20 V and
3.74 V and ten edges (monitor, tt, slow_cold and fast_hot, schematic, no
mismatch).

Fix: xnr2 takes its gate from ref_hold instead of en_n. ref_hold follows
en_n through 0.68 MOhm of rhigh (xrd) onto 0.18 pF (xcd), so e2 is held low
and the check reads "missing" until ref_hold has fallen to about a threshold
voltage. With VREF at 0.6 V e2 is freed 0.28 us after EN at tt, 0.37 us at
slow_cold and 0.19 us at fast_hot (hand runs). The resistor is rhigh like
the string, so the hold follows the string's time constant over the corners.
Slow_cold has the least margin, because xnr2 lets go at a higher gate
voltage there and sref settles only 0.08 V above 0.25 V. Sizes of xcd with
xrd fixed at 0.5 um by 250 um (hand runs, schematic, no mismatch, VREF held
from 0.24 V upwards in steps of 20 mV, start-up with VREF at 0.6 V):

====================  ===============================  =====================
xcd                   Highest VREF without a pulse     Start-up, slow_cold
====================  ===============================  =====================
none, first circuit   below 0.10 V (slow_cold)         0.831 us
8 um by 8 um          0.24 V (slow_cold)               0.837 us
10 um by 10 um        0.30 V (slow_cold)               0.843 us
11 um by 11 um        0.30 V (slow_cold)               0.846 us
12 um by 12 um        0.32 V (slow_cold)               0.847 us
16 um by 16 um        0.24 V, none higher was run      0.850 us
====================  ===============================  =====================

At 12 um the run with VREF at 0.6 V at fast_hot stopped with "timestep too
small", and 16 um made the start-up at tt 0.64 us instead of 0.46 us. 11 um
was kept. With it VDD_OK stays below 2.6 mV after the enable with VREF at
0.24 V in every one of 30 mismatch samples at each corner (row
monitor_vref_enable, monitor, schematic), and a trial with the testbench's
held level moved to 0.28 V also held every sample at slow_cold (1.0 mV).

The hold costs start-up time although the main comparator is unchanged.
With VREF present, ref_n now falls about 0.4 us after EN instead of at once,
and that edge pulls s8 down through the gate of xpr while the string is
still settling. start_us at slow_cold went from 0.824 us to 0.841 us
(monitor, schematic, no mismatch), and it is 0.771 to 0.939 us over 30
samples. In a hand run with xpr's gate on a fixed bias, for diagnosis only,
the start-up at slow_cold was 0.77 us both with and without the hold. A
ref_n load of eight 0.3 um by 20 um PMOS in series with their gates on VSS,
in place of xpr, gave 0.766 us. It was not kept, because xpr's gate on s8
also helps the string follow VDD, and without it the falling delay on the
2 V/us supply edge grew by 6 to 11 ns, the rising delay at slow_cold went
from 326 ns to 360 ns and the VREF release rose by up to 11 mV (monitor,
three corners, schematic, no mismatch). The whole-regulator testbenches
rely on those delays.

Testbench of the supply monitor
-------------------------------

The monitor testbench gained a second run, a ramp from 0 V with EN
following, selected by alterparam and reset. A B source that chose between
the two supplies made the first operating point fail (dynamic gmin
stepping failed), so the two supplies are PWL sources in series and the
parameter zeroes one of them. The maximum step went from 5 ns to 10 ns: with
the first netlist the trips moved by less than 0.1 mV, the delays by at most
4 ns and start_us by 3 ns, at half the CPU time. The whole testbench takes
7.1 to 7.3 s of CPU at tt against 8.1 to 9.7 s before (ngspice alone, three
runs each on a shared machine).

In the reference part of the run, VREF falls to 0 V and EN is cycled, then
VREF rises to 0.24 V and EN is cycled again (1 us low), and 1.5 us later VREF
goes on to 0.6 V. ok_vref_enable_max_v is the highest VDD_OK from that second
EN edge until VREF moves again, and the release is read from there on. The
run is 3 us longer. One ngspice run of the testbench at tt took 6.6 to
7.0 s of CPU (user and system, four runs) before the case and the hold were
added and 6.7 to 6.9 s after (four runs, interleaved with the others on a
shared machine).

ioff_ua is not always a leakage figure alone. In some runs ngspice carries
gmin (1e-12 S) into the transient at the bulk of every PSP device, about
13 pA a PMOS at 3.3 V. It showed in runs whose operating point converged
without dynamic gmin stepping, though not in all of them. One deck read
0.35 nA with the default gmin and 1.1 pA with gmin=1e-14 (tt), while its
operating point printed 1.1 pA, and one of 30 samples at fast_hot read
0.857 nA against 0.36 to 0.46 nA for the others.


Operating points of the ac benches with the supply guard
--------------------------------------------------------

Once the supply guard and the monitor's reference check were both in the
analog blocks, the loop bench's first operating point failed at tt and
5 mA (a singular matrix at the monitor's string, then "timestep too small"
in ngspice's transient fallback), although the ac runs that followed
regulated. With starting guesses for the monitor's internal nodes the new
check of each ac run's own operating point stopped four of the six loop runs
at slow_cold and fast_hot, with VOUT at 0.07 V and 0 V. The psrr bench,
which had no such check, printed 20.5 dB and 58.2 dB from the same
non-regulating points (loop and psrr, schematic with the extracted core).
The guard's latch was set in those points (held_n at 0 V, the gate at VDD):
it holds either state while en_pass is high, and in these benches en_pass is
high from the start, so nothing clears it, and ngspice's transient fallback
does not honour a starting guess.

Fix: in the loop and psrr benches a 10 kOhm pull-up from VDD holds the
latch's held_n clear, as every wake-up leaves it, and the psrr bench checks
its ac run's own operating point as the loop bench does. Both then regulate
at every corner and load (1.1993 to 1.2014 V).

CI time
-------

The whole-regulator transients with the sequencer's gates at transistor
level took most of CI's processor time. The sequencer's RTL now runs inside
ngspice in absent, dip, glitch, loadstep and the model bench's wake-up (see
above), the model's parameters have a bench of their own (modelfit), so the
one-plate Miller fault reruns no transient, and dcload reads its 0 mA and
5 mA windows from one start-up. The first clean-clone run with these changes
and with the new glitch bench, the dip bench at 5 mA and the late reference
in absent took 26 minutes and 171.9 processor-minutes on 8 cores, above the
budget of 150. By bench (processes of the run sampled every half second):
top 43.8, dip 30.5, off 21.2, dcload 17.8, monitor 12.7, glitch 9.4,
loadstep 7.5, model 7.4 and absent 7.2 minutes, the rest 14.

Three ways to cheaper transistor-level steps were tried on the top deck at tt,
0 mA, and none was kept. KLU in place of ngspice's sparse solver simulated
at about the same rate (29 against 32 s of processor time a simulated
microsecond) and stopped with "timestep too small" at 3.15 us. trtol=20 took
241 s against 330 s, but PG came one clock earlier and the VDDL current
read 4 % higher, which is the kind of drift that looser tolerances caused
before. Clock edges of 3 ns in place of 1 ns ended the run early without PG.

Fix: the settled windows and waits were cut to what their figures need.
top's settled window is the last 1 us of 11 us (it was the last 3 us of
14 us; PG comes at most 9.55 us into the run, slow_cold, 5 mA), dcload's
windows are at 7 and 13 us, off waits 8.5 us from EN to its fall (PG comes
2.35 us before it at slow_cold, 105 C) and 7 us after it, dip falls from
11.5 us, absent waits 8.5 us after VREF, and dip and glitch try a 10 ns
maximum step first. Three cuts were undone. Sleeping for 2 us in off read
1.862 uA at fast_hot, 105 C, against 1.821 uA after 3 us. 6 us of absent
VDDL read 0.647 uA against 0.418 uA after 8 us. A 20 ns maximum step in the
monitor's slow ramps gave the same trips within 0.1 mV at the three corners
without mismatch, but in the clean-clone run 6 of its 90 mismatch runs
stopped with "timestep too small" at the supply node, so the monitor keeps
10 ns.

The clock of the RTL benches was still an analog pulse with 1 ns edges
through 100 Ohm, a kit buffer and an adc_bridge, although only the RTL sees
it, and its edges set ngspice's time step. The clock now reaches the
d_cosim instance as a digital signal from an XSPICE d_source
(sequencer_clock), which every RTL bench instantiates, with the old pulse's
edges at VDDL / 2 (rising at 50.5 ns and every 100 ns after, falling 50 ns
later) for 2 ms. The figures stayed within 1 mV and one maximum step, the
same rows were met, and the processor time at tt
fell as follows (user and system time of ``signoff sim``, one core, schematic
with the extracted core, on a machine shared with other runs):

==========================  ===============================  ===============================
Bench at tt                 Analog clock                     Digital clock
==========================  ===============================  ===============================
absent                      128 s, 12815 time points         15 s, 1909
dip, 0 and 5 mA             486 s, 27056 and 27053           84 s, 8667 and 8685
glitch                      158 s, 17315                     49 s, 4371 in the second attempt
loadstep                    137 s, 14329                     27 s, 3498
model, wake-up at 5 mA      103 s, 7627 in the wake-up       41 s, 1542
==========================  ===============================  ===============================

Two failures were met on the way.

The first runs after the change read the same figures in nearly as many
time points (loadstep at tt, 13256). make had not rewritten
build/sequencer/sequencer_rtl.spice, so the old netlist with the kit buffer
on the clock was simulated, and ngspice connected the digital clock node to
the buffer's gate without an error. The figures above come from runs after
``make build``.

With the longer steps, the shim between d_cosim and Icarus printed "time
reversal in Icarus Shim VPI" in several runs: glitch at tt with 10 ns (at the
clock edge of 10.05 us, where EN_PASS falls after the first glitch), dip at
every corner with 10 ns and at fast_hot with 5, 7, 10 and 14 ns (the edge of
28.35 us, just after VDD_OK falls), and absent at fast_hot with 10 and
20 ns. Each reversal was at a clock edge where an RTL output changed.
Icarus had already run to the edge, and ngspice then took its next time
point up to 8 ns before it, so the run went on with the RTL ahead of the
analog side. Three cures were tried on copies of the failing decks at tt. A
d_cosim output delay of 2 ns instead of 1 ps left the dip reversal at 10 ns.
A pulse source on a spare node with a breakpoint at, 1 ps after or 0.5 ps
before every clock edge did not stop them. The breakpoint before the edge,
and a delay of 10 ps with the breakpoint after it, made them appear at nearly
every output change.

Fix: scripts/tran_bench.tcl treats the message like the "timestep too
small" stops and runs the deck again with the next maximum step. dip starts
at 5 ns and then tries 3 ns, which ran clean at fast_hot, and the ladders of
dip, glitch, loadstep and absent go on to 4, 3 or 2 ns. At slow_cold and
fast_hot every row held. The attempts that ended clean were 20 ns
(slow_cold) and 7 ns (fast_hot) for absent, 5 ns (slow_cold) and 3 ns
(fast_hot) for dip at both loads, 10 ns for glitch, 7 ns for loadstep and
10 ns for the model's wake-up. Those benches took 65 s, 306 s, 48 s, 46 s
and 102 s of processor time for the two corners together.

The first clean-clone run with the digital clock, the single dcload run for
both loads and the monitor's new case took 14 minutes 49 s and 102.2
processor-minutes on 8 cores (149.0 before). By bench (processes sampled
every half second): top 33.6, off 18.5, monitor 11.7, dcload 8.1, dip 7.7,
glitch 4.3, model 2.4, absent 1.5 and loadstep 1.3 minutes, the rest 9.
Ten transients were stopped and run again: two of top and one of off with
"timestep too small" at a clock edge, after 3 to 5 us of simulated time,
and seven of glitch, dip and absent with a time reversal. The glitch run at
tt needed five attempts, four of them reversals at the clock edge of
10.05 us, where it had needed two on the design before the monitor's hold.
The monitor's hold
delays VDD_OK by about 17 ns at slow_cold, which moves the clock edges at
which the RTL's outputs change relative to the analog steps, so the
attempts a run needs change with any such edit.
Every ladder of maximum steps of the clocked testbenches therefore got two
or three more steps at its end (6, 8, 12 or 14 ns and 4 or 2 ns), which cost
nothing while an earlier step runs clean and make it less likely that every
attempt of a run is stopped.
