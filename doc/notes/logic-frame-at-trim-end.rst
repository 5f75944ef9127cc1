Frame request in the trim's last strobe
=======================================

A frame request raised during the last strobe of the trim search, while ``trim_done`` was still low, was not
ignored as the comment in ``channel_control`` said. The two-stage synchroniser on ``frame`` delivered the edge two
cycles later, after ``trim_done`` had risen, so a frame window started right after the trim. A copy of the logic
testbench with that request (``sh tb/run.sh``) counted one "frame window without a request" at each clock.

The frame is a real request and serving it as soon as the trim ends does no harm, so the logic was kept. The
comment now says that a frame is ignored only when it leaves the synchroniser before the trim is done, and the
testbench holds the case (``frame_at_trim_end``): the request in the last strobe must give exactly one frame
window, with the usual latency.
