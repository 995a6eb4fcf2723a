* stops the run when the output at the operating point of the ac plot named by
* op_check_plot is more than 3 % from op_check_target; v(vout_op) carries that
* output as its small-signal value (see the deck)
let op_check_v = real({$op_check_plot}.v(vout_op)[0])
if abs(op_check_v / op_check_target - 1) gt 0.03
  echo "error: the ac operating point is not regulating, vout = $&op_check_v V"
  quit 1
end
