Held sample against the slice's own ground
==========================================

The first quad offset bench read each slice's ``vref`` against the bench ground when ``track`` falls, as the
channel's offset bench does. Without mismatch at tt it gave 0.08, 0.14, 0.18 and 0.22 mV for slices 0 to 3
against the 0.1 mV row, growing along the row of slices. The drivers of all four slices switch on the same edge,
and their gate currents through the 0.5 ohm rail estimates between the slices move each slice's ``vss`` by 0.5 to
1.3 mV for about 3 ns. ``vref`` sits on 174 pF to that ``vss`` and follows it, and the level crossing of ``track``
falls inside the spike.

Cp holds ``vp`` against the same local ``vss``, and Cr and Ch hold theirs against it too, so the sample that the
frame keeps is ``vref`` against the slice's own ground. The quad benches now read ``vref`` against
``xdut.vssK``. The same run then gives 0.0008 to 0.024 mV, the largest on slice 3, which follows its own rail.
The single channel has no rail estimate and is unchanged.
