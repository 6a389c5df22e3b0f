.. ==============================================================================
.. datasheet.rst  Filcount column datasheet
.. ==============================================================================

===============================
Filcount photon-counting column
===============================

1 Design
========

Filcount is one column of a photon-counting SPAD image sensor on IHP SG13G2.
Each pixel counts SPAD events in the analogue domain with a charge-transfer
amplifier (CTA). Every avalanche lets the CTA follower M5 charge the gated
node between it and the discharge device M6, and that charge comes from the
counter capacitor C_T, so the counter node C falls by one step an event:

   ΔV_C = [C_P·(V_EB − V_S − V_T5) − C_OV5·V_EB] / C_T

C_P is the capacitance of the node X, P and M2's channel, and C_OV5 is M5's
gate-source overlap. Set against the pixel bench, this equation reads about
21 % high at every corner, because it leaves out two terms. C_P falls as X
rises and its junctions widen, and while M5 conducts the anode also charges
X through part of M5's channel capacitance, C_CH5, so that part of X's rise
is not drawn from C_T. The step follows

   ΔV_C = [C̄_P·(V_EB − V_S − V_T5) − (C_OV5 + C_CH5)·V_EB] / C_T

with C̄_P read at the middle of X's swing and C_CH5 = 0.15 fF, fitted once at
tt, within 2.5 % at every corner (section 5). A row at a time, the selected pixel drives a column line
shared by 240 rows. A capacitive sampler takes the signal level and then the
reset level, and a 10-bit differential SAR converts their difference.

The pixel is the 9T NMOS-only hybrid counting pixel of the source design (A
SPAD-Based QVGA Image Sensor for Single-Photon Counting and Quanta Imaging,
section III), carried to sg13_hv devices at 3.3 V. Four things changed.

1. The time gate M2 sits in the charge path between X and P. In the pulse
   path an sg13_hv gate at 2.97 V would clip the 2 V avalanche pulse to about
   1.8 V, and the step would follow the supply.
2. M3 holds X one threshold below the row-driver rail while the gate is
   closed, so an event outside the gate finds M5 cut off and takes no charge
   from C_T. Its drain joins its gate on TGB, so no pixel device but M7 meets
   the supply, which reaches 3.63 V.
3. Only the CTA mode is kept, because the switched-current-source mode spreads
   far more from pixel to pixel. C_T is a cap_cmim of 129 µm² (193 fF) over
   the devices. M6 (0.36 µm by 2.2 µm) runs in weak inversion at about
   15 nA, and its gate VG
   comes from ten diode-connected replicas whose sources sit at V_S, so its
   current tracks process and temperature. That current lets an M6 drawn
   4.5σ weak, the tail of a QVGA array, still return P to V_S within 1 µs.
4. The reset is flushed. VRST drops to 0.4 V for the first 20 ns of every
   reset pulse, so each soft reset starts from the same level and leaves no
   lag from the last frame.

The off-chip ADC of the source design became a column SAR, because the sensor
hands digital codes to its frame store. The SAR switches two split 5 + 5
cap_cmim arrays between VREFN = 0 V and VREFP = 0.25 V, with the top three
MSB bits thermometer-coded. A StrongARM comparator decides each bit, and a
SystemVerilog control runs the conversion in 12 clocks of 16 MHz. The
comparator integrates on 170 fF a side with about 18 µA a side, which keeps
its input-referred noise estimate under 100 µV at every corner.

2 Layout
========

The 2×2 pixel tile is drawn by ``layout/filcount_tile.tcl``, a Magic script
that places the kit's sg13_hv_nmos, cap_cmim and via generators and writes
every wire itself. ``make layout`` builds it under ``build/layout/`` and
``make picture`` draws the figure below from that build. The pixel pitch is
13 µm in both directions, so the tile is 26 µm square. Column b is column a
mirrored and row 1 is row 0 moved up one pitch, so every X and P node has the
same shape and the same neighbours. The column lines run through the tile on
Metal2, the row and global lines run across it on Metal3, and Metal4 straps
join the two rows of each global line. C_T's Metal5 plate is ground and
covers the devices, and its top plate C reaches M4 and M7 through a Metal5
island. X and P are short Metal1 wires, and a VS guard runs beside X and over
P.

.. figure:: filcount_tile.png
   :width: 60 %

   The 2×2 tile, drawn by ``make picture`` from the layout that
   ``make layout`` builds.

The tile passes the kit's DRC with no error and matches its schematic in LVS
in ``signoff run signoff/tile.toml``, which also holds the step of the
extracted tile alone inside 6 to 12 mV at every corner.

C_P is read in the pixel bench as the capacitance of the joined X and P node
of each pixel, with the gate open and the anode low, from an AC current into
P at 500 MHz. The first column below comes from the same AC measurement at tt
on the tile schematic as it stood before drawing, with an estimated wiring
load of 0.15 fF on X and 0.15 fF on P. The second comes from the pixel bench
at tt on the first drawn tile, and the third from the CI run of d1a3e80 on the
present tile, whose M6 is 0.36 µm wide in place of 0.3 µm. All include M6's
channel at 15 nA, which adds about 0.15 fF with P at V_S.

.. list-table::
   :header-rows: 1

   * - Pixel
     - Schematic with estimated wiring, tt
     - First drawn tile, M6 0.3 by 2 µm, tt
     - Present tile, M6 0.36 by 2.2 µm, tt
   * - a0 and b0
     - 2.501 fF
     - 2.497 fF
     - 2.630 fF
   * - a1 and b1
     - 2.501 fF
     - 2.492 fF
     - 2.625 fF

The extracted wiring adds 0.36 fF on X and 0.20 fF on P in each pixel, and
the wider M6 adds about 0.13 fF of overlap and junction on P. The four values
lie within 0.18 % of each other. The column segment is 2.0 fF a row, which
the bench's load of the unselected rows uses.

V_S stays at its design value of 0.2 V. On the present tile the step is
7.00 mV at ss_cold and 10.16 mV at ff_hot (``signoff run
signoff/tile.toml`` in the CI run of d1a3e80), which keeps more than 15 % from
both ends of the 6 to 12 mV window, so no other value was needed.

The readout is drawn as one strip 26 µm wide, twice the pixel pitch, so that
each column's converter sits beside its neighbours, odd columns at the top of
the array and even columns at the bottom. Its blocks stack along the strip
and mirror about the comparator, so hold_p and hold_n have the same shape.
Each CDAC turns its MSB end, where the hold node leaves, toward its sampler,
so the hold node runs from the CDAC through the sampler's top plate to the
comparator and never passes an LSB array. Each block is its own Magic script
in ``layout/`` with its own configuration of kind analog, which holds zero
DRC errors, an LVS match, its width and one row on the block alone.
``layout/filcount_readout.tcl`` reads the built blocks, places them
(mirrored top to bottom on the N side and for the comparator) and joins
their tracks across each shared edge. ``signoff/readout.toml`` holds the
strip to zero DRC errors, an LVS match, its width, hold_match and
hold_lsb_coupling. The blocks are given below from the bottom of the strip,
with their drawn sizes.

.. list-table::
   :header-rows: 1

   * - Block
     - Width × height (µm)
     - Matching
     - Row of its own configuration
   * - Column source
     - 26 × 12
     - cascode over the sink, column on Metal2 at the tile's column a
     - compliance at most 0.4 V
   * - CDAC, P side
     - 21.3 × 237.1
     - MSB and LSB units two abreast with dummy rows at both ends, each
       element symmetric about its array's centre, VSS shields under the
       gaps between rows
     - step error at the major transitions at most 0.15 LSB
   * - Sampler, P side
     - 26 × 32.2
     - one drawing placed twice
     - hold node within 0.1 LSB of VCM within 200 ns of a 1 V column step
   * - Comparator, mirrored
     - 26 × 38.3
     - input pair as a row of four fingers in common centroid, latch,
       precharge and integration capacitors mirrored, the strip's tracks on
       the left matched by VSS copies on the right
     - six correct decisions at ±0.2 mV
   * - Sampler, N side, mirrored
     - 26 × 32.2
     - the P side's drawing
     -
   * - CDAC, N side, mirrored
     - 21.3 × 237.1
     - the P side's drawing
     -

The strip is 589.0 µm long. The blocks meet by abutment, so every net that
crosses a shared edge keeps one track for the whole strip, given below. Each
block carries the tracks that cross it from 0.3 µm inside one edge to 0.3 µm
inside the other, and the strip joins the ends. VSS alone runs from edge to
edge and sets each block's outline. Every other shape keeps half its layer's
spacing from a shared edge.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Centre x (µm)
     - Width (µm)
     - Blocks that carry it
   * - col
     - Metal2
     - 0.55
     - 0.3
     - every block
   * - vss
     - Metal4
     - 1.8
     - 0.3
     - every block
   * - vdd_lv, vrefp, vrefn
     - Metal4
     - 2.5, 3.2, 3.9
     - 0.3
     - CDAC, sampler, comparator
   * - vcm
     - Metal4
     - 4.6
     - 0.3
     - CDAC from its clamp, sampler, comparator
   * - phs or phr, the side's clamp
     - Metal4
     - 5.3
     - 0.3
     - CDAC from its clamp, sampler to its clamp line
   * - hold_p or hold_n
     - TopMetal1 between CDAC and sampler, Metal4 between sampler and
       comparator
     - 13.0
     - 2.0 and 0.2
     - CDAC, sampler, comparator

The strip's ports are those of the readout in section 4. Each is labelled on
its track at the edge between the P CDAC and the P sampler, and the bias
lines, comparator pins and DAC controls at the blocks' own pins.

.. figure:: filcount_readout.png
   :width: 20 %

   The readout strip from ``make picture``, column source at the bottom, N
   CDAC at the top.

.. figure:: filcount_colsource.png
   :width: 40 %

   Column source.

.. figure:: filcount_cds.png
   :width: 40 %

   Sampler, one side, its hold band at the top.

.. figure:: filcount_cdac.png
   :width: 25 %

   CDAC, one side, LSB array at the bottom, bridge and hv clamp in the
   middle, MSB array at the top.

.. figure:: filcount_comparator.png
   :width: 40 %

   Comparator as drawn, inp entering at the top.

The extracted capacitances of the strip are given below against their
budgets. They come from ``signoff extract signoff/readout.toml`` of the strip
as drawn at 9bf2e83, and the coupling beside the bridge from the hold
bench's post in the same configuration.

.. list-table::
   :header-rows: 1

   * - Node
     - Budget
     - Extracted
   * - Hold node wiring beyond the plates, each side
     - at most 40 fF
     - 29.8 fF on hold_p and 31.1 fF on hold_n, 23.5 and 24.4 fF of it
       to VSS and 2.1 fF to the column
   * - Hold node wiring to the MSB bottom plates
     - none
     - 22.9 fF a side, 0.74 fF a unit, which adds to each element's weight
   * - hold_p against hold_n, whole node at 100 kHz
     - within 1 %
     - 2395.5 against 2396.7 fF at tt, 0.055 % at worst
   * - Hold to LSB-side wiring beside the bridge, each side
     - at most 0.1 fF
     - 0.036 fF of 0.80 fF, the rest being the bridge's own plate edge
   * - LSB-side node wiring to steady nets, each side
     - 8 fF estimated before drawing
     - 13.0 fF
   * - LSB-side node wiring to the LSB bottom plates
     - none
     - 16.9 fF, 0.53 fF a unit
   * - Column line along the strip
     - none
     - 151.8 fF, 133.8 fF of it to VSS

Extraction lays a wire along every MIM plate's edge between its top-plate
metal and its bottom plate, 0.74 fF for one MSB unit and 0.80 fF for the
bridge. That wire scales with each plate, so it keeps the elements' ratios,
and the hold_lsb_coupling row takes the bridge's share out by scaling the
one-unit MSB element's wire by the plates' perimeters. The hold node's
wiring beyond the plates stays within its 40 fF budget. The two hold nodes
differ by 1.2 fF. Of their wiring, hold_n has 0.85 fF more to VSS,
where inn runs under the comparator's capacitor sheet, and 0.9 fF more to the
comparator's drain and tail nodes.

The LSB-side node carries 5 fF more than its estimate, and each femtofarad
there moves the 32-code transitions by about 0.04 LSB, so the bridge was sized
on the extracted strip. It is 5.88 µm by 5.90 µm (53.0 fF). At 5.89 µm the
cdac bench on the strip gave 0.041, 0.005, 0.005 and 0.086 LSB at tt,
ss_cold, ss_hot and ff_hot, all of one sign, because the extracted wiring
does not follow the MIM corners. 0.01 µm more length moves every major
transition by about −0.05 LSB and centres the four corners, which the CI run
gives as 0.015, 0.051, 0.051 and 0.037 LSB.

3 Operation
===========

Row lines and phases swing from ground to the row-driver rail, whose limits
are given in the supply table of section 4. Its top, 3.25 V, stays 50 mV
under the 3.3 V rating of the hv devices, because a row line driven through
1 kΩ is kicked up to 17 mV above its level by the edges of its neighbours.
Every bench sets the rail to the top of its tolerance at the 3.63 V corners
and to the bottom at the 2.97 V corners, and VRST's flush level to its
minimum at the 3.63 V corners. Each pixel's exposure starts at the reset of its own read
slot, which is taken with the row selected. Selecting a row lowers C by
about 6.5 to 6.7 mV at tt, as M7's channel forms from C, and deselecting it gives
that charge back, so a reset taken with the row selected leaves no offset in
the next read. While the row is unselected, M7 slowly charges its floating
source and C rises by about 0.25 mV a decade of time, which the next
selection undoes.

Counting is exact from 2 µs after the gate opens. The charge that M3 left on
X lifts P when TG rises, and M6 brings it back within that time even when it
is drawn 4.5σ weak. Events in one pixel must lie at least 1 µs apart.

One row is read and converted in 2 µs, with the timing below.

.. list-table::
   :header-rows: 1

   * - Time into the row
     - Event
   * - 0 to 400 ns
     - RS high, column settles to the signal level, PHS and PHR closed
   * - 400 ns
     - PHS opens
   * - 420 to 830 ns
     - RST pulse, VRST at the flush level for its first 20 ns, held until the
       column has settled
   * - 850 ns
     - PHR opens
   * - 870 to 1620 ns
     - comparator enabled, conversion in 12 clocks of 62.5 ns
   * - 1700 ns
     - code registered, RS low

A zero difference gives code 512, and each event raises the code by about
6.6 codes at the typical corner. RST is held for 410 ns because the column's
rise after the flush kicks C upward through M7's gate-source capacitance,
and the soft reset works that kick off only slowly. A shorter hold leaves
part of the signal in the reset level.

4 Ports
=======

The subcircuit ports are listed below in order.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - filcount_pixel
     - anode col rs rst vrst tg tgb vq vg vs vdd vss
   * - filcount_tile
     - col_a col_b rs_0 rs_1 rst_0 rst_1 vrst_0 vrst_1 tg tgb vq vg vs
       anode_a0 anode_a1 anode_b0 anode_b1 vdd vss
   * - filcount_colsource
     - col vbn vbc vss
   * - filcount_cds
     - col hold clamp vcm vss
   * - filcount_cdac
     - hold clamp d0 … d13 vcm vrefp vrefn vdd_lv vss
   * - filcount_comparator
     - inp inn clk enable outp outn vdd_lv vss
   * - filcount_readout, the strip
     - col vbn vbc phs phr vcm vrefp vrefn clk enable dp0 … dp13 dn0 … dn13
       outp outn vdd_lv vss
   * - filcount_sar
     - clk reset_n start comparator dac_p[13:0] dac_n[13:0]
       comparator_enable done code[9:0]

The column takes the supplies, rails and bias lines below from the sensor.
Each bench drives them as the table states, at the limit named where a
corner needs one.

.. list-table::
   :header-rows: 1

   * - Input
     - Nominal
     - Range or requirement
     - Bench model
   * - VDD, pixels and column source
     - 3.3 V
     - 2.97 to 3.63 V
     - ideal source at the corner's value
   * - VDD_LV, comparator, CDAC drivers and logic
     - 1.2 V
     - 1.08 to 1.32 V
     - ideal source at the corner's value
   * - Row-driver rail, the high level of RS, RST, VRST, TG, TGB, PHS and PHR
     - 3.20 V
     - 3.15 to 3.25 V and never above VDD. At a low VDD the rail follows
       it, at least VDD − 20 mV.
     - 3.25 V at the 3.63 V corners, 3.20 V at 3.3 V, 2.95 V at the
       2.97 V corners
   * - VRST flush level, the first 20 ns of every reset
     - 0.40 V
     - at least 0.35 V, because C sits at the flush level under M7's drain
       at VDD, which gives M7 3.28 V from gate to drain at 3.63 V
     - 0.35 V at the 3.63 V corners, 0.40 V elsewhere
   * - VG, gate of M6
     - 15 nA a unit through a diode-connected replica of M6 with its
       source at V_S
     - driven from at most 10 Ω and decoupled to ground by at least
       100 nF over a QVGA array, 1.3 pF a pixel
     - replica, ideal buffer, 10 Ω and 100 nF scaled to the pixels placed
   * - VQ, gate of M1
     - 20 µA through a diode-connected replica of M1
     - none stated
     - replica and 1 pF
   * - VBN and VBC, column sink and cascode
     - 6 µA each through diode-connected replicas
     - none stated
     - replicas and 1 pF each
   * - V_S
     - 0.2 V
     - through at most 1 kΩ
     - 0.2 V through 1 kΩ
   * - VCM
     - 0.55 V
     - through at most 100 Ω
     - 0.55 V through 100 Ω
   * - VREFP and VREFN
     - 0.25 V and 0 V
     - through at most 10 Ω
     - ideal sources through 10 Ω

The gate edges couple 15.9 fF of each tile's wiring from TG into VG, about
51 fC an edge. VG's decoupling keeps the kick to about 10 mV, which changes
M6's current by less than its one-sigma spread, and the 10 Ω drive brings VG
back with a time constant of 1 µs, half the wait from the opening to the
first event. The pixel bench prints VG's largest excursion over an opening
and a closing (9.6 mV at tt against 833 mV with the replica alone). The
bench places the decoupling at the pixels. In a sensor it sits behind the
VG wiring, whose own capacitance of about 12 fF a pixel takes the first
nanoseconds of each edge, and a VG line shielded from TG in the tile would
need less of it.

5 Results
=========

The figures below come from two CI runs of ``signoff run
signoff/filcount.toml`` on a clean clone. The first, of the landed commit
3762b65, simulates the pixel tile as extracted from its layout and the column
source, sampler, CDAC and comparator from their schematics with estimated
loads. The second, of commit 7348d33, simulates the tile and the readout
strip as extracted from their layouts, with the row-driver rail at the ends
of its tolerance and VG decoupled, and its run notes no schematic simulation
of any listed cell.
Both run the column model in Icarus with parameters from its own block runs
at each corner. The table gives each row with its limit and, for each run,
its least and greatest value over tt, ss_cold, ss_hot and ff_hot and its
typical value at tt. The model and DNL rows come from the model, the logic
and flow rows from the RTL and the stock flow, and every other row from the
transistors.

.. list-table::
   :header-rows: 2

   * - Row
     - Limit
     - Schematic readout, CI run of 3762b65
     -
     -
     - Extracted strip, CI run of 7348d33
     -
     -
   * -
     -
     - Least
     - Typical
     - Greatest
     - Least
     - Typical
     - Greatest
   * - Codes per event, whole column
     - ≥ 3
     - 5.43 (ss_cold)
     - 6.63
     - 7.97 (ff_hot)
     - 5.45 (ss_cold)
     - 6.63
     - 8.00 (ff_hot)
   * - Counting INL at 0 to 40 events (event)
     - ≤ 0.25 at tt, ≤ 0.35
     - 0.050 (ff_hot)
     - 0.060
     - 0.074 (ss_cold)
     - 0.000 (ss_hot, ff_hot)
     - 0.060
     - 0.060 (tt)
   * - Row read and converted (µs)
     - ≤ 2
     - 1.559
     - 1.559
     - 1.559
     - 1.559
     - 1.559
     - 1.559
   * - Analogue column power (µW)
     - ≤ 50 at tt
     -
     - 22.8
     -
     -
     - 23.2
     -
   * - Counter step at nominal V_S (mV)
     - 6 to 12
     - 6.87 (ss_cold)
     - 8.31
     - 9.99 (ff_hot)
     - 6.99 (ss_cold)
     - 8.43
     - 10.16 (ff_hot)
   * - Step spread σ/mean, 30 samples at tt
     - ≤ 4 %
     -
     - 1.69 %
     -
     -
     - 1.56 %
     -
   * - Read noise estimate (event rms)
     - ≤ 0.15, stretch ≤ 0.10
     - 0.068 (ff_hot)
     - 0.073
     - 0.092 (ss_hot)
     - 0.065 (ff_hot)
     - 0.072
     - 0.089 (ss_hot)
   * - Droop over a 20 µs hold at 70 °C (event), stretch
     - ≤ 0.2
     - 0.035 (ff_hot)
     -
     - 0.039 (ss_hot)
     - 0.124 (ff_hot)
     -
     - 0.132 (ss_hot)
   * - ADC DNL with CDAC mismatch, 20 samples at tt (LSB)
     - ≤ 0.5
     - 0.106
     -
     - 0.325
     - 0.121
     -
     - 0.422
   * - Model code at 20 events against the transistors
     - ≤ 3 %
     - 0.0 % (ss_hot)
     - 0.75 %
     - 0.92 % (ss_cold)
     - 0.63 % (ff_hot)
     - 0.75 %
     - 0.92 % (ss_cold)
   * - Resolved Poisson peaks at a mean of 5 events
     - ≥ 11
     - 11
     - 11
     - 11
     - 11
     - 11
     - 11
   * - Logic bench failures and unknown outputs
     - 0
     -
     - 0 and 0
     -
     -
     - 0 and 0
     -
   * - Flow routing violations
     - 0
     -
     - 0
     -
     -
     - 0
     -
   * - Flow setup and hold slack, slow and fast, 5 % derate (ns)
     - ≥ 0
     -
     - 5.59 and 0.180
     -
     -
     - 5.59 and 0.180
     -
The rows of the project's own are given below from the second run, the
extracted strip, with the worst value and its corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Zero-event offset of the CDS difference on C
     - ≤ 0.25 event
     - 0.025 event
     - ss_hot
   * - Reset level after 40 events against 0 events
     - ≤ 0.05 event
     - 0.048 event
     - ss_hot
   * - Change of the zero-event offset between a 2 µs and a 100 µs frame
     - ≤ 0.05 event
     - 0.003 event
     - ff_hot
   * - First event 2 µs after opening, M6 4.5σ weak, share of the mean step
     - ≥ 0.97
     - 0.989
     - ss_hot
   * - Second event 1 µs later, M6 4.5σ weak
     - ≥ 0.97
     - 0.990
     - ss_hot
   * - M6's charge during the anode dwell at 4.5σ strong, share of the step
     - ≤ 5 %
     - 3.6 %
     - ss_hot
   * - Spread σ of ln I of M6 against its replica, 30 samples
     - ≤ 0.30
     - 0.282 (0.237 at tt)
     - ss_cold
   * - Spread of C_P over the four pixels
     - ≤ 3 %
     - 0.17 %
     - ss_cold
   * - Largest \|V_GS\|, \|V_GD\| or \|V_GB\| of any hv device
     - ≤ 3.3 V
     - 3.280 V (M7)
     - ff_hot
   * - Comparator clock edge to decision at 0.2 mV, in the strip
     - ≤ 25 ns
     - 17.9 ns
     - ss_hot
   * - Correct comparator decisions at ±0.2 mV, in the strip
     - 6 of 6
     - 6 of 6
     - every corner
   * - Positive and negative samples of the strip's comparator deck
     - 0.18 to 0.22 mV in magnitude
     - 0.194 and −0.197 mV
     - ff_hot
   * - CDAC step error at the major transitions, no mismatch, in the strip
     - ≤ 0.15 LSB
     - 0.051 LSB
     - ss_hot
   * - hold_p against hold_n capacitance
     - ≤ 1 %
     - 0.055 % (2395.5 and 2396.7 fF at tt)
     - ff_hot
   * - Hold's wiring to its LSB side beside the bridge, signoff/readout.toml
     - ≤ 0.1 fF
     - 0.036 fF
     - every corner

The reset level after 40 events reads 0.048 event at ss_hot, with 0.002 event
of margin, and 0.049 event at the ff_wcs_hot crossing. It moved by up to
0.005 event between runs with 5 ns and 20 ns steps, so that margin is of the
order of the simulation's own spread.

The hv stress figure takes each hv device of pixel a0 in the 40-event tile,
of the column source, of both sampler clamps and of both LSB-side clamps over
the whole count run. At tt, ss_cold and ss_hot M4 is the worst, when RST is
kicked 17 mV above the row-driver rail as VRST rises at the end of the flush
with M4 on (3.217 V at tt, 2.965 V at the ss corners with the rail at
2.95 V). At ff_hot M7 is the worst at 3.280 V, from its gate on C at the
0.35 V flush minimum to its drain on the 3.63 V supply, and M4 follows at
3.267 V.

The count deck solves with KLU and steps up to 20 ns between events (design
failures 1.43 and 1.44).

The full-well run (``make fullwell``, outside CI) counts 40, 50, 60, 70 and
80 events through the same column. At tt the codes read 776, 841, 907, 972
and 1023, and the line through the four rows below full scale (6.54 codes an
event, INL 0.046 event) reaches 1023 at 77.8 events. At ss_cold the codes
read 729 to 943 at 5.35 codes an event (INL 0.056 event), so the code stays
below full scale at 80 events, and the same line reaches it at 94.9 events.
The column at the 80-event signal sample sits at 0.397 V at ss_cold, still
above the column source's compliance (0.256 V at worst). Both runs went
through, each in about 16 minutes on one core beside other runs.

The code against events at each corner is plotted below with each corner's
least-squares line, from the count bench of the CI run of d1a3e80, on the
separately drawn blocks.

.. figure:: count_codes.png
   :width: 80 %

   Code against events, count bench of the CI run of d1a3e80, extracted tile
   and readout.

The step of pixel a0 over the 30 mismatch samples of that run is
plotted below.

.. figure:: step_histogram.png
   :width: 80 %

   Step over 30 mismatch samples at tt, step bench of the CI run of d1a3e80,
   extracted tile.

Two design equations are set against the simulated figures. The code per
event is ΔV_C · g_F · g_S / LSB, with the follower gain g_F, the sampler gain
g_S and the LSB at the hold nodes from the noise bench at tt (0.818, 0.315
and 0.325 mV). With the step bench's 8.45 mV it gives 6.69 codes per event,
0.4 % above the count bench's 6.66.

The step equation of section 1 is set against the pixel bench at each
corner. C_P and C_T come from AC runs at P and at C, V_T5 is V_EB less X's
peak in the first event, and C_OV5 is C_P times the share of an AC drive of
the anode that reaches P with M5 off. The terms and both equations' errors
are given below, from the pixel bench of the CI run of d1a3e80 on the extracted
tile.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - C_P at V_S (fF)
     - 2.630
     - 2.629
     - 2.631
     - 2.631
   * - C̄_P at the middle of X's swing (fF)
     - 2.540
     - 2.546
     - 2.537
     - 2.532
   * - C_T (fF)
     - 204.1
     - 223.3
     - 223.4
     - 184.8
   * - C_OV5 (fF)
     - 0.102
     - 0.101
     - 0.100
     - 0.104
   * - X's peak, V_S = 0.200 V, V_EB = 1.981 V (V)
     - 1.074
     - 1.002
     - 1.021
     - 1.145
   * - Step, pixel bench (mV)
     - 8.45
     - 7.00
     - 7.28
     - 10.16
   * - Plain equation (mV, error)
     - 10.27, +21.6 %
     - 8.54, +22.1 %
     - 8.78, +20.6 %
     - 12.32, +21.3 %
   * - Corrected equation (mV, error)
     - 8.43, −0.2 %
     - 6.91, −1.2 %
     - 7.11, −2.4 %
     - 10.21, +0.5 %

The plain equation reads 21 to 22 % high. A probe run on a copy of the deck
at tt integrated the current through M5's drain over one event and found
1.70 fC leaving C, where X's rise less the overlap term needs 2.01 fC. The
rest comes from the two terms that the corrected equation adds. C̄_P, read
at the middle of X's swing, is about 3.5 % below C_P at V_S, and C_CH5 is
0.15 fF, about a quarter of M5's 0.66 fF of gate to channel, fitted once at tt. The
corrected equation then stays within 2.5 % of the run at every corner.

6 Noise budget
==============

The read noise is an estimate built from .noise, the kT/C of every sampling
phase and the quantisation, since the transient analysis is noiseless. Its
terms at each corner are given below in event rms, from the noise bench of
the CI run of d1a3e80, on the extracted tile and readout.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Pixel reset, two resets
     - 0.024
     - 0.025
     - 0.028
     - 0.022
   * - Pixel follower and column source
     - 0.014
     - 0.015
     - 0.017
     - 0.013
   * - Clamps, both sides
     - 0.038
     - 0.045
     - 0.052
     - 0.034
   * - Comparator
     - 0.032
     - 0.030
     - 0.039
     - 0.035
   * - Quantisation
     - 0.043
     - 0.052
     - 0.051
     - 0.036
   * - Total, root sum of squares
     - 0.072
     - 0.081
     - 0.089
     - 0.066

The comparator's input-referred estimate is 55 to 91 µV rms over the corners,
inside its 130 µV budget.

.. figure:: noise_budget.png
   :width: 80 %

   Read-noise terms at each corner, noise bench of the CI run of d1a3e80,
   extracted tile and readout, estimate.

7 Column model
==============

``model/filcount_column.sv`` is a real-number SystemVerilog model of the
pixel, column and CDS sampler, and ``model/filcount_converter.sv`` models both
split CDACs and the comparator under the real SAR control
``rtl/filcount_sar.sv``. The k-th event lowers C by step0 (1 − k / n_sat),
so n events lower it by step0 (n − n (n − 1) / (2 n_sat)). The hold nodes
part by g_F · g_S times that drop plus a seeded Gaussian noise whose rms is
the root sum of squares of the pixel reset, readout and clamp terms. Each
CDAC side solves the charge balance of its hold node and its LSB-side node
through the bridge, with every element's own capacitance, and the comparator
adds its offset and a fresh noise draw at each decision.

The model bench takes every parameter from its own runs at each corner: the
CDAC and sampling capacitances from the netlist, the gains, LSB and noise
terms from the noise deck, and step0 and n_sat from a 60-event step run of
the extracted tile. It then simulates one row of the transistor column at 0
and at 20 events and compares the signal codes. The CDAC and sampler
capacitances now come from the extracted netlists, where each wiring
capacitance joins the element of the nets it touches. The figures are given
below from the CI run of d1a3e80.

.. list-table::
   :header-rows: 1

   * - Corner
     - step0 (mV)
     - n_sat (events)
     - Model signal code at 20
     - Transistor signal code at 20
     - Error
     - Resolved peaks
   * - tt
     - 8.47
     - 4003
     - 134
     - 133
     - 0.75 %
     - 11
   * - ss_cold
     - 7.02
     - 4056
     - 110
     - 109
     - 0.92 %
     - 11
   * - ss_hot
     - 7.30
     - 4063
     - 113
     - 112
     - 0.89 %
     - 11
   * - ff_hot
     - 10.19
     - 3539
     - 161
     - 160
     - 0.63 %
     - 11

The model's histogram of 20 000 fixed-seed exposures at a mean of 5 events is
plotted below. Each peak from 0 to 10 events stands at least twice as high as
the lowest bin between it and each neighbour.

.. figure:: poisson_histogram.png
   :width: 80 %

   Model histogram at tt, model bench of the CI run of d1a3e80.

The dnl bench measures every element of both CDACs in each of 20 mismatch
samples, by switching one element at a time with the hold nodes floating,
and finds each code's transition level in the model's converter by
bisection. On the extracted CDAC, in the CI run of d1a3e80, the worst DNL was
0.338 LSB (sample 1) and the smallest worst case 0.074 LSB, against the
specification's ±0.5 LSB.

8 SAR logic and flow
====================

The logic bench drives ``rtl/filcount_sar.sv`` through the model's converter
in Icarus. It converts 0 to 40 events at the smallest and largest step and
the centre of every code from 0 to 1023, checks every code against the one
expected from the converter's own code width, and watches every output for an
unknown value from reset onward. In the CI run of d1a3e80 it made 5392 checks with no
failure and no unknown output.

``flow/flow.tcl`` runs the stock OpenROAD flow on sg13g2_stdcell for the SAR
control at 16 MHz with the slow and fast corners and a 5 % derate, and then
times the routed block at each corner on its own. The CI run of d1a3e80 routed it with
no violation, with a worst setup slack of 5.59 ns at the slow corner and a
worst hold slack of 0.180 ns at the fast corner. The wire parasitics come
from the flow's one typical RC rule file at both corners.

9 Crossed corners
=================

Each block's short bench ran once at eight crossings of the specification's
ranges through ``make crossed``, outside CI, at commit 2cf1ac3, on the
extracted readout strip and tile, with the row-driver rail and the flush
level at the ends of their tolerances and VG decoupled. The run took 27.8
minutes of wall time, four runs at a time on 8 cores. The crossings are
given below. The low supply is 2.97 V and 1.08 V, the high supply 3.63 V
and 1.32 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_low_hot
     - ff
     - low
     - 70 °C
     - bcs
   * - ss_high_cold
     - ss
     - high
     - −20 °C
     - wcs
   * - ff_wcs_hot
     - ff
     - high
     - 70 °C
     - wcs
   * - ss_bcs_cold
     - ss
     - low
     - −20 °C
     - bcs
   * - tt_low
     - tt
     - low
     - 27 °C
     - typical
   * - tt_high
     - tt
     - high
     - 27 °C
     - typical
   * - sf_cold
     - sf
     - nominal
     - −20 °C
     - typical
   * - fs_hot
     - fs
     - nominal
     - 70 °C
     - typical

The main figures at each crossing are given below. Every row that the step,
pixel, droop, noise, cdac and comparator benches serve was met at every
crossing, and so was every count row at the three high-supply crossings. No
crossing missed a figure. The comparator's decision is that of the strip's
deck, and the CDAC's major step that of the strip's cdac deck.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step (mV)
     - Second event, M6 4.5σ weak
     - Read noise (event rms)
     - Comparator decision (ns)
     - CDAC major step (LSB)
     - Droop (event)
   * - ff_low_hot
     - 10.04
     - 0.992
     - 0.068
     - 9.1
     - 0.038
     - 0.113
   * - ss_high_cold
     - 7.07
     - 0.992
     - 0.076
     - 12.8
     - 0.051
     - 0.147
   * - ff_wcs_hot
     - 8.39
     - 0.991
     - 0.075
     - 9.0
     - 0.052
     - 0.124
   * - ss_bcs_cold
     - 8.47
     - 0.993
     - 0.069
     - 14.0
     - 0.039
     - 0.134
   * - tt_low
     - 8.35
     - 0.992
     - 0.074
     - 12.1
     - 0.014
     - 0.125
   * - tt_high
     - 8.45
     - 0.992
     - 0.071
     - 9.9
     - 0.015
     - 0.137
   * - sf_cold
     - 8.01
     - 0.993
     - 0.070
     - 11.1
     - 0.015
     - 0.140
   * - fs_hot
     - 8.89
     - 0.991
     - 0.073
     - 10.6
     - 0.015
     - 0.128

The count bench ran at the three crossings with the 3.63 V supply, where the
hv devices see the most. Its figures are given below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - LSB per event
     - INL (event)
     - Reset level difference (event)
     - Zero-event offset (event)
     - Largest hv gate voltage to any terminal
     - Power
   * - ss_high_cold
     - 5.58
     - 0.072
     - 0.036
     - 0.012
     - 3.280 V (M7)
     - 25.8 µW
   * - ff_wcs_hot
     - 6.65
     - 0.090
     - 0.049
     - 0.021
     - 3.280 V (M7)
     - 26.9 µW
   * - tt_high
     - 6.65
     - 0.045
     - 0.042
     - 0.013
     - 3.280 V (M7)
     - 26.0 µW

The reset level difference at ff_wcs_hot, 0.049 event, is the closest figure
to its limit of 0.05 event over the corners and crossings. At every
high-supply crossing M7 sees 3.280 V from its gate, on C at the 0.35 V flush
minimum, to its drain on 3.63 V.

10 Stability and start-up
=========================

No stability or start-up row applies. The column holds no feedback amplifier,
since the pixel and column followers, the sink and the comparator run open
loop, and no self-biased block, since VBN, VBC, VQ, VG's reference current,
V_S, VCM and the references all come from outside the IP.
