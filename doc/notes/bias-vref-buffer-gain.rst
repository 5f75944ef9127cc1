vref buffer DC gain
===================

The ladder centre of the trim DAC puts up to plus or minus 0.3 uA on ``vref``, and ``vref`` may move by at most
0.1 mV over that range, so the buffer's closed-loop output resistance must stay under 167 ohm at DC. The loop's
DC output conductance is the first stage's gain times gm of the output device XBO.

The first cut had a plain five-transistor first stage: a pfet_01v8_lvt pair (W = 20 um, L = 4 um) on a 1 uA
tail and an nfet_01v8 mirror (W = 1 um, L = 8 um), driving XBO at 2 uA. An operating point and ac run of the bias
block alone with 1 pF on ``vref`` (the loop broken at the feedback gate as in the vref bench) gave 159 ohm at 1 Hz
at tt, which is 0.096 mV over the 0.6 uA range. The pair's drain conductance (38 nS) and the mirror's (16 nS) held the first
stage to a gain of 147. A longer pair (W = 40 um, L = 8 um) gave 0.060 to 0.072 mV over tt, ss_cold and ff_hot.

The nfet mirror got low-voltage cascodes (nfet_01v8_lvt, gates at ``vref_raw``), which gave 0.033 to 0.043 mV, and
the pair got pfet_01v8_lvt cascodes with their gates at ``rv2``, the tap 0.13 V below ``vref_raw`` in the
reference's resistor string, which gave 0.012 to 0.014 mV in the same run. The pfet cascodes also take the pair's
drain junctions off the first stage's output ``bx``, which the compensation needs (see the design note vref buffer
compensation). The pair then went back to L = 4 um, where it runs at gm/ID 17. With the final sizes the vref
bench (``signoff sim signoff/channel.toml vref``) reads 0.022 mV at tt, 0.025 mV at ss_cold and 0.022 mV at
ff_hot, and 0.027 and 0.019 mV at the two crossings (ss at 1.62 V and 70 C, ff at 1.62 V and 0 C).
