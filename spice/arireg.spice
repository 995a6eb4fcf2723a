.subckt arireg_analog VDD VSS VREF EN_BIAS EN_AMP EN_PASS VOUT VFB_TAP VFB_AMP BIAS_OK VDD_OK VOUT_LOW_HV
Xref VDD VSS EN_BIAS ibias_ea ibias_pg BIAS_OK ptat_ref
Xmon VDD VSS EN_BIAS VREF vdd_ok_monitor vdd_monitor
Xguard VDD VSS EN_PASS vdd_ok_monitor gate VDD_OK supply_guard
Xamp VDD VSS EN_AMP VFB_AMP VREF gate ibias_ea ota_p
Xpass VDD VSS EN_PASS EN_AMP BIAS_OK VDD_OK gate VOUT pass_stage
Xdiv VOUT VSS VFB_TAP vpg vtap3 divider

* inputs swapped so that a disabled comparator, whose output sits at vdd, reads as vout low
Xcmp VDD VSS EN_AMP VREF vpg VOUT_LOW_HV ibias_pg ota_p
.ends

* level shifters between the sequencer and the analog blocks
.subckt arireg_shifters VDD VDDL VSS EN_BIAS_L EN_AMP_L EN_PASS_L EN_BIAS EN_AMP EN_PASS BIAS_OK VDD_OK VOUT_LOW BIAS_OK_L VDD_OK_L VOUT_LOW_L
Xup_bias VDDL VDD VSS EN_BIAS_L EN_BIAS en_bias_n ls_up
Xup_amp VDDL VDD VSS EN_AMP_L EN_AMP en_amp_n ls_up
Xup_pass VDDL VDD VSS EN_PASS_L EN_PASS en_pass_n ls_up
Xdown_bias VDD VDDL VSS BIAS_OK BIAS_OK_L ls_down
Xdown_supply VDD VDDL VSS VDD_OK VDD_OK_L ls_down
Xdown_cmp VDD VDDL VSS VOUT_LOW VOUT_LOW_L ls_down
.ends

.subckt arireg VDD VDDL VSS VREF EN CLK RST_N VOUT PG FAULT
Xseq VDDL VSS EN CLK RST_N bias_ok_l vdd_ok_l vout_low_l en_bias_l en_amp_l en_pass_l PG FAULT sequencer
Xshift VDD VDDL VSS en_bias_l en_amp_l en_pass_l en_bias en_amp en_pass bias_ok vdd_ok vout_low bias_ok_l vdd_ok_l vout_low_l arireg_shifters
Xanalog VDD VSS VREF en_bias en_amp en_pass VOUT vfb vfb bias_ok vdd_ok vout_low arireg_analog
.ends

* the same regulator with the sequencer's RTL in Icarus behind kit buffers,
* for the clocked benches that do not measure the gates themselves. Its CLK
* is a digital node, driven by the benches' sequencer_clock source.
.subckt arireg_rtl VDD VDDL VSS VREF EN CLK RST_N VOUT PG FAULT
Xseq VDDL VSS EN CLK RST_N bias_ok_l vdd_ok_l vout_low_l en_bias_l en_amp_l en_pass_l PG FAULT sequencer_rtl
Xshift VDD VDDL VSS en_bias_l en_amp_l en_pass_l en_bias en_amp en_pass bias_ok vdd_ok vout_low bias_ok_l vdd_ok_l vout_low_l arireg_shifters
Xanalog VDD VSS VREF en_bias en_amp en_pass VOUT vfb vfb bias_ok vdd_ok vout_low arireg_analog
.ends
