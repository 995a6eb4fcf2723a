settle: rising and falling first-order steps, tau = 1 us, written by wrdata and print
V1 in 0 pwl(0 0 1u 0 1.001u 1)
R1 in out 1k
C1 out 0 1n
V2 fall_in 0 pwl(0 1 1u 1 1.001u 0.5)
R2 fall_in fall 1k
C2 fall 0 1n
.ic v(out)=0 v(fall)=1
.control
set num_threads=1
tran 5n 30u uic
wrdata rc.wr v(out) v(fall)
print v(out) v(fall) v(in) v(fall_in) > rc.print
.endc
.end
