model case: includes of every kind
.include ../measure/settle.ctl
.INCLUDE   shared.sp
.include /opt/elsewhere/models.lib
.lib cornerMOSlv.lib mos_tt
Vdd vdd 0 3.3
* .include commented.sp
.end
