Measured values in a plot of their own
======================================

The channel testbench writes the window that opens the 2 pA frame on a 10 ns grid, in a plot that ``compose``
makes after the transient. The first version passed ``$&window_first`` to ``compose`` after ``setplot new``, and
``signoff sim signoff/channel.toml channel --corner tt`` failed with "compose -> bad parm start" and then "no such
vector as time", because a vector computed from the transient's measures belongs to the transient's plot and
reads as nothing once another plot is current.

The deck now takes the window's ends from ``{$tranplot}.reset_end`` and copies them into shell variables with
``set`` before it makes the new plot.
