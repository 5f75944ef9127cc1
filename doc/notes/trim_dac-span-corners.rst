Trim DAC span at the corners
============================

The ladder voltage is the ladder current times 64 segments of ``res_generic_po``. The DAC testbench first fed
``ib`` from an ideal 1 uA source, so the span followed the poly sheet resistance alone: 6.20 mV from code 0 to
code 31 at tt, 7.00 mV at ss_cold and 5.62 mV at ff_hot. That source did not stand for the channel, where ``ib``
comes from the bias block's beta multiplier and moves with the corner as well.

The testbench now takes ``ib`` and ``vref`` from the ``bias`` cell, as the channel does. With the beta multiplier's
current in ``ib`` it read 6.22 mV at tt,
5.91 mV at ss_cold and 7.01 mV at ff_hot, with the ladder ends at 3.02 and -3.08 mV at ss_cold and 3.63 and
-3.60 mV at ff_hot. The steps stayed monotonic at every corner (0.189 to 0.227 mV). The 5 % rows on the span and
the ladder ends were missed at ff_hot, and the top end at ss_cold. Holding them needs a ladder current
that scales as the inverse of a ``res_generic_po`` resistor. The bias block now makes it from ``rtop`` and a pnp's
VBE over ``res_generic_po``, and the rows are met at every corner and crossing: see the note
"Trim DAC ladder current from rtop and a VBE over generic poly".
