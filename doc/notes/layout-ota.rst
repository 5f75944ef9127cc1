OTA layout
==========

The OTA is drawn by ``layout/core.py`` in rows of fingers, each row inside its own tap ring, with met2 tracks beside every row and met3 spines in a channel on the left. The failures below each needed a change to the script or to the schematic.

Poly resistor model
-------------------

Magic extracts a 0.35 um strip of high-resistance poly as ``sky130_fd_pr__res_high_po_0p35``, whose model has another sheet and end resistance than the ``sky130_fd_pr__res_high_po`` of the schematic: 1112 ohm per um of length and 590 ohm of ends, so the former 150 um strip would have simulated near 167 kohm instead of 147 kohm. The schematic now uses the extracted model, in straight segments whose lengths give the resistances of the old strips: twelve of 10.36 um for the nulling pair, one of 10.72 um for each sink and ten of 10.115 um for each reference nfet. The following deck, run with ``ngspice -b``, gives 146.7 and 146.9 kohm at 27 C and stays within 0.5 % at 0 and 70 C (the other pairs are checked the same way, with ``l=12`` against one 10.72 um segment and ``l=122`` against ten of 10.115 um)::

    * resistor segments
    .lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
    V1 a 0 0.1
    X1 a 0 0 sky130_fd_pr__res_high_po w=0.35 l=150
    V2 b 0 0.008333
    X2 b 0 0 sky130_fd_pr__res_high_po_0p35 l=10.36
    .control
    foreach t 0 27 70
    set temp=$t
    op
    print 0.1/(-i(v1)) 0.1/(-i(v2))
    end
    .endc
    .end

The second source puts one twelfth of the voltage across one segment, as in the chain, so ``0.1/(-i(v2))`` is the resistance of all twelve.

Sink finger count
-----------------

The sinks have 19 fingers each. Their 2 um fingers match those of the reference nfets on ``ib``, and the finger width selects the model bin, so the count was kept. Two devices of 19 fingers can't be placed in an exact common centroid without spare slots. They are drawn in two rows, the second the first swapped and mirrored, around a lone middle finger. The x centroids agree exactly, while the y centroids differ by 1/19 of the row pitch.

Rule failures
-------------

The dummy gate tie in li stopped 0.1 um above the diffusion's bottom edge, while the li of a tall contact column starts at its first licon, so a 0.03 um gap was left on 12.5 um fingers (li.3 in Magic and KLayout). The tie now runs to the middle of the column.

The resistor strips carry their own psdm 0.575 um beyond the heads, and the implant of the substrate ring stopped 0.1 um short of it (psdm.1 in the KLayout deck, not flagged by Magic). The interior of the ring is now filled with psdm.
