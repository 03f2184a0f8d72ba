.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met on revramp, with cause and fix
.. ----------------------------------------------------------------------------

=====================
revramp design notes
=====================

Each failure met while the macro was designed is kept here with its cause and
its fix. The runs named are ngspice runs at the typical corner unless stated.

1. Sequencer
============

1.1 Every clock edge counted twice
----------------------------------
The first co-simulation advanced the cycle counter two steps per clock period.
The input bridge had separate low and high thresholds, so a clock edge passed
through the unknown state, and Icarus treats both 0 to x and x to 1 as rising
edges. The bridge now has one threshold at half the supply.

1.2 Reset held from time zero was never seen
--------------------------------------------
With RST_N low from the start of a run, the registers stayed unknown. The
asynchronous reset is written on the falling edge of RST_N, and a level that is
already low when Icarus starts gives no edge. Every bench now starts with RST_N
high and pulses it low for 10 ns, as a power-on reset would.
