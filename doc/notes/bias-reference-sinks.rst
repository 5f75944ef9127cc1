Reference sinks of the shared bias
==================================

Each slice takes ``ib`` as a current that the bias sinks from the slice's own pfet diode. The sinks were first
copies of the beta multiplier's nfet diode XN1 (nfet_01v8_lvt, 8/16, 0.25 uA, gm/id 20), four units a slice. With
their drains at the slice's diode, 0.92 V, and XN1's at 0.45 V, each copy ran 4.4 % high in weak inversion (0.261
against 0.250 uA at tt), so the OTA and the follower ran 4.6 % high and the channel drew 39.7 uA at tt against
37.0 uA before the split, 0.3 uA under the 40 uA row. The same copies carried XN1's noise straight onto every
slice current: 42 uV of the 157 uV at the output at tt came from XN1 alone, against 33 uV for the whole bias before.

The sinks now copy XNSD, a strong-inversion nfet_01v8 diode (0.5/20, gm/id 6) that one unit of ``pgate`` feeds
with 0.25 uA. A copy with 0.92 V on its drain is within 0.1 % of the diode, the slice's currents are 1.003 uA, and
the channel draws 38.6 uA at tt. The noise is 156 uV at tt, against 150 uV before the split, and 232 uV at ff_hot,
against 227 uV. XNSD's own flicker noise gives 34 uV at tt. It cannot be lowered at this current by a longer
device, because the kit's models end near L = 20 um, and a higher current would cost the supply row more than the
noise row gains.
