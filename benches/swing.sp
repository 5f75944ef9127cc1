output span at 100 pA, after three auto-zero passes and one frame window from bench sources

.include frame_phases.spice

iphoto pd 0 pwl(0 0 776u 0 777u 100p)

.save v(out)

.control
tran 20n 12.55m 0 2u
wrdata swing.txt v(out)
.endc
.end
