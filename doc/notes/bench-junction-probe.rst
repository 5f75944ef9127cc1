Junction conductance probe
==========================

The noise figure adds the shot noise of the zero-bias diffusions on ``pd`` and ``vp``, which BSIM4 in ngspice
leaves out, from their small-signal conductance. The first probe in the noise bench took a copy of S2 with only its
``pd`` diffusion on the probe node and subtracted a copy with no junction area, to remove gmin. At tt the copy with
the area read 0.37 pS and the copy without it 0.60 pS, so the difference came out negative. The kit's nfet with
zero source and drain area keeps a conductance of about 0.3 pS whatever its width, so it cannot stand for gmin.

The probes are now copies of S2 and Sp with both diffusions on the probe node and the well at 0 V across them. The
channel then carries no current, and half of the conductance is that of one diffusion, gmin included (1e-15 S, a
fraction of a microvolt at the output). At tt the S2 probe reads 0.066 pS a diffusion, which at 0.5 mV is 0.033 fA against
the leakage bench's 0.035 fA into ``pd``, and at ff_hot 6.3 pS, or 3.13 fA against 3.15 fA. A probe copy of S2
as it sits in integration, drain and well on the well node, reads the same to within 1 %, so S2's off channel adds
nothing that the bench misses. The figures come from ngspice runs of the probes alone with the tt and ff_hot model
sections that ``signoff sim`` writes.
