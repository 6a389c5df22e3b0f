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
level is set by leakage alone. The transient decks start from the transient
operating point and reset every counter before they measure. The noise deck
needs a true operating point for .noise, so it adds a 1 TΩ shunt on every node
(``rshunt``), whose noise lies below 1 Hz.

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
lay above 1 GHz, from the small capacitances that the switch resistances see
at the bottom plates. Nothing in the column samples that band, because the
clamp edge and the comparator's integration window each last about 1 ns, so
every integral now stops at 1 GHz.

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

The first count run registered code 0 in every row. The comparator of that run
never changed its decision, so every trial bit was cleared.
