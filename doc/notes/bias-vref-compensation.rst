vref buffer compensation
========================

The buffer drives ``vref`` with a large capacitor on it. Its first stage's output ``bx`` carries Rz in series with
Cc to vss, so above the zero at 1/(Rz Cc) the loop's output conductance is G = gm1 Rz gm2, which bounds the
impedance peak at about 1/G, and the loop's unity gain sits near G/C.

With 100 to 145 pF on ``vref``, Rz of 1.5 to 2.5 Mohm (res_high_po) and Cc of 0.3 to 1.2 pF, phase margin and the 50 fC
kick could not both be met. In runs of the bias block alone at tt with 1 pF on ``vref`` (loop broken at the
feedback gate, kick as in the vref bench), a margin of 60 degrees or more came only with Cc of 0.66 pF or more,
and the kick then took 2.6 to 3.6 us to settle to 10 uV, against 3 us (2.6 to 2.8 us with 100 pF on ``vref``,
more with 145 pF). The kick's fast part was gone in 0.5 us; what remained was the integral path's share,
Q/(G Rz Cc), about 50 uV of undershoot at 2 us, falling with Rz Cc, 1 to 1.5 us. A smaller Cc put the zero near
the unity-gain frequency and the margin fell to 42 to 53 degrees.

Two parasitics took most of the margin. The resistor's own capacitance to substrate, about 70 fF for 2 Mohm of
0.35 um res_high_po, cost 8 to 10 degrees against an ideal resistor of the same value (65 against 57 degrees at
Cc of 0.66 pF); the pair's drain junction on ``bx`` (8 fF for W = 20 um) cost a few more.

The fix has three parts. The pfet cascodes of the first stage (see the design note vref buffer DC gain) take the
pair's drain off ``bx``, which leaves about 10 fF there. Cc became large, 8.7 pF, so Rz Cc is 19 us and the
integral path's share of a 50 fC kick is about 5 uV: a kick now settles with ``vref``'s own time constant C/G. The
capacitor on ``vref`` grew to 174 pF so that G/C, 0.45 MHz at tt, stays about five times under the pole of Rz with
the capacitance on ``bx`` and in the resistor. The vref bench then reads 66 to 70 degrees, |Z| of 1.7 to 2.2 kohm
and kicks settled in 0.67 to 1.40 us over the three corners and the two crossings.

A Cc of 11.6 pF gave the same margin but left ``vref`` 17 mV above its final value after slewing at start-up,
falling with Rz Cc (25 us): the start-up bench read 163 us at ss_cold for the 10 us ramp, against 200 us. With
8.7 pF it reads 145 us.
