Loop variables in the quad benches
==================================

The quad benches loop over the four slices with ``foreach``. The first start-up bench of the quad wrote
``i(v.xfast$k.$current)`` and ``v(xdut.xslice$k.vref)``, and ngspice read ``$k.`` as an index into the variable
and substituted nothing, so every measure asked for ``i(v.xfastvota)`` and the run ended on "no such vector" at
tt. The names are now written ``{$k}`` and ``{$current}``, which ngspice expands before the dot.

A test inside the loop compared ``gain$k`` in an ``if``, where ngspice does not substitute loop variables (note
"Start-up bench measure"). It was changed to copy ``gain$k`` into a plain vector before the ``if`` before it ran.
