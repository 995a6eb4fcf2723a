* loop gain by voltage and current injection at one break (Middlebrook)
* Vprobe runs from the amplifier side loop_x (+) to the return side loop_y (-), Iprobe feeds loop_y
unlet loop_t loop_db loop_deg
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 10 1g
set loop_voltage_plot = $curplot
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10 1g
let loop_tv = -{$loop_voltage_plot}.v(loop_y) / {$loop_voltage_plot}.v(loop_x)
let loop_ix = -i(Vprobe)
let loop_ti = (1 - loop_ix) / loop_ix
let loop_t = (loop_tv * loop_ti - 1) / (loop_tv + loop_ti + 2)
let loop_db = db(loop_t)
let loop_deg = 180 / pi * cph(loop_t)
set require_vector = loop_deg
.include require.ctl
