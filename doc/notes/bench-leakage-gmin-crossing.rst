Leakage bench at gmin 1e-16 S on the extracted switches
=======================================================

``make crossings`` runs the leakage testbench (``benches/leakage.sp``) at ss, 1.98 V and 0 C on the extracted
``switches``. The two operating points at the project's gmin of 1e-15 S converge and give 0.0035 fA, but the two
at 1e-16 S fail Newton, gmin stepping and source stepping, and ngspice's transient fallback returns a solution
that misses Kirchhoff's current law by tens of microvolts (``py1`` settles 63 uV above ``vdd``). That solution
reads 2.19 nA into ``pd``, so the row ``leakage_gmin`` shows a change of 2.2e9 %. The schematic met the row at the
same crossing (3.5 %), and the extracted cell meets it at every other corner and crossing.

The node that moves most between the converged and the fallback solutions is ``px1``, between two series pfets
that are both off, whose level is set by currents of attoamperes at 0 C. Four changes to the solver were tried on
a copy of the run deck, and none converged at 1e-16 S: ``abstol`` raised to 1e-19 A, ``vntol`` raised to 1e-8 V,
``itl1`` raised to 1000, and ``gminsteps`` or ``srcsteps`` of 100. The leakage row itself (4.19 fA at most over the
crossings) is unaffected, since it is taken at 1e-15 S where the solution converges.

The same failure then appeared at tt in ``signoff run signoff/channel.toml`` (8.8e8 %). With ``option klu`` the
sparse solver is replaced by KLU, and every operating point of the deck converges at 1e-16 S: the row reads 0 %
at tt, 5.2 % at ss_cold and 0.02 % at ff_hot (``signoff sim signoff/channel.toml leakage --corner
tt,ss_cold,ff_hot``) and 5.2 % at ss, 1.98 V, 0 C (``signoff sim benches/crossings.toml leakage --corner
ss_1v98_0c``). The leakage figures are the same under either solver where both converge. KLU is kept out of the
noise deck, where it breaks ``.noise``.
