Layout of the switches cell
===========================

The ``switches`` cell is drawn by ``layout/core.py`` as one row of single-finger transistors between two groups of met2 tracks. Diffusions rise in met1 to the tracks above the row and gates fall to the tracks below it, and a net with pins in both groups crosses at the right end of the row. S1, S2 and S3 sit in one isolated p-well tied to ``m`` and Sp in its own, tied to ``tap``. Each deep n-well is edged by an n-well ring on ``vdd`` and surrounded by a ``vss`` guard ring. The 17 MIM units lie above the tracks, with Cf at the lower left beside the ``pd`` drop, Cp beside it, and Ch and Cr in the two rows above. The failures below each cost a change to the layout or to the schematic. The layout checks were run with ``signoff extract signoff/core.toml switches`` and ``signoff run signoff/core.toml --only drc,lvs``.

Transistor model names
----------------------

The first extraction found no pfet, and LVS reported ``vdd`` shorted to ``out``, ``h``, ``vr`` and ``vref``. The rows had been given the kit's full model names, while ``implants()`` chooses the select layer from a name that starts with ``pfet``. Every pfet was therefore drawn with nsdm, as an n+ diffusion in the n-well. The cell now passes the short names (``nfet_01v8``, ``pfet_01v8``), as the primitives expect.

Capacitor terminal order
------------------------

LVS found the top and bottom plates of Cf exchanged. The kit's Magic technology file extracts ``sky130_fd_pr__cap_mim_m3_1`` with the capm plate (met4 through via3) as the first terminal and the met3 plate as the second, and the kit's netgen setup does not permute the two. The schematic gave Cf as ``out pd`` with the bottom plate on ``out``, which puts ``out`` on the top plate. Cf is now written ``pd out``. Ch, Cr and Cp already had the held node first.

Well junctions
--------------

Magic's sky130 extraction gives ``sky130_fd_pr__model__parasitic__diode_ps2dn`` only for the photodiode layer and never gives ``..._pw2dn``, so the four well diodes of the schematic had no counterpart in the layout. They sit beside the core instance in ``cells/slice.spice``, where the diode of the T-switch well reaches the internal node as ``Xcore.Xswitches.m``, so the drawn top cell ``core`` matches its schematic in LVS as well. Their sizes follow the drawn wells (p-well 16.04 um by 5.14 um and deep n-well 18.10 um by 7.20 um for the T-switch, 3.17 um by 5.14 um and 5.23 um by 7.20 um for Sp).

Implant spacing
---------------

With 0.5 um between neighbouring diffusions, the select boxes that ``mos()`` draws 0.125 um around each diffusion were 0.25 um apart, under the 0.38 um of nsdm.1 and psdm.1 in KLayout. The gap is now 0.7 um.

Gate contact landing
--------------------

Magic reported licon.1 and licon.8 at every gate contact. ``mos()`` puts the 0.17 um gate licon on the 0.15 um gate poly with no landing, so the poly neither covers the contact nor encloses it by 0.05 um. The cell adds a poly pad of 0.27 um by 0.33 um under each gate contact (``gate_pad()``), which gives 0.05 um of enclosure across the gate and 0.08 um along it. KLayout did not flag this.

Finger count and width
----------------------

S1 and S2 were first drawn as one two-finger row sharing ``m``. Two gate contacts 0.44 um apart leave 0.11 um between their li pads and 0.12 um between their met1 pads, which fails li.3 and met1.2. With single fingers, S1 and S2 at 2 um and S3 at 1 um still failed met1.2, because the contact strip that ``mos()`` draws over a 1 um or 2 um diffusion reaches 0.135 um or 0.125 um from the gate pad below it. S1 and S2 are therefore four parallel fingers of 0.5 um each and S3 two, which LVS merges into the schematic's 2 um and 1 um devices. The halves of the Saux and Sr T-switches, 2 um each, are drawn the same way as four fingers of 0.5 um.

Feedback capacitor top plate
----------------------------

With Cf drawn by ``mim()``, the extracted netlist held 43.4 fF between ``out`` and ``pd`` beside the 1 pF device, and the channel testbench (``signoff sim signoff/channel.toml channel --corner tt``) gave a gain of 1.899 V/s at tt, under the 1.9 V/s of the typical gain row. Magic takes the met4 top plate over the met3 bottom plate inside the capm area as wiring capacitance (84 aF/um2) in addition to the MIM device, although the capm plate lies between them on the same net as the met4. Cf is therefore drawn by ``mim_strapped()``, which reaches the capm plate through one column of via3 under a 1 um met4 strap down its middle. The extracted coupling is then 5.9 fF and the same testbench gives 1.970 V/s. Ch, Cr and Cp keep full top plates, whose extra 40 fF a unit to ``vss`` adds about 4 % to each held node alike.
