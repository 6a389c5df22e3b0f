.. ==============================================================================
.. design_review.rst  Review findings of the column plan and their runs
.. ==============================================================================

=========================
Filcount design review
=========================

1 Review
========

The column plan was reviewed before any circuit was drawn by reviewers who
had no part in it and worked only from the specification and the plan. They
worked concrete cases by hand through headroom, range, start-up, the logic's
sequences, the budgets and the run time of the longest deck, and reported only
faults they could show. A second reading of the plan and the specification
added one more case. Every finding was fixed in the plan, and each is covered
by the test or run named in the table.

2 Findings
==========

The findings are listed below with their severity, the fix and the run that
covers each. Runs are benches of ``signoff/filcount.toml`` unless another file
is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - With a fixed VG, M6 carries about 60 pA at ss_cold (P needs 24 µs to
       return and forty events read as one) and over 100 nA at ff_hot (the
       step passes 12 mV). A 0.3 µm² M6 spreads by σ(ln I) ≈ 0.45.
     - serious
     - VG and VQ come from reference currents through diode-connected
       sg13_hv replicas, VG's with its source at V_S. M6 is 0.3 µm by 2 µm.
       Events in one pixel are at least 1 µs apart.
     - step and step_spread rows, count rows at ss_cold and ff_hot; the bias
       generator is the one in every deck
   * - 2
     - The step equation left out M2's channel and the anode coupling through
       C_OV5, which moves the step past 12 mV at ff_hot or below 6 mV at
       ss_cold.
     - serious
     - The step follows ΔV_C = [C_P·(V_EB − V_S − V_T5) − C_OV5·V_EB] / C_T.
       The tile schematic holds M2's channel and every overlap through the
       device models, and wiring as cparasitic loads on X and P.
     - step row at every corner; the extracted tile is not drawn yet
   * - 3
     - A free-running comparator clock put a latch edge into a floating hold
       node as a clamp opened, about 1.7 fC (0.35 event).
     - serious
     - The SAR logic holds comparator_enable low outside conversions, and the
       comparator stays in precharge while enable is low or CLK is high.
     - count_inl_tt and count_inl; the SAR logic testbench checks the enable
       in every cycle
   * - 4
     - The LSB-side node of the split CDAC touches only capacitor plates, so
       every deck had a singular operating point and silicon an arbitrary
       power-up charge.
     - serious
     - Each LSB-side node is clamped to VCM by an hv switch on its own side's
       hold phase.
     - every count run converges; cdac bench prints the LSB-side operating
       point
   * - 5
     - At 3.63 V the row-driven hv gates exceeded their 3.3 V gate-source
       rating.
     - serious
     - Row lines and phases swing to the row-driver rail, now
       min(VDD, 3.25 V) (row 18), and the flush pulls VRST to 0.4 V.
     - row hv_stress of the count bench (row 18)
   * - 6
     - The hold node sees 1.54 pF of switched array, so g was 0.36 and forty
       events at 12 mV clipped.
     - moderate
     - C_S is 0.75 pF, C_total about 2.34 pF and g about 0.32.
     - count rows at ff_hot; the noise bench prints the sampler gain
   * - 7
     - The INL bench mixed two pixel positions of the tile.
     - moderate
     - The count bench reads pixel a0 of five tiles.
     - count_inl_tt and count_inl
   * - 8
     - The first frame had no reset, so C started near 0 V.
     - moderate
     - The count bench resets every row before the gate opens.
     - column_tt and column
   * - 9
     - Figures held to a lone maximum could pass by their sign.
     - moderate
     - INL and the model and DNL errors are printed as magnitudes.
     - the INL measurement's tests in ``tests/test_inl.tcl`` with both signs
   * - 10
     - The INL budget summed to 0.26 event and left out quantisation.
     - moderate
     - Quantisation is added linearly, settling gets at least 14 τ and M5 is
       0.6 µm long.
     - count_inl_tt and count_inl
   * - 11
     - Area-ratio bridge sizing ignores plate perimeter (about 0.2 LSB at every
       32-code boundary), and units written with m share one mismatch draw.
     - moderate
     - LSB units of 16 µm², the LSB-node parasitic as a cparasitic estimate,
       the bridge sized from area and perimeter, every unit its own instance.
     - cdac bench (major_error_lsb); adc_dnl waits for the model
   * - 12
     - The whole-column decks could take 5 to 15 minutes a corner.
     - moderate
     - CLK stops outside conversions, events fire in all tiles at the same
       instants, and only measured nodes are saved.
     - the CI run time recorded in the README
   * - 13
     - Opening the gate lifts P by over a volt. At −3σ M6 needs about 1.6 µs
       to bring it back, so an event 1 µs after opening adds only part of a
       step, and averaged corner runs hide it.
     - moderate
     - Counting is specified from 2 µs after the gate opens, and every bench
       waits that long before its first event.
     - pixel bench reruns the first event with the VG reference at 0.46 of
       nominal (M6 3σ weak) and the project's own row first_event holds that
       step to at least 0.97 of the mean step at every corner

Two cases were read and left to simulation. At ss_cold the count bench reads
the column at 0.57 V at the signal sample of 40 events, against a sink
compliance of about 0.3 V. The comparator's noise estimate in the noise bench
is 124 µV at tt and 126 µV at ss_hot, inside its 130 µV budget, but 160 µV at
ff_hot, where its integration window shortens to 3.1 ns. The total estimate
still stays at or below 0.106 event at every corner, which meets the binding
row and misses the 0.10 stretch row at ss_hot.

3 Review of the column on transistors
=====================================

The column as first built was reviewed by reading its netlists and the
waveforms of the count and step benches at tt, ss_cold and ff_hot, and by
running each block's short bench at eight crossed corners. Its findings are
listed below with the fix and the run that covers each. The figures are
those of ``signoff run signoff/filcount.toml`` on the extracted tile, in
which the count bench gives no figure at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 14
     - Selecting a row lowered C by 7.6 to 10.4 mV, because m7s floats while
       the row is unselected and M7's channel forms from C at selection. The
       decks reset every counter at power-up with the rows unselected, so
       the drop stayed in the CDS difference as about one event (zero-event
       code 517 at tt and 520 at ss_cold).
     - serious
     - Every exposure starts at the reset of the pixel's own read slot, taken
       with the row selected, as in the rolling readout. The charge that M7's
       channel returns to C at deselection balances what it takes at the next
       selection. The slow rise of an idle counter has the same cause and is
       undone at selection.
     - rows zero_offset (count, at most 0.25 event, 0.020 event at tt) and
       frame_offset (pixel, change between a 2 µs and a 100 µs frame, at most
       0.05 event, 0.001 event at ff_hot); zero-event code 511 at tt
   * - 15
     - The reset level after 40 events stood 2.9 mV (0.36 event) above that
       after 0 at tt, because RST fell at 500 ns while the column still rose,
       and C followed the column through M7's gate-source capacitance.
     - moderate
     - RST is held until 830 ns, 20 ns before PHR opens. The column's rise
       after the flush kicks C upward, and the soft reset works the kick off
       only slowly, so a longer hold leaves less of the signal in the reset
       level.
     - row reset_level (count, at most 0.05 event, 0.040 event at ss_hot)
   * - 16
     - The comparator's noise estimate was 160 µV at ff_hot against its
       130 µV budget, and the read-noise stretch row missed at ss_hot
       (0.106 event).
     - moderate
     - The integration capacitors grew from 86 fF to 170 fF, the tail to about
       18 µA a side and the pair to 18 µm, so the window keeps its length and
       the noise falls.
     - rows read_noise_stretch (0.092 event at ss_hot), comparator_decision
       (17.0 ns at ss_hot) and comparator_sign
   * - 17
     - Under 30 mismatch samples the first step after the gate opened fell to
       0.18 to 0.92 of the mean in 7 samples, because each sample's M6 draw
       added to the bench's 3σ drop of the VG reference. A QVGA array reaches
       about 4.3σ.
     - serious
     - The VG reference is 15 nA a unit, and its replica's ten units are
       separate instances. M6's spread was measured against its replica.
     - rows discharge_spread (σ of ln I at most 0.30, 0.274 over 30
       samples), first_event and second_event (pixel, M6 4.5σ weak, at least 0.97 of
       the mean step, 0.990 and 0.992 at ss_hot) and dwell_share (M6 4.5σ
       strong, at most 5 % of the step, 3.1 % at ss_hot)

4 Review of the signed-off column
=================================

The column as signed off with the tile drawn and the readout schematic was
reviewed by reading its netlists and decks and by running its benches at
single corners, with waveforms and altered copies. Its findings and the
repairs made with the drawn readout are listed below. The figures are those
of the CI run of ``signoff run signoff/filcount.toml`` at commit d1a3e80,
on the extracted tile and readout, which the datasheet gives.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 18
     - M3's drain sat on VDD. With the gate open TGB is at 0 V, so at 3.63 V
       M3 saw 3.63 V between gate and drain for the whole exposure, and the
       stress figure read only \|V(TGB) − V(X)\|. The CDS and LSB-side clamps
       were drawn at L = 0.45 µm although their gates swing to the row rail.
     - serious
     - M3's drain joins its gate on TGB in the schematic and the tile. The
       clamps are 0.6 µm long. The stress figure takes \|V_GS\|, \|V_GD\| and
       \|V_GB\| of every hv device of the pixel and the readout over the whole
       run, and the row-driver rail is min(VDD, 3.25 V), since a rail at the
       rating left no room for the kicks of neighbouring edges.
     - row hv_stress (count, at most 3.3 V at every corner, 3.267 V for M4
       at ff_hot)
   * - 19
     - M6's spread was judged only at tt (σ(ln I) = 0.274). At ss_cold the
       same 30 samples gave 0.327, above the 0.30 that the pixel deck's
       4.5σ draw assumes.
     - moderate
     - M6 is 0.36 µm by 2.2 µm, 32 % more gate, in the schematic, the
       replica and the tile. The spread row is judged at tt and at ss_cold.
     - row discharge_spread (0.237 at tt and 0.282 at ss_cold over 30
       samples); first_event, second_event, dwell_share and tile_step hold
       again (0.989, 0.991, 3.5 % and 7.00 to 10.16 mV)
   * - 20
     - The step equation was never set against a run.
     - moderate
     - The pixel bench sets it against the measured step with C_P and C_T
       from AC runs, V_T5 from X's peak and C_OV5 from the anode's coupling
       to P. It reads 21 % high, and the corrected equation adds C_P's fall
       over X's swing and the anode's charge through M5's channel.
     - pixel bench figures equation_error_pct and corrected_error_pct
       (plain equation +20.6 to +22.1 %, corrected −2.4 to +0.5 % over
       the corners)
   * - 21
     - The comparator deck's negative sample read −0.14 mV, not the −0.2 mV
       that comparator_sign claims, because the comparator's tail drifted
       onto hold_p while only the P side floated.
     - moderate
     - Both sides of the second row release together and the −0.2 mV comes
       from a step of the P side's VREFP.
     - rows comparator_positive_sample and comparator_negative_sample
       (within 10 % of 0.2 mV, 0.196 to 0.197 mV and −0.1997 to −0.2005 mV)

5 Review of the drawn readout
=============================

The readout as drawn block by block was reviewed by reading its layout
scripts, netlists, extractions and decks, by running the cdac, step and hold
benches at tt, a copy of the cdac bench with added coupling and two Magic
scripts that abut the drawn cells in the plan's order. The findings that the
readout strip answers are listed below. The figures are those of the CI run
of 9bf2e83 on a clean clone, on the extracted strip and tile.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 22
     - The drawn blocks could not be assembled. The sampler and the column
       source carried the column on Metal2 at x = 0.40 to 0.70 µm, where
       the CDAC's VSS rail (0.30 to 0.60 µm) and the comparator's VSS trunk
       (0.2 to 0.4 µm) lay, so abutment merged the column with VSS. The
       CDAC's hold left on TopMetal1 and the comparator's inputs on Metal4,
       so hold and the comparator did not meet.
     - serious
     - The strip's tracks are fixed once in ``layout/draw.tcl``: the column
       on Metal2 at 0.55 µm, VSS, VDD_LV, VREFP, VREFN, VCM and the clamp
       on Metal4 at 1.8 to 5.3 µm, and hold at 13 µm. Every block carries
       the tracks that cross it, and ``layout/filcount_readout.tcl`` places
       the blocks and joins the tracks at each shared edge.
     - ``signoff/readout.toml``: DRC 0, LVS match, width 26 µm, and the
       faults readout_abutment (the column's join left out at the source's
       edge) and comparator_order caught by LVS
   * - 23
     - No bench saw the wiring between the blocks. In the plan's order hold
       ran about 100 µm past the LSB array, where 1 fF to the LSB-side node
       moves every major transition by about 0.5 LSB, and hold_match could
       only see the comparator's own inputs.
     - serious
     - The strip runs source, P CDAC, P sampler, comparator, N sampler,
       N CDAC, with each CDAC's MSB end toward its sampler, so hold never
       passes an LSB array. Every bench of the column simulates the
       extracted strip, and the bridge was sized again on it (5.88 by
       5.90 µm).
     - rows hold_lsb_coupling (0.036 fF beside the bridge),
       hold_match (0.055 %), cdac_major_step (0.051 LSB) and
       adc_dnl (0.121 to 0.420 LSB over 20 samples) on the extracted strip
   * - 24
     - The cdac bench loaded hold with the sampler but not the comparator.
       The step, pixel and droop fixture stood in for both sampler sides
       with one 0.75 pF capacitor. The fault cdac_unit was a slip of the
       bridge's size, not of a unit.
     - minor
     - The cdac and comparator decks of the column place the strip. The
       fixture loads column a with the whole strip, both clamps closed and
       the words at the sampling word, and column b with a bench sink. The
       fault is named cdac_bridge.
     - cdac and step benches on the extracted strip (step 7.00 to 10.16 mV)
   * - 25
     - CI used 201 core-minutes, so a 2-core machine would need over 100 of
       its 120 minutes before any binary bench.
     - moderate
     - A step mismatch sample counts two events, the step, pixel and droop
       decks step at up to 5 ns, the comparator decks' ramp has eight
       points and the strip's deck shorter rows, the bridge slip is aimed at
       the cdac bench, and the count deck saves fewer nodes. No row, locked
       sample count, corner or fault was dropped. The count deck's step
       guide was found to set no corner, and steps the deck does not need
       are left to the search for the comparator's stiff point. The
       column decks then took KLU, without the guide, and a repeated trigger
       pulse that lets them and the fixture decks step up to 20 ns, the fixture
       decks took KLU too, the CDAC decks step up to 5 ns, and CI runs the
       block configurations one after another beside the column's.
     - 131 core-minutes and 18 minutes 6 seconds of wall time for ``.ci/run`` of 7348d33 on
       8 cores, against 191 before; the count bench (about 12 core-minutes
       a corner) and the model bench (about 6) are the largest parts

6 Repairs of the column
=======================

The same review of the drawn readout found three faults of the column
beside the strip's. Their repairs are listed below. The figures come from
the CI run of 7348d33 on a clean clone, on the extracted strip and tile, and
from ``make fullwell`` at commit 2cf1ac3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 26
     - The hv stress row rested on a row-driver rail with no tolerance. Every
       bench set the rail to min(VDD, 3.25 V), and the worst figure, M4 at
       ff_hot, was 3.267 V, with nothing left for the regulator or the row
       drivers.
     - moderate
     - The supply table gives the rail as 3.20 V within 0.05 V, never above
       VDD and at least VDD − 20 mV in dropout, and VRST's flush level as
       0.40 V and at least 0.35 V. ``benches/filcount_rail.spice`` sets the
       rail to 3.25 V and the flush level to 0.35 V at the 3.63 V corners
       and the rail to 2.95 V at the 2.97 V corners.
     - count bench: hv stress 3.280 V at ff_hot (M7, gate to drain, with C
       at the flush minimum), 2.965 V at ss_cold and ss_hot; every pixel
       and count row met at the rail's bottom
   * - 27
     - The column run to 80 events stopped with "timestep too small" during
       a comparator decision, and the model's column deck needed a 1.5 ns
       step. The stop held only for the step patterns tried.
     - moderate
     - The three suspects were each checked against a stopped run and
       none holds: every node of the extracted strip has a capacitance of
       its own, the latch's clock arrives through its buffers, and the DAC
       words change 30 ns before the decision. The stop lies in the default
       sparse solver, whose Newton steps failed at every step size during a
       slow regeneration, and the count, full-well and model column decks
       now solve with KLU at steps of up to 20 ns. A full-well bench runs
       the column from 40 to 80 events outside CI.
     - ``make fullwell``: full scale at 77.8 events at tt (codes 776 to
       1023), 94.9 events at ss_cold by the line through 729 to 943; the
       count bench at every corner without a step guide
   * - 28
     - M6's bias line VG was kicked by the gate edges, from 0.82 V to
       1.40 V at each opening and to about 0 V at each closing at tt,
       because the replica drove it from about 200 kΩ with no decoupling.
     - moderate
     - VG's requirement enters the datasheet: driven from at most 10 Ω and
       decoupled to ground by at least 100 nF over a QVGA array, 1.3 pF a
       pixel. The bias model buffers the replica and places that drive and
       capacitor, scaled to the pixels a deck places.
     - pixel bench: VG's excursion 9.6 mV at tt (833 mV before), first and
       second event 0.989 to 0.992 of the mean step at every corner
