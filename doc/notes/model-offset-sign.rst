Sign of the main pair's offset in the model
===========================================

The model's auto-zero residual added the main pair's offset over the aux loop gain with the wrong sign. The OTA
deck of the model bench prints ``ota_offset`` as ``v(inp) - v(inn)`` at balance, that is ``vp - pd``, while the
residual, the pedestal and the trim are all taken as ``pd - vref``. Solving the linear OTA through auto-zero and
integration gives ``pd - vref = -ota_offset / (1 + A2)``. The test of the residual expected the same wrong sign,
so it could not catch it.

The residual now subtracts the term, and its test expects the sign of the solved circuit. The block decks are
also run on stand-in cells of ideal elements with known values (``tests/test_model_decks.py``), so a sign or a
factor in a deck's measurement now fails a test. At the bench's corners the term is about a microvolt, because the
schematic's main pair has no mismatch, so the model's figures moved by less than their printed digits.
