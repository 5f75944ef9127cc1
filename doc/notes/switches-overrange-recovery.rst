Recovery from an over-range frame
=================================

A frame whose photocurrent drives the integrator to the supply leaves the next frame with a large input offset at
ff_hot. ``benches/overrange.sp`` (``signoff sim signoff/channel.toml overrange --corner tt,ss_cold,ff_hot``) runs
the start-up and trim, a first frame of 300 pA that rails the OTA output after 3 ms, and two frames of 2 pA. At
ff_hot ``h`` rose from ``vref`` to 0.99 V above it during the rail, and the next frame's offset was -2.69 mV.
At tt ``h`` rose 28 mV and the offset was +0.07 mV, and at ss_cold +0.21 mV.

With ``out`` at the supply, Saux's pfet has its gate and source both at ``vdd`` and leaks into ``h`` below
threshold, about a nanoampere at ff and 70 C. Within the range of the ramp ``out`` stays at least 0.7 V under the
supply and the pfet is off. The next auto-zero starts about 1 V away, beyond the aux pair's linear range, and four
cycles leave ``h`` 20 mV above its settled level.

The circuit was not changed. A longer auto-zero after every frame would change the phase table, and a longer or
weaker pfet leaks all the same over a 250 ms rail. The frame after next starts within 20 mV and gave -0.25 mV at
ff_hot, so the channel recovers in one frame. The row ``overrange_recovery`` holds that second frame within
0.5 mV, and the datasheet states the recovery.

At the crossings (``make crossings``, ``doc/crossings.rst``) the second frame misses at ff, 1.98 V, 70 C with
high passives, with -0.59 mV. There ``h`` followed ``out`` to 1.52 V and the first frame read -7.9 mV. After the
charge sharing as Saux closes, ``h`` settles with a time constant of about 1.4 us, so four cycles leave about a
sixteenth of its error. The case stands in ``signoff/pending``. No change has been tried yet.
