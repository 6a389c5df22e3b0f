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
1.93 µs with a 0.1 ns step. Its step became 0.05 ns. With the enlarged
comparator a 0.2 ns maximum step runs at the four corners, and its decisions
come within 0.2 ns of the 0.05 ns run, so the deck now keeps 0.05 ns points
with steps of up to 0.2 ns, which takes a third of the time.

1.12 Counter capacitor did not fit the pitch
--------------------------------------------

The first tile drawing kept the square 11.4 µm cap_cmim of the schematic. Its
Metal5 plate must reach 0.6 µm past the MIM, and the top plate reaches the
devices only through a Metal5 island that needs a clear band of 2.35 µm
beside the capacitor, so the square did not fit a 13 µm pitch. Column b is
now drawn mirrored, so that the islands of both columns share one band, and
the capacitor is 12.1 µm by 10.65 µm (193.3 fF, 0.9 % under the plan).

1.13 Extracted step below 6 mV at ss_cold
-----------------------------------------

The first extracted tile gave a step of 5.85 mV at ss_cold. Its C_P fell
short of the schematic estimate, because the device model leaves the outer
fringe of each gate to extraction and Magic extracted little of it there. A
VS guard now runs beside X and over P, which adds capacitance to an AC ground
and halves the coupling from the anode to X. The step on the extracted tile
is 6.81 mV at ss_cold and 9.90 mV at ff_hot.

1.14 Comparator too slow with larger integration capacitors
-----------------------------------------------------------

Doubling the integration capacitors alone brought the comparator's noise
estimate under its budget but stretched the decision at 0.2 mV to 26 ns at
ss_hot, past its 25 ns row. The tail was widened to carry about 18 µA a side,
which brings the integration window back near its old length, and the pair
was widened to 18 µm for gm. The decision now takes 17.0 ns at ss_hot.

1.15 Inverted comparator voided its bench
-----------------------------------------

With the comparator's outputs crossed, the comparator deck's offset measure
waited for a rising flip of outp that never came. A failed measure voids a
run, and a run that stops is no catch for a planted fault. The measure now
takes the first crossing in either direction, which gives the same figures
for a correct comparator.

1.16 First step short with a weak discharge device
--------------------------------------------------

With the VG reference at 5 nA a unit, an M6 drawn 4.5σ weak gave a first
step of only 0.29 of the mean, because P had not returned to V_S since the
gate opened. The reference is now 15 nA a unit. At 4.5σ weak the first and
second events give 0.99 of the mean step, and at 4.5σ strong M6 takes less
than 3.1 % of the step during the anode dwell.

1.17 Count bench stops at ss_cold
---------------------------------

With the enlarged comparator and the extracted tile, the count bench stops at
ss_cold with "timestep too small" 56.0 µs into the run, during the conversion
of row 1, and gives no figure there. It runs to the end at tt, ss_hot and
ff_hot and at the three 3.63 V crossings. The same deck with the earlier
comparator runs to the end at ss_cold (5.40 LSB per event). A first attempt
with a 1 ns maximum step, in place of 2 ns, also runs to the end at ss_cold
(5.43 LSB per event, INL 0.074 event, zero-event offset 0.018 event, reset
level difference 0.029 event), but it took 36 minutes of one core.

The stop comes during a comparator decision. In the last accepted steps the
latch nodes part (0.84 V and 0.70 V) while the SR latch has not yet moved,
and the step then collapses to 2.5e-21 s. The same deck
with 100 Newton iterations a step in place of 10 stops at the same instant,
so the retries are not an iteration limit. With the integration capacitors
written as plain capacitors, without the kit's 55 mΩ series resistor of
cap_cmim, the deck runs past that instant, and so it does with the logic's
input bridges at 1 ns in place of 100 ps. A 5 ns maximum step with the 1 ns
bridges stopped the same way at tt during row 1, so the stop is a fragile
numerical event in the comparator's regeneration, not a fault of the
circuit. The deck keeps the kit's capacitors and steps of at most 2 ns
through each read slot, and the input bridges now pass after 1 ns, which the
logic can take because it samples the comparator at the next clock edge,
31 ns after the decision. To shorten CI, the exposure later went to steps of
up to 5 ns, with a guide source whose corners every 2 ns keep the read slots
as before. Its codes, INL, row time and hv gate-source voltage at the four
corners equal those of the 2 ns deck, and its zero-event offset and reset
level stay within 0.001 event of them, in about two thirds of the time.
The deck then runs to the end at the four corners (5.43 LSB per event at
ss_cold in the deck that ``signoff sim`` wrote, rerun with the new bridges,
and 6.63 at tt, 5.57 at ss_hot and 7.97 at ff_hot in single runs of
``signoff sim signoff/filcount.toml count``) and at the three crossings with
the 3.63 V supply.

1.18 Logic bench against the model's converter
----------------------------------------------

The logic bench first expected each code from an ideal code width of
2 · VREFP · C_u / C_total. Run through the column model's converter, whose
code width follows each element, the bridge and the hold node's load, it
reported 956 failures, codes above the expected ones (551 for 550 at seven
events of the small step, 1023 for 1021 near the top of the ramp), because
the two code widths differ. The converter now reports its own code width, the
mean of both sides' full-scale shifts over 1023 codes, and the bench takes
the expected codes from it. It then passes its 5392 checks.

1.19 dnl bench stopped in CI
----------------------------

When the temporary converter of the dnl bench was removed in favour of the
model's, one line that printed the temporary converter's path stayed behind,
so every one of the 20 samples stopped with an unknown command and the CI run
gave adc_dnl no value. The line was removed and the bench runs again.

1.20 Clock pin beside the power ring
------------------------------------

With pins on all four edges, the router of the SAR control's flow spent 27
iterations on one spacing error between the clock pin and the power ring on
an east or west edge. The pins now sit on the north and south edges only, and
the routing tracks lie on the cells' grid, which cut routing from 174 s to
about 57 s.

1.21 Row lines rose above the hv rating
---------------------------------------

The count bench's stress figure, widened to \|V_GS\|, \|V_GD\| and \|V_GB\| of
every hv device, read 3.317 V at tt with the row-driver rail at 3.3 V. The
row lines are driven through 1 kΩ, and each edge of a neighbouring line or
of the pixel's own nodes kicks them above the rail for a few nanoseconds. In
that run M4 saw 3.317 V, as RST rose when VRST came up at the end of the
flush with M4 on, M3 3.313 V on TGB, M8 3.311 V on RS and M2 3.309 V on TG.
At a rail equal to the rating any kick is an excess, so the row-driver rail
is now min(VDD, 3.25 V). The ss corners, whose supply is 2.97 V, keep their
levels.

1.22 M6 at 20 % more area missed the cold spread
------------------------------------------------

M6 first grew from 0.3 by 2 µm to 0.36 by 2 µm, 20 % more gate. Over the
same 30 samples its spread σ(ln I) at ss_cold fell only from 0.327 to 0.301,
because the narrow-channel part of the threshold spread does not fall with
the width. A longer device falls further (0.3 by 2.4 µm gave 0.287), but
its 0.4 µm more length did not fit beside M1 in the pixel. M6 is now 0.36 by
2.2 µm, 32 % more gate, which gives 0.282 at ss_cold and 0.237 at tt.

1.23 Step equation 21 % above the run
-------------------------------------

Set against the pixel bench at tt, the step equation of section 1 of the
datasheet gave 10.30 mV for a measured 8.47 mV. A probe run on a copy of the
deck integrated the current through M5's drain over one event: 1.70 fC left
C, while X's rise needed 2.01 fC net of the overlap term. The rest reached X
from the anode through M5's channel capacitance while M5 conducted during
the anode's 0.2 ns rise, and a smaller part came from C_P falling as its
junctions widen (2.63 fF at V_S, 2.47 fF at 1.1 V). The datasheet gives the
corrected equation.

1.24 Model bench stopped on the drawn CDAC
------------------------------------------

The model bench sorts the CDAC's capacitors by the nets they join and
stopped on the extracted netlist, whose dummy units have both plates on VSS
and whose wiring comes as plain capacitors. The sorting moved into
``tools/capacitors.tcl`` with its tests. It leaves out capacitors with both
plates on one net, and adds each wiring capacitance to the element of its
nets, the hold node's to the top-plate load and the LSB side's to the
parasitic.

1.25 Comparator's negative sample read −0.14 mV
-----------------------------------------------

The comparator deck's second row sampled −0.14 mV where the row
comparator_sign claims −0.2 mV. After the first row's decisions the
comparator's tail node floats back up over microseconds, and with the P side
released 200 ns before the N side it coupled about 57 µV onto hold_p alone.
Both sides of the second row now release together, and its −0.2 mV comes
from a step of the P side's VREFP, so both samples read within 2 % of
0.2 mV.

1.26 Drawn comparator offset of 0.43 mV
---------------------------------------

The first drawing of the comparator decided with −0.43 mV of offset from the
layout alone, more than the 0.2 mV that comparator_sign allows. The latch
nodes took different shares of the evaluate line where the cross-coupled
wires cross, about 0.04 fF apart. The evaluate wiring is now mirrored, the
crossing shielded and the shorter side given a short metal stub, which leaves
about −0.06 mV.

1.27 CDAC plate lines coupled into the hold sheet
-------------------------------------------------

In the first drawn CDAC the hold node's TopMetal1 sheet coupled to each
element's plate line through the gaps between unit rows, by the same amount
for every line whatever its unit count. That spread the 128-code and 32-code
steps by 0.13 LSB. VSS shield strips under the gaps bring it to about
0.02 LSB. The dummy units first kept a floating top plate, because the kit
writes Vmim cuts only on its 0.84 µm grid, and they now have a 2 µm contact.

1.28 Hold bench without an operating point
------------------------------------------

The hold-node bench first measured the two hold nodes with both clamps open,
and its operating point failed with every hold and LSB-side node floating.
The clamps are now closed during the AC run, whose conductance adds only to
the real part of the admittance, and the bench reads the capacitance well
below the LSB-side clamp's corner.

1.29 CDAC unit fault no longer applied
--------------------------------------

The planted fault of the adc_dnl row patched the CDAC netlist's estimated
LSB-side load, which left the netlist when the CDAC was drawn, and a netlist
patch no longer reaches the extracted CDAC that the dnl bench simulates. The
fault was first drawn as a bridge 6.2 µm long in place of 5.89 µm, in the
generator, the netlist and the layout alike, so that LVS still matches. That
made every 32-code transition move by about 1.5 LSB, the converter lost its
monotonic order, and the dnl bench stopped in every sample with no figure,
which is no catch. The bridge of the fault is now 6.0 µm long, which moves
the transitions by about half an LSB, and the 20 samples give 0.50 to
0.78 LSB against the 0.5 LSB row.

1.30 Comparator fault no longer simulated
-----------------------------------------

The planted fault of comparator_sign crossed the latch nodes onto the SR
latch in the comparator's netlist. Once the comparator was drawn, that patch
no longer matched the layout, the extracted netlist lost the inner net names
that the comparator deck probes, and the deck gave no figure. The fault is
now a slip of the subcircuit line, which lists outn before outp. LVS compares
ports by name and still matches, the extracted netlist keeps the schematic's
port order, and every decision reads crossed (0 of 6 correct at tt).

1.31 Model column deck stopped with the drawn comparator
--------------------------------------------------------

With the extracted comparator, the model bench's column deck stopped at tt
with "timestep too small" at 30.04 µs, during the conversion of the 0-event
row, at its 2 ns maximum step. It is the fragile event of the comparator's
regeneration met in the count bench before. Runs at 1.5 ns and 1 ns went
through, and the deck now steps at most 1.5 ns. The count bench, whose read
slots keep 2 ns steps, ran to the end at the four corners.

1.32 Droop figure took the closing edge of the gate
---------------------------------------------------

The droop bench's figure at ss_hot rose from 0.039 to 0.13 to 0.16 event
once M3's drain moved to TGB. The bench measures C from 50 ns before the gate
closes to the end of the hold, so it takes the closing edge, and M3's drain
diffusion on TGB now couples about 0.06 fF to C, where it coupled to the
steady supply before. TGB's rise of 2.97 V then lifts C by about 0.9 mV. The
opening edge lowers C by the same amount at the start of every exposure, so
the pair cancels in every count, as the zero-event offset shows. Less that
kick, taken from the extracted coupling, the drift over the hold stays near
0.1 mV as before, and the stretch row is still met.

1.33 A shared port helper changed the drawn devices
---------------------------------------------------

The five layout scripts carried the same painting helpers, which moved into
``layout/draw.tcl``. With the port helper among them, every block's GDS
differed from before in its contacts and Metal1, because a Tcl procedure
named port, defined before the first device, shadows Magic's own port
command, which the kit's device generators call. The shared file now holds
only rect, square, via1 and via2, each script keeps its port helper after
its last device, and every block's GDS equals the one drawn before in every
layer and label.

1.34 Tracks that stop short of the edges shrank the outline
-----------------------------------------------------------

Each block of the strip first drew every track 0.3 µm inside its top and
bottom edges, so that the strip joins them. The cell's bounding box then
shrank by 0.3 µm at each end, and both the height row and the strip's
placement read that box. The vss track now runs from edge to edge in every
block, where it sets the outline and joins its neighbours by abutment, and
the other tracks stop short and are joined by the strip.

1.35 Tail source open through a small stack pad
-----------------------------------------------

LVS of the comparator found the tail's source reaching vss only through the
substrate. The kit's via stack that joins the new Metal4 vss track carries a
Metal1 pad of 0.29 by 0.21 µm, which sat above the source line without
touching it, and the same pad failed the Metal1 area rule. A 0.4 µm Metal1
square under the stack joins both. The stack on the gating rail also poked
5 nm below the rail and made a notch with the enable inverter's finger, so it
sits 0.1 µm below the rail's centre.

1.36 Tracks on one side moved the comparator's offset
-----------------------------------------------------

With the strip's Metal4 tracks through its left side, the drawn comparator's
offset moved from −0.061 to about −0.21 mV, and it decided three of six at
±0.2 mV at tt and ss_hot. The tracks shielded the left evaluate trunk from
the left drain riser (0.380 to 0.285 fF, against 0.399 fF on the right) and
added about 0.25 fF to left_drain. Mirror copies of the five tracks on the
right, each on vss, restore the balance. Shifting every gating column right
by 0.2 µm then left −0.124 mV, because it moved evaluate's via at the vdd
rail and undid the balance that the dummy stub sets, so only the enable
inverter's column moved. The offset is −0.061 mV again at every corner.

1.37 The hold coupling row read the bridge's own edge
-----------------------------------------------------

The first reading of hold's coupling to its LSB side on the extracted strip
gave 0.80 fF a side against its 0.1 fF row. The same 0.80 fF stands in the
CDAC drawn alone, and every unit carries the like between its top-plate
metal and its bottom plate (0.74 fF for one MSB unit, 0.55 fF for one LSB
unit), so it is the wire that extraction lays along the bridge's own plate
edge, part of the bridge on which the bridge was sized. The figure now takes
that edge wire out, from the side's one-unit MSB element scaled by the
plates' perimeters, and reads 0.036 fF beside the bridge.

1.38 Probes inside the strip were not renamed
---------------------------------------------

With the strip placed inside a column subcircuit, the decks' probes such as
``xcolumn.xreadout.xdacp.lsbside`` reached the extracted strip unchanged,
where the net is ``xdacp_lsbside``, and ngspice refused them. signoff renames
inner probes only below a listed cell placed in the deck itself, so the decks
place the strip directly as ``XREADOUT`` and probe ``xreadout.xdacp.lsbside``,
and the column subcircuit, which held only the strip, is gone.

1.39 The strip's pedestals follow the DAC word
----------------------------------------------

The comparator deck on the strip first kept the P side's every element high
and the N side's low for the whole run, so that a step of the shared VREFP
would move hold_p alone. Its samples then read +0.219 and −0.179 mV, the
second outside its row. The clamps' pedestals differed by 25 µV at tt
(−1.326 mV on the side with every element high, −1.351 mV on the other), and
a run with the words swapped moved the difference to the other side, so the
pedestal follows the word. The extracted strip couples each clamp line to
every MSB plate of its side by about 0.4 fF, the likely path, which was not
confirmed by a run. The rows now take the sampling word of a conversion, each
in a run of its own, and only the offset ramp uses the split word, whose
pedestal the ramp reads as part of the difference. At ss_hot that pedestal
difference reached 0.31 mV, past the ramp's ±0.25 mV, and the offset read
−0.31 mV from a flip at the ramp's first step. The first run now ends with
the same release, and the difference it leaves shifts the second run's ramp,
which then spans zero at every corner (offset −0.036 to −0.100 mV).

1.40 The count deck's step guide set no corner
----------------------------------------------

The count deck's guide sources were meant to hold the steps to 2 ns through
each read slot, as section 1.17 says. Their pulses have a width of 0, which
ngspice takes as its default of the whole run, so each source rises once and
then sets no corner, and every read ran at the deck's 5 ns maximum step. A
bare deck gives 611 time points without the guide, 627 with it and 5027 with
a width of 1 ns. With the strip on its schematic the deck stopped with
"timestep too small" at ss_cold without the guide, with 2 ns working guides
over the conversions, and at tt in its earlier form, each time about 10 ns
after a falling clock edge during the comparator's regeneration. Working
1 ns guides over the conversions ran through at ss_cold at 34 % more time
points. The deck keeps the sources, under which it ran at every corner on
the extracted strip, with a comment that says what they do, until the
comparator's stiff point is found.

1.41 Longer steps dropped SPAD events
-------------------------------------

At maximum steps of 10 or 20 ns the SPAD trigger's PULSE train lost events
2, 3, 17 and 19 of 20 in the step deck, each reading a step of 0 mV. A PWL
train with the same corners kept all twenty. Every fixture deck now steps at
most 5 ns, where no event is lost.

1.42 The strip made the fixture decks four times dearer
-------------------------------------------------------

Carrying the whole strip on column a made each time point of the step, pixel
and droop decks about four times dearer, and those decks still ran at the
1 ns that ``tran 1n`` gives as its maximum step. Steps of up to 5 ns and two
events in each step mismatch sample, told from a corner run by the VG
replica's threshold shift, brought the step bench from about 102 to 13
core-minutes, the pixel bench from 350 to 161 s and the droop bench from 251
to 65 s at tt, with every figure within 0.5 % (runs on the strip's
schematic).

1.43 The comparator's regeneration stopped the column run
---------------------------------------------------------

Without the step guide, the count deck on the extracted strip stopped at tt
with "timestep too small" at 56.236 µs, in the LSB decision of the 10-event
row, 10 ns after the falling clock edge. At the last accepted point the
latch nodes had parted to 0.73 V and 0.96 V over drains at 0.43 V and
0.42 V, the SR latch had not moved, and Newton then failed at every step
from 0.14 ns down to the least step of 5e-20 s, with no node or device named.
Each suspect of the review was checked against that run. A scan of the
extracted strip found every node on a capacitor, a MOS terminal or a MIM
bottom plate, so no node lacks a capacitance of its own. The latch's clock
reaches it through 1 kΩ, the gating NOR and two buffers, and its enable
holds still through a conversion. The DAC words change 1.1 ns after each
rising edge, 30 ns before the decision. Copies of the run with the
integration capacitors' 55 mΩ plate resistance taken out, with their plates
swapped, or with MOS capacitors in their place all passed that instant, but
the MOS capacitors stopped in the same way at 20 ns steps, at 55.796 µs, so
none of them removes the cause. The unchanged run with ngspice's KLU solver
went through at 5 ns steps with the codes of the guided run (511, 578, 644,
711 and 777 at tt), and so did KLU at 20 ns steps. The stop therefore lies
in the default sparse solver's Newton steps during a slow regeneration, not
in a node or an edge of the circuit. The count, full-well and model column
decks now solve with KLU, without the guide, at steps of up to 20 ns. The
noise bench keeps the default solver, because KLU breaks .noise.

1.44 Long steps with a repeated trigger pulse
---------------------------------------------

With KLU at 20 ns steps, the count deck's PULSE trains dropped events again
(558, 618, 658 and 691 in place of 578, 644, 711 and 777). The count,
full-well and model decks and the tile fixture now take their triggers from
one PWL pulse repeated each microsecond,
which gives every pulse its own corners, and a behavioural source passes the
train to a row's SPAD until half a microsecond after its last event. With
it the count deck at 20 ns steps reads the codes of the 5 ns deck, and the
step, pixel and droop decks at 20 ns steps read their figures at tt within
0.01 % of the 5 ns decks, with the frame change of the zero-event offset
moving from 0.0011 to 0.0001 event. At tt, in single runs on a shared
machine, the step deck (no mismatch) took 46 s in place of 89 s, the pixel
deck 134 s in place of 332 s and the droop deck 58 s in place of 119 s.

1.45 Longer steps misread a comparator decision
-----------------------------------------------

To shorten CI, the comparator's block deck was tried with steps of up to
1 ns in place of 0.2 ns. At tt and ss_hot its decisions, offset and noise
read as before and its decision time read 0.9 and 1.4 ns early, but in CI at
ff_hot one of the six decisions at ±0.2 mV read wrong, which failed
comparator_sign and left the crossed fault nothing to catch. The deck went
back to 0.2 ns steps. The CDAC decks, which read settled levels only, step
up to 5 ns and read their major steps within 1e-4 LSB of the 0.5 ns decks.

1.46 The model bench lost its logic in a clone under a path with capitals
------------------------------------------------------------------------

Run from a clone under /tmp/tmp.PMpbpFPhai, the model bench's column deck
named the cosimulation image by its full path, which ngspice folds to lower
case, so Icarus could not open it. d_cosim then reported no inputs or
outputs, the conversions never ran, and the deck ran on for more than a
quarter of an hour. The decks that signoff writes name the image through a
link in their run folder, so they did not meet it. The model bench now links
the image into its own run folder as cosim.vvp and names that.
