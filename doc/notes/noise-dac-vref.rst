Output noise from the ladder current
====================================

The first noise run at tt gave 835 uV against the specification's 300 uV. The bench lists each block's share
with double sampling: the trim DAC 766 uV, the bias 249 uV, the OTA 97 uV and the follower 67 uV. In the DAC the
noise comes from the ladder's current source, its sink and their mirrors (``MFEED``, ``MSINK1``, ``MSINK2``,
``MPREF``). The ladder's centre tap is tied to ``vref``, so the difference of the two noise currents flows into
``vref``, whose source resistance is about 135 kOhm. ``vref`` reaches ``pd`` through ``vp`` and the auxiliary
reference with a gain of about 3.8, so 74 uV/rtHz at 1 Hz appears at the output from ``MFEED`` alone. The bias
share is the beta multiplier's own noise on ``vref``.

Two ways out kept the ports of the plan but changed the architecture: the ladder in series with the ``vref``
branch, so that no difference current reaches ``vref``, or ``vp`` and the auxiliary reference sampled onto
capacitors before the reset and held through integration, which freezes the reference noise so that the double
sampling removes it. The second was reviewed (see the design review, Review of the sampled pedestal) and built:
Sp samples the tap onto Cp, Sr samples ``vref`` onto Cr, and a buffer drives ``vref``.

The noise bench, with ``vp``, ``vr`` and ``h`` held and the junction terms of ``pd`` and ``vp`` added, now gives
148 uV at tt, 135 uV at ss_cold and 225 uV at ff_hot. The DAC's share fell from 766 uV to 0.004 uV at tt and the
bias share from 249 to 32 uV. At ff_hot the largest terms are the diffusion of S2 on ``pd`` (136 uV), the OTA
(128 uV) and the follower (74 uV).
