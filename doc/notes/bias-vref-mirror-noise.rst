vref buffer mirror noise
========================

``vref`` reaches the input through a switch's off conductance, so the buffer's 1/f noise counts, and it may raise
``vref``'s density from 1 Hz to 10 Hz by no more than about 30 %. Before the buffer, a .noise run of the bias block
alone at tt (default solver, output at ``vref``, reference outputs into diodes) gave 6.65 uV/rtHz at 1 Hz, 2.01
uV/rtHz at 10 Hz and 520 nV/rtHz at 1 kHz.

With the first mirror of the buffer, nfet_01v8 of W = 1 um and L = 8 um, the same run gave 8.25, 2.73 uV/rtHz and
591 nV/rtHz: 36 % more at 10 Hz. The generator table over 1 Hz to 10 Hz put 5.7 uV rms on each mirror device,
against 0.9 uV on each pfet_01v8_lvt input device (W = 40 um, L = 4 um) and 6.5 uV on the beta multiplier's nfet
diode, the largest term before the buffer. The 8 um2 nfets at gm 0.6 of the pair's carried their 1/f straight to
the input.

The mirror is now W = 2 um and L = 16 um: four times the area at the same W/L, so the same saturation voltage
under its cascodes. The run gives 7.15 uV/rtHz at 1 Hz (7 % over the reference alone), 2.24 uV/rtHz at 10 Hz
(11 %) and 546 nV/rtHz at 1 kHz (5 %). The mirror's pole moves down to about 2 MHz, four times above the loop's
unity gain, and the phase margin fell from 73 to 68 degrees at tt.
