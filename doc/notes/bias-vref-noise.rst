vref noise
==========

``vref`` is the replica's VGS plus the drop of the 2 uA branch current across 100 kohm, so a relative change of that current moves ``vref`` by about 0.24 V times the change (the 0.2 V drop plus n VT). The 32 pF filter with its 4.3 us time constant acts only above about 37 kHz. With pfet_01v8 mirror units in weak inversion (W = 4 um, L = 8 um, gm/ID 13), nfet_01v8 beta-multiplier devices (W = 8 um, L = 4 um) and 8 pF on ``pgate``, a .noise run gave 17 uV/rtHz at 1 Hz at ``vref`` at tt and an estimated 151 uV rms over 250 ms with correlated double sampling.

The mirror units were moved to pfet_01v8_lvt in strong inversion (W = 1 um, L = 16 um, gm/ID 5), which lowers their relative 1/f noise about four times, the beta-multiplier devices to nfet_01v8_lvt with W = 8 um, L = 16 um, and the capacitance on ``pgate`` was cut to 4 pF for a faster start-up. The same run now gives 6.7 uV/rtHz at 1 Hz and about 410 nV/rtHz from 1 to 10 kHz, and 102 uV with double sampling at tt (99 uV at ss_cold, 108 uV at ff_hot). With a noise gain of about 3.4 this is about 350 uV at the channel output, against 100 uV for ``vref`` in the noise budget of the FESCUE-LUMEN channel architecture (section Operating points and budgets) and the specification's limit of 300 uV for the whole channel. This failure was closed by sampling ``vp`` and the auxiliary reference (see the design note Output noise from the ladder current): their ``vref`` noise is frozen through the frame, and ``vref`` now reaches ``pd`` only through the off switch S2 and its diffusion. The bias block's whole share of the output noise, its reference currents into the OTA and the follower included, is 32 uV at tt and 45 uV at ff_hot in the noise bench.

The white part is the beta multiplier's own thermal noise at 0.25 uA a branch, and the 1/f part comes mostly from its nfet pair and from the ``pgate`` diode. More capacitance on ``pgate`` lowers the white part but slows start-up: 17 pF gave 73 uV but 94 to 97 us of settling after the 10 us ramp. More series resistance in the filter is limited by the plus or minus 0.2 uA that the trim DAC's ladder centre puts on ``vref``, which already shifts it by 27 mV through 135 kohm. Closing the gap needs a change outside this cell, for example no DC load on ``vref`` so that a filter with a time constant well above 250 ms (bypassed during start-up) can be used, or a copy of ``vref`` sampled onto a capacitor for the integration.
