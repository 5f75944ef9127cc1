vref bench solver settings
==========================

The vref bench measures a 50 fC kick settling to 10 uV on a node near 0.72 V, so its transients need a relative
tolerance well under the default 1e-3. With ``reltol=1e-6`` the operating point of the bench, which carries the
trim DAC, failed gmin and source stepping, and the transient of the light case started from a state with
``vref`` at 0.15 V, where the settling measure found no crossing (tt). The bias block alone had converged at 1e-6.

The kick transients now run at ``reltol=1e-5`` (7 uV at 0.72 V), with ``vntol=1e-9``. The auto-zero case settles
in 0.785 and 0.818 us for the two signs at tt, the same to 1 ns as at 1e-6 where that converged, and a kick
transient whose level before the kick is more than 1 mV from the operating point reads 1000 us.

The buffer's current was first summed with ``foreach`` over the device names inside ``@m.xbias.$unit.msky130...``
paths. ngspice took ``unit.msky130_fd_pr__pfet_01v8_lvt`` as the variable name, found none, and stopped the sum;
the lines are now written out.

With the buffered ``vref`` the trim DAC's bench needs dynamic gmin stepping for each operating point (134 times at
tt), which it did not before; every step completes, and the dac figures are unchanged to 0.1 uV (span 6.21671 mV
against 6.21663 mV).
