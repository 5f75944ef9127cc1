Loop variables in the quad benches
==================================

The quad benches loop over the four slices with ``foreach``. The first start-up bench of the quad wrote
``i(v.xfast$k.$current)`` and ``v(xdut.xslice$k.vref)``, and ngspice read ``$k.`` as an index into the variable
and substituted nothing, so every measure asked for ``i(v.xfastvota)`` and the run ended on "no such vector" at
tt. The names are now written ``{$k}`` and ``{$current}``, which ngspice expands before the dot.

A test inside the loop compared ``gain$k`` in an ``if``, where ngspice does not substitute loop variables (note
"Start-up bench measure"). It was found before the bench first ran, and ``gain$k`` is now copied into a plain
vector that the ``if`` compares.
