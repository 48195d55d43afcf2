The signal path
===============

The signal path is the mixer without its tuning loop: the core (quad with R_S and R_G), R_F with C_F, and the op-amp, biased from the project's reference. It is the first time the loop of the core, R_F and the op-amp is closed with the quad's common-mode current flowing, so its benches show how the parts of the earlier issues work together at schematic level. The layout comes with the block.

The cell is ``coemix_signal_path``, made by ``coemix.blocks.signal_path.SignalPath`` from the template ``coemix/templates/signal_path.spice.j2``. It has no ideal element.

Ports
-----

======  ===============================================================
Port    Net
======  ===============================================================
rf_p    resistor input, biased at VDD/2 by the source that drives it
rf_n    resistor input
lo_p    quad gates of M1 and M4, biased at VDD/2
lo_n    quad gates of M2 and M3
out_p   output; R_F and C_F return it to V−
out_n   output; R_F and C_F return it to V+
vbody   p-well of the quad, driven by the tuning loop in the block
ibias   the op-amp's bias current, about 1 µA into the op-amp
vdd     0.6 V supply
vss     ground and substrate
======  ===============================================================

Parts
-----

========  ==================  ===========================================================
Instance  Cell or device      Nets
========  ==================  ===========================================================
xcore     coemix_core         rf_p rf_n V+ V− lo_p lo_n vbody vdd vss
xrf       coemix_res_rf       R_F of 30 units from out_p to V− and from out_n to V+
XCFp      cap_mim_m3_1        C_F of 7.5 µm × 7.5 µm (117 fF) from out_p to V−
XCFn      cap_mim_m3_1        C_F from out_n to V+
xoa       coemix_opamp        V+ V− out_p out_n ibias vdd vss
========  ==================  ===========================================================

The specification's benches
---------------------------

The benches are the decks that signoff will run on the laid-out block, with the figure names of ``signoff/mixer.limits.toml``. ``make`` renders them into ``build/benches/`` from ``coemix/templates/{mix,ac,dc,noise}.sp.j2``. Each deck instantiates ``coemix_mixer`` by its eight ports (rf_p rf_n lo_p lo_n out_p out_n vdd vss), takes its supply from ``{vdd}``, loads each output with 1 pF and prints its figures as ``name = value``.

=====  =================================  ======================================================================
Bench  Figures                            Method
=====  =================================  ======================================================================
mix    gain, rejection_db, idd_ua         Transient of 60 µs with rf at VDD/2 ± 0.1 V at 2 MHz and lo at VDD/2 ± 0.2 V at 50 kHz. Each line's amplitude is summed over the last 40 µs (two LO periods, a whole number of periods of every line). gain is the sum of the 2 MHz ± 50 kHz lines over 0.2 V, and rejection_db the weaker of them over the stronger 2 MHz ± 150 kHz line. idd_ua is the mean vdd current over the same window.
ac     bw_mhz                             AC from the rf pair to the output pair with lo_p at VDD/2 + 0.2 V and lo_n at VDD/2 − 0.2 V. The −3 dB point against the 10 kHz value.
dc     offset_mv                          As mix, with the rf pins at VDD/2 and no tone. The mean of out_p − out_n over the window, in mV.
noise  vin_nv                             Noise at 2 MHz with the gates held as in ac, referred to the differential rf input.
=====  =================================  ======================================================================

The LO levels of the ac and noise decks are written as ``{vdd/2+0.2}`` and ``{vdd/2-0.2}``, so they follow the supply (design review, finding 5). ``tests/test_signal_path.py`` reads both rendered decks and checks the levels at 0.5, 0.57 and 0.6 V.

The block in the benches
------------------------

``python3 -m coemix.benches.signal_path`` runs these decks on the whole block ``coemix_mixer`` (doc/mixer.rst). It writes the block with every subcircuit into each run folder, from the same source as ``build/spice/coemix_mixer.spice``. The reference biases the op-amp and the tuning loop drives vbody, so a point has no vbody of its own, and the mix bench prints the mean vbody over its window beside its figures. The bench composes each deck as signoff does: title line, the kit's model cards for the point's process, resistor and capacitor corner, KLU as the solver, ``.temp``, ``.param vdd`` and the block's netlist, then the deck. ``signoff run signoff/mixer.toml`` runs the same decks on ``build/spice/coemix_mixer.spice``.

The bench has no option to hold vbody. The tuning loop's own benches hold the loop against the core bench's best vbody (doc/tuning_loop.rst), so no signal-path bench needs a held vbody, and holding it would put an ideal source back inside the block.

Until commit 20d682d the bench ran a stand-in ``coemix_mixer`` instead. It held the signal path, the reference on ibias with a 0.3 V source as the load of ``itune``, and an ideal source on vbody at the study's tuned value for each point:

=================  =======  ======  ======  ===============  =========
Point              Process  Temp    Supply  Resistors, caps  vbody (V)
=================  =======  ======  ======  ===============  =========
tt                 tt       27 °C   0.6 V   typical          0.30
ss                 ss       27 °C   0.6 V   high             0.35
ff                 ff       27 °C   0.6 V   low              0.25
sf                 sf       27 °C   0.6 V   typical          0.20
fs                 fs       27 °C   0.6 V   typical          0.40
ff_hot_high        ff       85 °C   0.63 V  low              0.00
fs_hot_high_low    fs       85 °C   0.63 V  low              0.15
tt_low_supply      tt       27 °C   0.5 V   typical          0.45
=================  =======  ======  ======  ===============  =========

ff_hot_high and fs_hot_high_low are the hot crossings of finding 3, and tt_low_supply is the stretch row at 0.5 V. The study's vbody values were found with typical resistors, so at ss and ff, whose resistors are at their extremes, they are not the values that the tuning loop will find (see Products below).

Results
-------

Every table below comes from the command above it, run on the stand-in with the reference on ibias. The stand-in's ``--bias planned`` put the op-amp bench's planned source (0.3 V across 30 units, copied into ibias) in its place, and went with the stand-in. For the block's own figures at the five corners, see doc/mixer.rst.

Mix
~~~

``python3 -m coemix.benches.signal_path mix --point tt ss ff sf fs ff_hot_high fs_hot_high_low`` runs 7 decks of about 5 minutes each, three at once. Besides the specification's figures it probes V± and the C nodes inside the stand-in and prints the lowest V± − V_C over the window, which finding 1 of the design review requires to stay at least 4φt. The run was made at commit 27f855c, with the gate-driven op-amp (doc/opamp.rst).

===============  =====  =================  ===========  ====================  ========  =============  ===============
Point            gain   rejection_db (dB)  idd_ua (µA)  Lowest V± − V_C (mV)  4φt (mV)  Lowest V± (V)  Highest V_C (V)
===============  =====  =================  ===========  ====================  ========  =============  ===============
tt               0.860  37.9               74.4         196                   103       0.256          0.065
ss               0.873  32.7               58.4         183                   103       0.243          0.067
ff               0.839  34.1               96.1         207                   103       0.267          0.062
sf               0.870  35.4               61.1         187                   103       0.245          0.064
fs               0.868  33.0               89.0         201                   103       0.265          0.066
ff_hot_high      0.780  34.8               115.2        222                   123       0.284          0.063
fs_hot_high_low  0.756  33.7               131.0        236                   123       0.297          0.061
===============  =====  =================  ===========  ====================  ========  =============  ===============

The gain meets 0.5 V/V at every point, and the supply current stays under 150 µA, at most 131.0 µA at fs, 85 °C, 0.63 V with low resistors. The quad keeps V± − V_C above 4φt everywhere, so the input common-mode path holds the virtual grounds while the quad's current flows (finding 1). The tt_low_supply point (the stretch row at 0.5 V) was not rerun with this op-amp. Its figure below is the first op-amp's.

**Products.** The rejection is 32.7 to 37.9 dB at the five corners and both hot crossings, against 25 dB for the row and 30 dB for the op-amp issue's target. With the first op-amp it was 24.3 to 42.8 dB, 27.6 to 29.5 dB at tt, sf and fs. The op-amp now keeps its own products 43 to 63 dB under its tones over the quad's waveform, so the core sets the figure. At ss the study's vbody of 0.35 V with high resistors is still away from the null, which the tuning loop will find. With the first op-amp, ss gave 30.7 dB at a vbody of 0.30 V.

**The 0.5 V point.** The first op-amp gave a gain of 0.616 at 0.5 V with vbody 0.45 V (``--point tt_low_supply``).

Bandwidth
~~~~~~~~~

``python3 -m coemix.benches.signal_path ac`` (5 decks, about 5 s each):

=====  ========
Point  bw (MHz)
=====  ========
tt     10.30
ss     8.04
ff     13.22
sf     9.08
fs     10.14
=====  ========

Every corner meets 2.5 MHz. The bandwidth lies well past 1/(2π·R_F·C_F), 4.53 MHz at tt, because the op-amp's R_F loop has only 31° to 37° of phase margin and its closed-loop response rises near the loop's crossover where C_F rolls it off (doc/opamp.rst, R_F loop). The first op-amp gave 2.61 to 4.93 MHz. The cross-check below holds the figure against the response predicted from the broken loop.

Noise
~~~~~

``python3 -m coemix.benches.signal_path noise`` (a stretch row with no limit):

=====  ===============
Point  vin (nV/√Hz)
=====  ===============
tt     388
ss     426
ff     366
sf     394
fs     393
=====  ===============

The first op-amp gave 578 to 821 nV/√Hz. The fall fits the gate-driven pair's larger transconductance for its current, which was not separated from the other parts.

Offset
~~~~~~

``python3 -m coemix.benches.signal_path dc`` reads 0.00 mV at all five corners, because the schematic is symmetric and carries no mismatch. ``python3 -m coemix.benches.signal_path offset --point tt`` runs the dc deck 40 times with the kit's mismatch switched on and seeds 1 to 40, and takes the mean and sample sigma.

=====  =======  =========  ==========  ================  ================  ======
Point  Samples  Mean (mV)  Sigma (mV)  Mean − 3σ (mV)    Mean + 3σ (mV)    Target
=====  =======  =========  ==========  ================  ================  ======
tt     40       −2.60      12.62       −40.45            35.26             missed
=====  =======  =========  ==========  ================  ================  ======

The run is with the gate-driven op-amp and the quad whose rows end on vp and vn in turn, at commit 78cca49. Mean − 3σ lies 0.45 mV past −40 mV, so the row is missed at tt by that much. Before the quad's rows were balanced, the same bench at commit 27f855c gave a mean of −2.40 mV and a sigma of 12.46 mV, −39.78 to 34.98 mV, met by 0.2 mV. The two runs draw different mismatch, because the quad's fingers changed their order in the netlist, and they differ by less than the 11 % to which 40 samples estimate a sigma. The row stands on the edge either way. The first op-amp gave a mean of 1.51 mV and a sigma of 24.70 mV, −72.60 to 75.62 mV. The op-amp alone has an output offset sigma of 13.78 mV with the quad's mean current as its load (``coemix:opamp:offset``), so it is still most of the path's sigma. 40 samples estimate a sigma to within about 11 %, so the 500-sample run (``make offset-500``) is needed before the row can be called met with confidence. The quad's own share (3 mV in the budget) is not separated in this run.

**Balanced quad junctions.** The quad first put every row end, with its two dummies, on vp, so vp carried 57.4 µm² of junction against 38.3 µm² on vn. The quad now ends its even rows on vp and its odd rows on vn (``doc/quad.rst``). The change shows only where the junctions' charge matters. With the LO at 1.5 MHz in place of 50 kHz, the dc deck without mismatch read an output offset of 10.56 mV at tt on the earlier quad and 0.00 mV on the balanced one (a copy of the dc deck with the LO's frequency changed, run at commits 3a1fe21 and 78cca49). At the specification's 50 kHz it reads 0.00 mV on both. The mix bench at tt gives a gain of 0.860, a rejection of 37.9 dB and 74.4 µA on both, and the 40-sample offset is in the table above.

Planted threshold shift
~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m coemix.benches.signal_path shift --point tt`` writes a copy of the quad's netlist in which the 12 fingers of M1 (C+ to V+, gate lo_p) take their gate through a −2 mV source, which raises their threshold by 2 mV. It runs the dc deck with and without the shift, once with the LO running and once with the LO held at VDD/2, and reads the change of the offset.

=====  ==========  ==================  ==================  =====  ======
Point  Shift (mV)  Read, running (mV)  Read, stopped (mV)  Ratio  Target
=====  ==========  ==================  ==================  =====  ======
tt     2           8.954               2.564               3.49   met
=====  ==========  ==================  ==================  =====  ======

The running bench reads the shift at 3.49 times the stopped value, against at least 3 for finding 6 of the design review. The design review's own case read 9.3 mV against 2.6 mV. This run was made with the first op-amp and was not repeated with the second.

Both R_G removed
~~~~~~~~~~~~~~~~

``python3 -m coemix.benches.signal_path rg_removed --point tt`` runs the mix deck on the signal path and on a copy of the core's netlist in which the shared R_G strap ends on a floating net, as in the ``rg_strap_open`` fault. That leaves 2 R_G between C+ and C−, so it is not the reference paper's removal of each R_G (α approaching infinity).

=====  =====  ==================  ==========
Point  gain   gain, R_G removed   gain_ratio
=====  =====  ==================  ==========
tt     0.922  0.0068              135
=====  =====  ==================  ==========

The stretch row asks for a ratio of 5. The gain falls much further than the design review's 0.05 to 0.07 V/V, which assumed ideal virtual grounds. With the strap cut, node C sits near VDD/2, above V±, so the rf bias current flows into the virtual grounds and the op-amp's small sinks cannot take it. V± then rise to C, and the quad stops conducting. This run was made with the first op-amp and was not repeated with the second.

Cross-checks
~~~~~~~~~~~~

``python3 -m coemix.benches.signal_path check --point tt`` compares each kind of figure that the benches compute with a second method. The run below is with the gate-driven op-amp on the stand-in, with the planned bias source, so that the supply current could be summed from the op-amp bench.

================================================================  =========  =============  =====  =========
Check                                                             Bench      Second method  Ratio  Tolerance
================================================================  =========  =============  =====  =========
gain, deck's sums against numpy's                                 0.8594     0.8595         1.000  1 %
rejection_db, deck's sums against numpy's                         37.92 dB   37.92 dB       1.000  1 %
bw_mhz against R_F and C_F with the broken loop's T               10.35 MHz  10.20 MHz      1.015  30 %
idd_ua against the op-amp's supply plus the quad's mean current   72.55 µA   72.44 µA       1.002  5 %
================================================================  =========  =============  =====  =========

- The line amplitudes of the mix deck are sums over the window inside ngspice. The check writes out_p − out_n of the same window and sums it again in numpy (``coemix.benches.opamp.line_amplitudes``), which catches a wrong factor, line or sign.
- The bandwidth is held against the response that the op-amp's loop check predicts from the broken loop's T and the measured R_F (299.9 kΩ) and C_F (117.0 fF), Z_F·T/(1 + T). With the first op-amp it was held against 1/(2π·R_F·C_F), but the gate-driven op-amp's loop lifts the response past that pole, so the bare pole no longer describes it. The 30 % window still catches a factor of two.
- The op-amp's operating-point bench gives its supply current with the quad's mean current as its load, and the quad's mean current comes from the committed waveform of the core bench (``tests/cases/quad_cm_waveform.csv``). Their sum was the branch currents of the stand-in, which the mix deck's mean vdd current had to match. The whole block also carries the reference and the tuning loop, which have no bench of that kind, so the check now holds idd_ua against numpy's mean of the supply current that the deck writes for the same window. That catches a wrong sign, factor or window, but no longer a missing branch.

Not run
-------

- The planted shift, the run with both R_G removed and the 0.5 V point with the gate-driven op-amp. Their tables are the first op-amp's.
- These tables with the whole block. The stand-in had an ideal source on vbody, and the loop's share of the supply current (4 µA in the budget) is missing from its idd_ua. doc/mixer.rst gives signoff's run of the block at the five corners.
- The crossings at 0 °C and at 0.57 V, other than the stretch row at 0.5 V. The spec corners and the two hot crossings of finding 3 are the only points.
- Mismatch at corners other than tt, and the 500-sample run (``make offset-500``).
- The quad's own offset share, and the offset with the planted shift at corners other than tt.
- The block's layout and its extraction.
