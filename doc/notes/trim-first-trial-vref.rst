vref at the first trial
=======================

The first auto-zero after power-up charges Ch and Cr from 0 V, and Cr's 6 pF takes its charge from ``vref``. At tt
``vref`` fell by 15 mV, the buffer slewed its 174 pF back from its 1.5 uA source, and the slewing left the node
between Rz and Cc about 34 mV off, which returned with a time constant of about 15 us. With three auto-zero passes
before the search, the first trial's Sp opened with ``vref`` 0.40 mV above its settled value, and ``vref`` moved
by 0.30 mV against the held ``vp`` before the strobe, one and a half DAC steps on the most significant bit. The
figures come from a copy of the trim bench's deck at tt, run outside CI, that saved ``vref``, ``track`` and
``cmp_clk``.

The offset bench showed the same tail. Its frame window followed the three passes by 2 us, and ``vref`` at the fall
of ``track`` sat 0.6 mV from its value 1 ms later. In the channel the first frame comes only after the search.

The search now runs ten auto-zero passes before its first trial. The same copy gives 0.019 mV at the first trial's
Sp opening and 0.014 mV of movement before its strobe, and the channel bench holds the largest movement over the
five trials in the row ``vref_at_trial`` (0.05 mV, a quarter step). The trim takes 56 us longer, so the benches
raise their first frame from 500 us to 600 us. The offset and swing benches place their frame window 250 us after
their three passes, where the sequencer would have finished the trim.
