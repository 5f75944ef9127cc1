Held-node currents of the model bench at the default tolerance
==============================================================

The model bench takes the currents into ``pd``, ``h``, ``vr`` and ``vp`` from operating points of the core in
integrate, with ``out`` stepped over its range (``model/decks/held.sp``). These currents are attoamperes to
femtoamperes, so the deck sets abstol to 1e-20 A and vntol to 1e-9 V. With ngspice's default reltol of 1e-3, some
operating points still stopped short of the solution. At tt, the current into ``vp`` was 0.128 aA at every level,
except 1.07 aA with ``out`` at 1.317 V and -0.17 aA at 1.717 V. The other columns and the conductances agreed to
five digits. This was seen with ``ngspice -b held.sp`` run twice in the run folder of
``signoff sim signoff/channel.toml model --corner tt --samples 0``, once as the bench writes the deck and once
without its reltol.

The deck now sets reltol to 1e-6, and every level then gives 0.128 aA into ``vp``. The run of the deck takes
36 s at tt.
