Reset test blind to the levels during reset
===========================================

The reset test declared ``rst_n`` low from time zero, so the asynchronous reset saw no falling edge and the
registers stayed unknown until the first rising clock edge. The test then counted unknown outputs only after
``rst_n`` was released, and the testbench judged outputs only while ``rst_n`` was high. Three slips in copies of
``rtl/`` passed both (``sh tb/run.sh``): the output registers reset on the clock alone, reset values with ``rst``
and ``track`` low, which would close S3 with S1 open at power-up, and a search flag reset only by its
declaration, which hangs the trim after a reset in a trial. The last one printed "trim not finished" and still
counted nothing.

``rst_n`` now powers up unknown and falls at 1 ns in both benches, before any clock edge. The reset test counts
unknown bits from that fall and stops with ``$fatal`` when a trim does not finish. The testbench checks the park
levels 1 ns after every fall of ``rst_n`` and at every cycle while it is low, and runs trims after a reset in a
priming pass, in a trial and with the clock stopped. All three slips now fail.
