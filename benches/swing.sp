output span at 100 pA, after the start-up trim and one frame window from the trim logic

.include frame_phases.spice

iphoto pd 0 pwl(0 0 604u 0 605u 100p)

.save v(out) v(rst)

.control
tran 20n 12.4m 0 2u
wrdata swing.txt v(out) v(rst)
.endc
.end
