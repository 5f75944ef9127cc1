output span at 100 pA, after three auto-zero passes and one frame window from bench sources

.include frame_phases.spice

iphoto pd 0 pwl(0 0 526u 0 527u 100p)

.save v(out)

.control
tran 20n 12.3m 0 2u
wrdata swing.txt v(out)
.endc
.end
