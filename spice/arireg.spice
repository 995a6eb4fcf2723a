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

.subckt arireg VDD VDDL VSS VREF EN CLK RST_N VOUT PG FAULT
Xseq VDDL VSS EN CLK RST_N bias_ok_l vdd_ok_l vout_low_l en_bias_l en_amp_l en_pass_l PG FAULT sequencer
Xup_bias VDDL VDD VSS en_bias_l en_bias en_bias_n ls_up
Xup_amp VDDL VDD VSS en_amp_l en_amp en_amp_n ls_up
Xup_pass VDDL VDD VSS en_pass_l en_pass en_pass_n ls_up
Xdown_bias VDD VDDL VSS bias_ok bias_ok_l ls_down
Xdown_supply VDD VDDL VSS vdd_ok vdd_ok_l ls_down
Xdown_cmp VDD VDDL VSS vout_low vout_low_l ls_down
Xanalog VDD VSS VREF en_bias en_amp en_pass VOUT vfb vfb bias_ok vdd_ok vout_low arireg_analog
.ends
