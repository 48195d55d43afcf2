Design review
=============

This table keeps the findings of the design review of the mixer architecture and of later plan reviews. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test is not built yet, the row says so, and its key in ``signoff/pending`` keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The quad's common-mode current (about 0.4 µA at the LO zero crossing, 2.7 µA on average and 5.4 µA at the peaks per virtual ground) through R_F alone drops V± into triode, and rejection, bandwidth and offset fail together.
     - high
     - The op-amp holds V± near 0.2 V with an input common-mode loop that supplies the quad's current from matched, degenerated sources.
     - ``python3 -m coemix.benches.signal_path mix`` runs the core, R_F and the op-amp with the LO running and prints the lowest V± − V_C over the window at every point: at least 183 mV against 103 mV (4φt) at 27 °C and 222 mV against 123 mV at 85 °C with the gate-driven op-amp (``doc/signal_path.rst``). The mix, ac and dc rows on the laid-out block stay open in ``signoff/pending``.
   * - 2
     - A two-stage Miller op-amp has no bias window at 0.6 V: its nfet_01v8_lvt second stage needs 0.47 to 0.52 V of gate-source voltage.
     - high
     - The topology is chosen from a headroom budget at fs 27 °C and at ss and sf 0 °C with 0.57 V before sizing.
     - ``python3 -m coemix.benches.opamp op`` prints every device's drain-source voltage against 4φt at the five corners and six crossings, and the budget is ``python3 -m coemix.model.headroom`` (``doc/opamp.rst``). The devices still under 4φt are listed as ``coemix:opamp:headroom``.
   * - 3
     - Biasing everything from φt/R takes the supply current past 150 µA at 85 °C with low resistors.
     - high
     - Every budget is set at its worst crossing, at most 90 µA at tt, and only the tuning loop's target follows φt/R.
     - ``signoff run signoff/mixer.toml`` on the whole block, tuning loop and reference included: 76.0 µA at tt and 59.1 to 98.6 µA at the five corners, and ``python3 -m coemix.benches.crossings``: at most 134.3 µA (fs, 85 °C, 0.63 V, low resistors), against 150 µA (``doc/mixer.rst``). The reference's op-amp bias is nearly flat (``doc/reference.rst``).
   * - 4
     - A 25 MHz op-amp leaves 37° to 56° of phase margin in the R_F loop with the real input capacitance.
     - medium
     - The target comes from the loop: about 60 MHz at tt and at least 43 MHz at the slowest corner, or at most 3 dB of peaking with 2.5 MHz everywhere.
     - ``python3 -m coemix.benches.opamp loop`` breaks the loop with the core's netlist as the load at every point. The gate-driven op-amp has 31° to 37° of margin, at most 0.67 dB of peaking and at least 8.2 MHz, so the peaking rule holds everywhere, with a loop gain at 2 MHz of 7.7 to 14.5 (finding 17). The bandwidth row needs the block.
   * - 5
     - The ac bench held the LO at +0.2 V, half its peak, and read a bandwidth two to three times too high.
     - medium
     - The ac and noise benches hold lo_p at VDD/2 + 0.2 V and lo_n at VDD/2 − 0.2 V, derived from the supply.
     - ``tests/test_signal_path.py`` reads the rendered ac and noise decks and checks the LO levels at 0.5, 0.57 and 0.6 V. ``python3 -m coemix.benches.signal_path ac`` gives 8.04 to 13.22 MHz at the five corners with the gate-driven op-amp.
   * - 6
     - With the LO stopped, the offset bench reads a quad VT shift at a third, and an op-amp offset at a fourteenth, of its running value.
     - medium
     - offset_mv is the mean of out_p − out_n over two LO periods with the LO running and no rf tone.
     - ``python3 -m coemix.benches.signal_path shift`` raises M1's threshold by 2 mV in a copy of the quad's netlist and reads it with the LO running and stopped: 8.95 mV against 2.56 mV at tt, 3.49 times, against at least 3. ``python3 -m coemix.benches.signal_path offset`` runs 40 samples with the LO running: with the gate-driven op-amp mean ± 3σ is −39.8 to 35.0 mV at tt, inside ±40 mV by 0.2 mV (``doc/signal_path.rst``). The row stays open until the block is laid out (``mixer:spec:offset``).
   * - 7
     - Opening one R_G lowers the gain only from 0.90 to about 0.48 V/V, so a slightly larger R_F hides it.
     - medium
     - Both R_G return to vss through one shared strap, and the planted fault cuts it. The one-sided cut stays a listed case with its gain.
     - The lvs half is the ``rg_strap_open`` fault of ``signoff/primitives.toml``, which cuts the strap in coemix_core and is caught by lvs. The gain half is the ``rg_strap_open`` fault of ``signoff/mixer.toml``: with the strap open the block's gain is 0.0025 to 0.0087 at the five corners, caught by ``gain/schematic`` (``signoff run signoff/mixer.toml`` at commit 2bff58a). The one-sided cut is ``python3 -m coemix.benches.signal_path rg_one_side``: 0.060 to 0.074 at the five corners, far under the row, because C+ loses its only sink (``doc/mixer.rst``). The layout's strap fault comes with the block's layout.
   * - 8
     - Without drawn junction areas, one device at ff 0 °C and vbody 0.55 V drew 4.4 µA of body current, and the study's nulls near 0.6 V were artefacts.
     - medium
     - Every MOS line carries as, ad, ps and pd from its finger geometry, and the tuning loop holds vbody under a ceiling of vdd − 46 mV (finding 10).
     - ``tests/test_templates.py`` checks the junction parameters on every rendered MOS line. ``python3 -m coemix.benches.tuning_loop op`` prints vbody and the quad's body current with the LO at its zero crossing: 0.037 nA at most, at fs, 0 °C, 0.57 V with vbody at 0.487 V. With the LO running, ``python3 -m coemix.benches.crossings`` on the whole block gives 0.034 nA there and 0.028 nA at ss, 0 °C, 0.57 V (``doc/mixer.rst``, Crossings).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - At 0.63 V the LO common mode is 15 mV higher, so a fast, hot die needs a lower vbody than at 0.6 V, possibly below 0 V, which a loop fed from vdd and vss cannot make. No planned crossing used the upper supply. The quad bench confirmed the shift: the best vbody falls by 50 mV at ff, fs and sf at 85 °C, and at sf it reaches −0.05 V. With vbody stuck at 0 V, sf still gives 31.4 dB, so the row holds there with ideal virtual grounds and nominal resistors, but with little margin.
     - medium
     - Open at sf. The tuning loop stays off its lower rail at ff (vbody 0.061 V) and fs (0.215 V) at 85 °C and 0.63 V, and the block meets every row there. At sf with high resistors it sits on its rail at 0.055 V and the block gives 18.4 dB; with vbody held at 0 V by a probe it gives 20.3 dB, so no loop between vss and vdd mends it. No fix is built.
     - ``doc/upper_supply_case.rst`` (``python3 -m coemix.benches.quad_mix``), the quad_tuning rows, and ``python3 -m coemix.benches.crossings`` on the whole block (``doc/mixer.rst``, Crossings); ``coemix:crossing:sf_hot_0v63`` in ``signoff/pending``.

Review of the op-amp plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The plan's window for V± was wrong at both ends: node C reaches 55 to 68 mV at the LO peak, a 0.5 V ceiling starves the sources at 0.57 V, and a level that follows a pfet's V_GS lands at 0.11 V or above 0.55 V.
     - high
     - V± is held at vref = 0.45 VDD, from a resistor string. It does not follow any device, and it leaves the sources 0.55 VDD.
     - ``python3 -m coemix.benches.opamp cmload`` under the quad's waveform at every point: with the gate-driven op-amp V± − V_C is at least 170 mV, and the sources keep at least 192 mV.
   * - 10
     - At fs, 0 °C and 0.57 V the core needs vbody near 0.50 V, past the 0.45 V clamp, and gives 26.7 dB at the clamp.
     - medium
     - The tuning loop's fixed sink ``mfl`` holds vbody under vdd − 46 mV, 0.55 V at 0.6 V and 0.52 V at 0.57 V, and the crossing joins the list with low resistors.
     - ``python3 -m coemix.benches.tuning_loop op --point fs_cold_low``: the loop settles vbody at 0.487 V with 76° of margin. ``python3 -m coemix.benches.crossings`` on the whole block with the LO running: vbody 0.487 V, 33.7 dB, gain 0.839 at fs, 0 °C, 0.57 V with low resistors (``doc/mixer.rst``, Crossings).
   * - 11
     - Through R_F and the input capacitance alone, the quad's 2.4 µA at 100 kHz would move V± by 1.4 V, and a loop fast enough to hold it was planned to cost 65 to 300 µA.
     - high
     - The sources take a gate loop whose nodes are diodes except its integrating node, with 20 kΩ of degeneration that gives the loop its gain through R_F, and sinks take over where the sources cannot turn down.
     - ``python3 -m coemix.benches.opamp cmload`` on the gate-driven op-amp: V± dips by at most 30 mV and rises by at most 78 mV at every point, and the op-amp draws 67.1 µA at tt. By double injection at its break point, with every other loop closed (``python3 -m coemix.benches.opamp cmtian``), the input loop has 50.6° to 68.9° at every point, and the first stage's loop cm1 has 51.7° to 63.8° with the wells bypassed by ``cpw`` and ``cnw`` (``doc/opamp.rst``, Recorded attempts).
   * - 12
     - Sources that fit the headroom at sf, 0 °C and 0.57 V carry too much threshold mismatch for the 5 mV offset share.
     - high
     - Still open. The gate-driven op-amp's sources have 250 µm² each with 20 kΩ of degeneration. 500 µm² met the share in a trial but cut the loop gain at 2 MHz under its target.
     - ``python3 -m coemix.benches.opamp offset --point tt``: the sources' share has a sigma of 8.07 mV and the whole op-amp 13.78 mV (``coemix:opamp:source_offset``, ``coemix:opamp:offset``).
   * - 13
     - A φt/R target matched at 27 °C leaves 85 °C at about 33 dB, because the null current rises faster than φt.
     - medium
     - The tuning loop's target carries a PTAT² term fitted at 0, 27 and 85 °C.
     - ``python3 -m coemix.benches.reference fit`` finds the null current with the core bench at 0, 27 and 85 °C and sets the target a·I_P + b·I_P²/I_B against it. itune is within 1.6 % of the null current at all three (``doc/reference.rst``). The silicon case waits on a resistor model with its body temperature coefficient (``coemix:reference:silicon_temperature``).

Review of the second op-amp plan
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A pair with its sources on vss and its gates shifted from V± carries the ripple that the quad leaves on V± on its gate-source voltage. 4 mV cuts gm by 9 %, and the loop model put the op-amp's products at 38.5 dB for 4 mV and 17 dB for 33 mV.
     - high
     - The pair has a tail, ``mt``, so the tail node takes up the gates' common mode. The ripple left on the gate-source voltage is budgeted at 4 mV.
     - ``python3 -m coemix.benches.opamp twotone --waveform`` prints the peak-to-peak ripple of (v(ga) + v(gb))/2 − v(t) over the quad's waveform: 4.4 to 18.1 mV at the eleven points, over the 4 mV budget (``coemix:opamp:gate_ripple``). The products that the budget protects are 43.1 to 63.1 dB under the tones at every point, against 40 dB, because the loop gain at 2 MHz is 7.7 or more.
   * - 15
     - The level-shift current overfills V± at the LO zero crossing, and its mismatch is an offset share of its own that the budget did not hold.
     - high
     - The gate is fed through a divider from vdd (``rta``/``rla``), which carries 0.14 to 0.19 µA into each V±, and the sinks ``mka``/``mkb`` take the excess. The level shift has a 6 mV share in the offset budget.
     - ``python3 -m coemix.benches.opamp op`` prints the level-shift current and V± with the quad's least current on each side: V± rise 23 to 47 mV above their level under the mean current. ``python3 -m coemix.benches.opamp offset --point tt`` prints a level-shift share, computed from each divider's own fraction, of sigma 0.83 mV against 6 mV. ``test_level_shift_share_of_one_planted_unit`` plants one more unit in ``rla`` and holds the printed share (1.53 mV) to the hand value from the unit counts (1.60 mV) within 10 %.
   * - 16
     - A bypass capacitor sized by its corner with R_ls forms a divider of about 0.5 with the pair's gate capacitance and halves the loop gain at 2 MHz.
     - medium
     - ``cla``/``clb`` are 50 µm × 50 µm of MIM (about 5 pF each, 2,500 µm²) against a pair of 150/0.5 µm, and the loop is measured with them in place.
     - ``python3 -m coemix.benches.opamp loop`` measures \|T\| at 2 MHz with the divider and the input capacitance in the loop. ``python3 -m coemix.benches.opamp check --point tt`` holds the loop's unity-gain frequency against the measured GBW times the feedback factor there (9.37 against 9.51 MHz). The feedback factor at 2 MHz is about 0.18 to 0.20, under the 0.24 planned, because the sources add their drain capacitance.
   * - 17
     - Two loop targets disagreed by 2 to 4 times, and the 20 MHz one could not be met inside the 70 µA share.
     - medium
     - The target is \|T\| at 2 MHz of at least 10 at tt and 5 at every point, with the op-amp's own input capacitance.
     - ``python3 -m coemix.benches.opamp loop``: 10.7 at tt and 7.7 to 14.5 at the other points, within 67.1 µA at tt.
   * - 18
     - At 0.57 V no device pulling a p-well up from vdd keeps 4φt near 0.5 V, and sources with 0.2 V of degeneration keep too little at 85 °C.
     - medium
     - The op-amp's p-well is pulled up by ``rpw`` and pulled down by the replica ``mpw``. The sources keep 20 kΩ of degeneration, 0.10 V at the waveform's 5.08 µA peak. The tuning loop's vbody follows the same rule: ``rpu`` (1 MΩ) pulls it up and ``mpu`` pulls it down.
     - ``python3 -m coemix.benches.opamp op``: the p-well reaches 0.493 V at fs, 0 °C, 0.57 V and stays between 0.26 and 0.49 V at every point. ``python3 -m coemix.benches.opamp startup`` settles it in 12.6 µs at ss, 0 °C, 0.57 V and 10.1 µs at ff, 85 °C, 0.63 V. ``python3 -m coemix.benches.opamp cmload`` prints the sources' lowest drain-source voltage. ``python3 -m coemix.benches.tuning_loop op`` puts vbody at 0.485 V at fs, 0 °C, 0.57 V with low resistors, and ``startup`` settles it in 183 µs at ss, 0 °C, 0.57 V and 678 µs at ff, 85 °C, 0.63 V.

Findings from the drawn cells
-----------------------------

These findings come from drawing the op-amp, the reference and the tuning loop and running their benches on the extractions (``doc/opamp_layout.rst``, ``doc/reference_layout.rst``, ``doc/tuning_loop_layout.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The drawn op-amp takes 100,796 µm² in its compact floorplan (144,737 µm² in the first) against its 12,000 µm² share, and the loop and the reference 36,728 µm² against their 3,000 µm². Their resistors alone (23,833, 7,860 and 3,739 µm²) pass the shares, so the block cannot meet its 40,000 µm² row at the schematic's values.
     - high
     - Open. Three floorplan attempts took the op-amp from 144,737 to 100,796 µm² (``doc/opamp_layout.rst``, Recorded attempts). The budget or the designs must still change before the block is drawn: fewer and narrower resistor units and smaller capacitors.
     - The goals ``coemix_opamp.area_um2`` and ``loop_and_reference_area_um2`` of ``signoff run signoff/primitives.toml``, open in ``signoff/pending``.
   * - L2
     - A dummy whose two diffusion columns sit on one net is booked by Magic's extraction with that net's whole diffusion, and every further dummy on the net with none, which BSIM4 simulates with its default saturation current of 1e-14 A. Pfet end dummies on vdd over a well on another net then fed p and q of the reference (I_P 19 % low at sf, 0 °C, 0.57 V) and inn of the op-amp (an output offset of −60 mV at ff, 85 °C, 0.63 V), and a conducting replica dummy took 7 µA off the op-amp.
     - high
     - ``MosArray`` takes an ``end_net``, and the reference's and op-amp's rows end on a net that leaves no junction forward-biased. The op-amp's generator refuses a dummy that conducts and a dummy on its supply away from its body.
     - ``python3 -m coemix.benches.reference extracted``: all five points within 0.5 % of the schematic. ``make opamp-extracted``: output offset within 0.02 mV of zero at all eleven points. ``make opamp-pairs`` compares the matched nets' junctions in the extraction. mps of the reference keeps one dummy on vdd (``coemix:reference:pfet_dummies``), and the sense wells' lump on z stays on one side (``coemix:opamp_layout:sense_lump``). In the extractions at commit 32a241e the quad's dummies with no booked junction are one on vp and one on vn, forward-biased by at most vbody − V±, and the tuning loop's are all reverse-biased (itune and the pfet's x), read from the dummies' terminals and areas.
   * - L3
     - The op-amp's router does not mirror the wiring of matched nets: in the compact floorplan inp and inn carry 581.6 and 564.2 fF, and ga and gb 310.6 and 337.9 fF.
     - medium
     - Open. The ``turned`` option of ``DiffPair``, ``MatchedSources`` and ``ResistorArray`` draws a part as its own half-turn and gives its matched nets equal wiring on their own, but three attempts at a mirrored op-amp with turned parts were not routed (``doc/opamp_layout.rst``, Recorded attempts).
     - ``make opamp-pairs``, ``coemix:opamp_layout:wiring``.
   * - L6
     - A ``DiffPair`` drawn without the ``turned`` option is unbalanced inside: a 4-finger pair extracts g1 and g2 at 10.7 and 13.2 fF and d1 and d2 at 17.0 and 17.8 fF, so every cell that uses it (``coemix_pair_p``, ``coemix_pair_n_iso`` and the op-amp's pairs) gives its matched nets unequal wiring.
     - medium
     - Open. The turned pair gives 17.4087 and 12.1307 fF on both halves, but the reference cells and the op-amp still draw the pairs unturned.
     - ``coemix:layout:pair_wiring``.
   * - L4
     - Magic's extraction counts the metal4 over metal3 overlap under a MIM plate, so the extracted cc and C_F are 4.3 % and 4.5 % high.
     - low
     - None in the project: the extraction is the kit's.
     - ``make cap-check``, ``coemix:kit:mim_extraction``.
   * - L5
     - The drawn tuning loop's nfet mirror has 1 µm fingers, 48 : 2 : 6, with an isolation device, where the block's schematic has 2 µm fingers, 24 : 1 : 3, so the block's LVS would fail.
     - medium
     - ``TuningLoop`` holds the drawn fingers and the held-off device ``mis``, and the layout's generator refuses a loop whose mis differs from the fingers that the mirror holds off. The mirror cannot be drawn common-centroid in the 2 µm fingers. The target at tt falls by 1.2 %, and every point of the op bench meets or misses as before.
     - ``tests/test_tuning_loop_layout.py`` compares the block's loop with the drawn cell finger by finger. ``python3 -m coemix.benches.tuning_loop extracted`` at commit 9deefee: schematic and extraction within 3 mV of vbody at every point.
   * - L7
     - With the drawn op-amp in place of its schematic, the block fails the products row at sf, 0 °C, 0.57 V.
     - high
     - Open. The drawn op-amp's R_F loop lacks phase margin.
     - ``mixer:spec:products``, ``coemix:opamp_layout:loop_margin``.
