SEQUENCER_SOURCES := rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/gate_spice.tcl

# abc can hang when TMPDIR is a long path
build/sequencer/sequencer.spice build/sequencer/sequencer_syn.v &: $(SEQUENCER_SOURCES)
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c scripts/synth_sequencer.tcl
