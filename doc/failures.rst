.. ==============================================================================
.. failures.rst  Design failures met, with cause and fix
.. ==============================================================================

==========================
Filcount design failures
==========================

1 Failures
==========

Each failure met while the column was built is kept below with its cause and
its fix.

1.1 No DC operating point in any deck
-------------------------------------

Every deck with a tile failed gmin and source stepping, and ngspice fell back
to a transient operating point. The counter node C of a pixel that is not
being reset touches only the cap_cmim, M4's off channel and gates, so its DC
level is set by leakage alone. The count, step and droop decks now hold every
counter in reset from power-up and release it at 80 ns, so their operating
points converge directly. The noise deck needs operating points with the row
under test out of reset, so it adds a 1 TΩ shunt on every node (``rshunt``),
whose noise lies below 1 Hz.

1.2 VG settled too slowly
-------------------------

The first step bench started with VG at 0.69 V instead of 0.79 V and the
first events came out short. A 1 pF decoupling capacitor on VG charged from
the transient operating point through the 50 nA replica current. The capacitor
was removed, and the step bench prints VG at its first event.

1.3 Clamp noise read 2.5 times kT/C
-----------------------------------

The first noise estimate integrated the hold-node noise of the clamp phase up
to 100 GHz and read about 100 µV, where kT/C on 2.34 pF is 42 µV. Most of it
lay above 1 GHz, as integrals taken a decade at a time showed. Its source in
that band was not traced. Nothing in the column samples that band, because the
clamp edge takes 1 ns and the comparator integrates over 3 to 8 ns, so every
integral now stops at 1 GHz.

1.4 SAR outputs unknown after reset
-----------------------------------

With reset_n held low from time zero, the cosimulated control never saw a
falling reset edge and its outputs stayed unknown. The ngspice shim sets every
input to 0 before Icarus starts waiting on them. The cosimulation wrapper pulses
its own power-on reset at 1 ps, combined with reset_n, and the RTL keeps its
plain asynchronous reset.

1.5 Cosimulation path lost in a plain ngspice run
-------------------------------------------------

ngspice does not expand ``$ROOT`` in the d_cosim ``sim_args`` and lowercases
the string. The sign-off tool rewrites the path itself, so only the plain run
of the cosimulation test fails. Its runner places a link named ``$root`` to
the project root in its run folder.

1.6 Whole column converted every row to code 0
----------------------------------------------

The first count run registered code 0 in every row. It ran on an early
comparator whose decision never changed, so every trial bit was cleared. The
comparator was finished and checked on its own load in the comparator deck
(decisions of ±0.2 mV in both signs) before the next count run, which
counted.

1.7 Comparator hysteresis
-------------------------

An early comparator showed about 0.4 mV of hysteresis. The SR latch loaded
the two latch nodes unequally, depending on the last decision. Matched
inverters now sit between the latch nodes and the SR latch.

1.8 Bridge left a 32-code error
-------------------------------

The bridge sized by hand from area, perimeter and the 8 fF wiring estimate
left 0.066 LSB at every 32-code boundary in the cdac deck, which matches
about 1.6 fF of LSB-side capacitance that the hand sizing did not count. The
bridge was widened from 5.87 µm to 5.88 µm,
which brings every major transition to 0.008 LSB in the cdac deck.

1.9 Transient operating point failed at hot corners
---------------------------------------------------

The count deck at ss_hot and ff_hot stopped at time zero with "timestep too
small". With RST low at time zero, every counter floated, and neither the DC
nor the transient operating point converged. The reset-only pass now holds
every counter from power-up and releases it at 80 ns, so the operating point
finds the counters at the flush level and converges directly.

1.10 Time reversal in the Icarus shim
-------------------------------------

The count deck at ss_cold converted correctly but printed two "time reversal"
errors from the d_cosim shim, which void a run. ngspice rejected a step of a
few picoseconds at a clock edge after Icarus had advanced, and the shim
reports any reversal longer than one precision tick of 1 ps. The wrapper's
precision is now 100 ps, longer than those rejections.

1.11 Comparator deck stopped at a clock edge
--------------------------------------------

The comparator deck stopped with "timestep too small" at a clock edge near
1.93 µs with a 0.1 ns step. Its step is now 0.05 ns.
