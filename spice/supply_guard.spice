.subckt supply_guard VDD VSS EN_PASS VDD_OK_IN GATE VDD_OK

* supply memory
XRM VDD memory VSS rhigh w=0.5u l=368u b=0 ; about 1 mohm, no dc path
XCM memory VSS cap_cmim w=18.3u l=18.3u ; 0.5 pf, with xrm 0.5 us: holds through a 30 ns glitch, lags a 0.05 v/us slew by 25 mv

* fall sensor
* xms conducts once vdd has fallen below the memory by about its threshold. its
* bulk sits on the memory, because a bulk on vdd would clamp the memory through
* the source junction.
XMS sense VDD memory memory sg13_hv_pmos w=20u l=0.45u ng=2 ; falls of 0.53 v (fast_hot) to 0.80 v (slow_cold) set the latch within 30 ns, wider gains under 20 mv
XNL sense VDD VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1 ; weak sink against the leakage of xms; a longer one loads sense with its channel and slows the set

* latch, set by sense while en_pass is high, cleared while en_pass is low
XPC held_n EN_PASS VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; clear
XNS1 held_n sense set VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; set, overcomes xpk
XNS2 set EN_PASS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; no set while cleared
XPK held_n held VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 ; weak keeper of the clear state
XNK1 held_n held keep VSS sg13_hv_nmos w=0.3u l=10u ng=1 ; keeper of the set state, fights leakage only
XNK2 keep EN_PASS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; lets xpc clear the latch
XPI held held_n VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; logic only
XNI held held_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only

* clear on a supply step
* The sequencer never raises en_pass before the supply is up, but the analog
* testbenches tie it high, and an operating point that ngspice finds by a
* transient from zero would then start with the latch set.
XPD rise rise VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; diode, so the clear needs vdd two thresholds above the memory and a glitch's return never reaches it
XPR held_n memory rise VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; overcomes xnk1

* gate hold
XPH GATE held_n VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ; 1.2 to 1.7 kohm, the gate follows a 10 ns supply edge

* vdd_ok gated by the latch
XPA ok_n VDD_OK_IN VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; logic only
XPB ok_n held_n VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 ; logic only
XNA ok_n VDD_OK_IN both VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; logic only
XNB both held_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; logic only
XPO VDD_OK ok_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; drives the pass stage's delay and ls_down in a few ns
XNO VDD_OK ok_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; same as xpo

* wire loads
XW1 sense VSS cparasitic c=2f
XW2 held_n VSS cparasitic c=2f
XW3 held VSS cparasitic c=1f
XW4 ok_n VSS cparasitic c=1f
XW5 VDD_OK VSS cparasitic c=2f
.ends
