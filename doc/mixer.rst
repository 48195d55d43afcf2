The mixer block
===============

The block ``coemix_mixer`` is the whole mixer at schematic level: the core (quad with R_S and R_G), R_F with C_F, the gate-driven op-amp, the bias reference and the tuning loop. It has no ideal element. It is made by ``coemix.blocks.mixer.Mixer`` from the template ``coemix/templates/mixer.spice.j2``, with its parts sized from the design point. ``make`` (``python3 -m coemix.build``) writes it into ``build/spice/coemix_mixer.spice`` together with every subcircuit that it uses, and ``signoff/mixer.toml`` names that file as the block's schematic. The block has no layout yet.

Ports
-----

The ports come in the order in which the specification's decks instantiate the block (``xdut rf_p rf_n lo_p lo_n out_p out_n vdd vss coemix_mixer``).

======  ==============================================================
Port    Net
======  ==============================================================
rf_p    rf input through R_S, biased at VDD/2 by the source that drives it
rf_n    rf input through R_S
lo_p    gates of M1 and M4, biased at VDD/2; the tuning loop senses the LO common mode
lo_n    gates of M2 and M3
out_p   output; R_F and C_F return it to V−
out_n   output; R_F and C_F return it to V+
vdd     supply, 0.6 V
vss     ground and substrate
======  ==============================================================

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
xref      coemix_reference    ibias itune vdd vss
xtune     coemix_tuning_loop  lo_p lo_n itune vbody vdd vss
========  ==================  ===========================================================

The reference's ``iopamp`` output is the op-amp's bias current on ``ibias``. Its ``itune`` output flows into the tuning loop, which drives the quad's p-well ``vbody`` (doc/tuning_loop.rst). The signal path without the reference and the loop is ``coemix_signal_path`` (doc/signal_path.rst).

``Mixer`` refuses a part whose ports differ from those that the template wires, two parts with the same cell name (SPICE ignores case), feedback resistors other than equal ``rfp`` and ``rfn``, and a C_F side under the MIM minimum. ``tests/test_mixer.py`` also holds the netlist to the port order, to one definition of each subcircuit before its use, and to no element below the block other than an instance of an own subcircuit or a kit device.

Sign-off on the schematic
-------------------------

``signoff run signoff/mixer.toml`` judges every row of ``signoff/mixer.limits.toml`` at the five corners. Until the layout exists, each row's item ``ROW/schematic`` holds the schematic to it, and the row itself fails for want of an extracted netlist, which ``signoff/pending`` lists.

==========  ===================================================  ===================================================================
Bench       Kind                                                 Figures
==========  ===================================================  ===================================================================
mix         deck ``$benches/mix.sp``                             gain, rejection_db, idd_ua
ac          deck ``$benches/ac.sp``                              bw_mhz
dc          deck ``$benches/dc.sp``                              offset_mv, with 40 mismatch samples at tt (seeds 1 to 40)
noise       deck ``$benches/noise.sp``                           vin_nv
rg_removed  command ``python3 -m coemix.benches.rg_removed``     gain_ratio, from the mix deck on the block and on a copy of its netlist
==========  ===================================================  ===================================================================

``$benches`` is ``build/benches`` (the full form) unless the run sets it; CI sets ``build/benches/short`` (see Run time). The decks are described in doc/signal_path.rst. The rg_removed bench takes signoff's header and netlist for each corner, writes a copy of the netlist in which both R_G return to a floating net in place of vss (the same copy as ``python3 -m coemix.benches.signal_path rg_removed``), and runs the mix deck on both. It prints ``gain``, ``gain_rg_removed`` and ``gain_ratio``, and fails when either run gives no gain.

The configuration asks ngspice for its KLU solver (``[spice] options``). With Sparse 1.3, the default, each time point of the whole block took about a second to factor, and the mix deck did not finish in 30 minutes at tt. With KLU a time point takes about 45 ms.

``make offset-500`` runs 500 samples of the same dc deck on the same netlist with ``python3 -m coemix.benches.signal_path offset``.

Results
-------

The table is from ``signoff run signoff/mixer.toml -j 4`` at commit 7d38f66, with the full form of the decks, on the netlists that ``make`` built at that commit. That commit holds the op-amp's well bypasses and the tuning loop's 1 µm mirror fingers. Every row is held to the schematic (``ROW/schematic``).

===============================  ===============  =======  =======  =======  =======  =======  ==================
Row                              Limit            tt       ss       ff       sf       fs       On the schematic
===============================  ===============  =======  =======  =======  =======  =======  ==================
gain (V/V)                       ≥ 0.5            0.839    0.793    0.876    0.846    0.832    met
products (dB)                    ≥ 25             35.8     30.8     37.3     31.6     36.1     met
offset, mean ± 3σ (mV)           within ±40       39.88    –        –        –        –        met by 0.12 mV
bandwidth (MHz)                  ≥ 2.5            10.31    8.11     13.22    9.09     10.16    met
supply_current (µA)              ≤ 150            75.9     59.1     98.6     62.7     90.3     met
area (µm²)                       ≤ 40,000         –        –        –        –        –        no layout
noise (nV/√Hz), stretch          none             388      440      347      397      391      measured
gain_low_supply (V/V), stretch   ≥ 0.5 at 0.5 V   0.786    0.770    0.810    0.750    0.704    met
gain_ratio_rg_removed, stretch   ≥ 5              186.6    319.1    193.9    97.9     198.8    met
===============================  ===============  =======  =======  =======  =======  =======  ==================

The table is the schematic's. With the drawn op-amp's extraction in place of its schematic, its R_F loop (``coemix:opamp_layout:loop_margin``) raises the gain and lowers the bandwidth at every corner, and the block fails the products row at two crossings (see Crossings).

The gain_ratio_rg_removed row stands with both R_G returned to one floating net, which leaves 2 R_G between C+ and C−. That gives a far larger ratio than opening each R_G on its own, which is the removal in the reference paper (A Very Low Voltage Mixer for Baseband Wireless Sensor Applications, section 4), with α approaching infinity.

The offset row is judged at tt alone, over 40 mismatch samples, and its worst end is given. The 40 samples (seeds 1 to 40) have a mean of 2.63 mV and a sigma of 12.41 mV, and lie between −22.30 and 38.37 mV, so mean ± 3σ is −34.61 to 39.88 mV and the schematic meets the row by 0.12 mV. The margin is that small because most of the spread is the op-amp's own offset (``coemix:opamp:offset``, doc/opamp.rst). The samples are not those of the earlier run at commit 2bff58a (mean 2.13 mV, sigma 12.77 mV, 40.46 mV at the upper end, missed by 0.46 mV): the loop's mirror now has more fingers, so each seed draws a different set of device deviations. Every row still fails as a row, for want of an extracted netlist, and ``signoff/pending`` lists each (``mixer:spec:*``).

The one-sided R_G cut of the design review's finding 7 is ``python3 -m coemix.benches.signal_path rg_one_side``. It runs the mix deck on the whole block with only the p side's R_G returned to a floating net. The table is from that command at the five corners at commit 5fe08c0; the run crashed at sf and fs because a template was edited under it, and the table is from its second run at commit feeaa61 with the same deck.

=====  ===================  ================  =========  ==============
Point  Gain, R_G_p open     Rejection (dB)    idd (µA)   Gain row
=====  ===================  ================  =========  ==============
tt     0.0629               −5.9              65.3       fails
ss     0.0597               −6.5              50.6       fails
ff     0.0728               −4.3              85.8       fails
sf     0.0742               −4.4              56.2       fails
fs     0.0623               −5.7              75.4       fails
=====  ===================  ================  =========  ==============

The study's estimate of 0.46 to 0.50 V/V came from a model with an ideal input common-mode loop. On the block, with R_G_p open nothing sinks the current that C+ receives, so C+ rises toward V+, the p side's quad devices lose their drain-source voltage, and the gain falls to about a fourteenth. The gain row catches the one-sided cut at every corner. It is not a [[fault]] entry, since each entry adds five mix runs to CI; the bench and this table keep it.

Planted faults
--------------

Both planted faults are patches in ``tests/faults/`` that signoff applies to a copy, rebuilding the block with ``python3 -m coemix.build --out build coemix_mixer``. Each simulates spec:gain alone, at the five corners. The figures are from the signoff run above.

==================  ====================================================  ======  ======  ======  ======  ======  ==========
Fault               Change                                                tt      ss      ff      sf      fs      Result
==================  ====================================================  ======  ======  ======  ======  ======  ==========
rg_strap_open       the shared R_G strap of the core opened (schematic)   0.0045  0.0025  0.0045  0.0086  0.0042  caught
half_width_device   one quad device at half its width                     0.778   0.734   0.815   0.787   0.767   survives
==================  ====================================================  ======  ======  ======  ======  ======  ==========

``rg_strap_open`` is caught by ``gain/schematic`` at every corner. Its lvs half is the entry of the same name in ``signoff/primitives.toml``, on coemix_core.

``half_width_device`` survives. Halving the width of one of the four devices lowers the gain by 7 to 8 %, and the row's bar of 0.5 lies far below the block's 0.79 to 0.88. signoff reports it as "spec:gain fails without the fault too, so it can catch nothing", because the row itself fails for want of the layout. Its survival is the pending row ``mixer:faults:half_width_device`` with the measured gains. The design is not made weaker to catch it.

Start-up
--------

``python3 -m coemix.benches.block_startup`` (``make block-startup``) starts the whole block with every node at 0 V. vdd ramps from 0 V to the point's supply in 10 µs, and rf_p, rf_n, lo_p and lo_n follow half of the ramped supply through a behavioural source outside the block. The LO rests at its common mode, so the run can take a 0.5 µs step; these are not start-up times with the LO running. The run lasts 1.5 ms. A second run solves the operating point of the same netlist at full supply. A point settles when vbody ends within 2 mV of that operating point and each output within 5 mV, when neither vbody nor the output common mode leaves a 2 mV band about its final value in the last tenth of the run, and when no node of the replica loops (the tuning loop's vbody, x and g, and the op-amp's p-well pwi) ends within 20 mV of vss or vdd. The points are the tuning loop's start-up points. The table is from ``python3 -m coemix.benches.block_startup --jobs 2`` at commit 04ee66f.

===========  ==========================  =============  ============  ========  =============  ==========  =========  ==========  =========  =======
Point        Corner                      vbody end (V)  vbody op (V)  Peak (V)  vbody settles  Output CM   CM op (V)  CM settles  On a rail  Result
===========  ==========================  =============  ============  ========  =============  ==========  =========  ==========  =========  =======
ss_cold      ss, 0 °C, 0.57 V            0.418          0.418         0.554     178 µs         0.336 V     0.336      118 µs      none       settled
ff_hot_high  ff, 85 °C, 0.63 V, low res  0.060          0.061         0.448     696 µs         0.296 V     0.296      14 µs       none       settled
===========  ==========================  =============  ============  ========  =============  ==========  =========  ==========  =========  =======

At ss, 0 °C vbody rises to 0.55 V while the tuning loop's x and g are still near vss, and the outputs fall as low as 0.12 V until about 120 µs; then every node settles on the operating point. At ff, 85 °C vbody overshoots to 0.45 V, dips to 0.048 V and creeps up to 0.060 V, while the output common mode settles within 14 µs. The output difference is 0.00 mV at both, since the run has no mismatch. The tuning loop alone settles in 178 and 709 µs at the same points (doc/tuning_loop.rst).

Crossings
---------

``python3 -m coemix.benches.crossings`` runs the full mix deck on the whole block at the crossings of the tuning range, with the resistors at the extreme that hurts, at the stretch row's 0.5 V point, and at the architecture's two passives crossings. It prints the mean vbody over the window, the quad's mean body current (the sum of every finger's drain and source junction currents) and the rows of the mix deck. The table is from ``python3 -m coemix.benches.crossings --jobs 2`` at commit 2bff58a, and the last two rows from ``--point ss_low_passives ff_high_passives`` at commit c740a6c, with the same deck.

=================  ================================  =========  ============  =====  ==============  ========  =======
Point              Corner                            vbody (V)  Body (nA)     Gain   Rejection (dB)  idd (µA)  Rows
=================  ================================  =========  ============  =====  ==============  ========  =======
fs_cold_low        fs, 0 °C, 0.57 V, low res         0.487      0.034         0.839  33.7            86.6      met
ss_cold_low        ss, 0 °C, 0.57 V, low res         0.431      0.028         0.820  26.8            65.9      met
sf_hot_high        sf, 85 °C, 0.63 V, high res       0.055      −0.024        0.927  18.4            61.6      missed
ff_hot_high        ff, 85 °C, 0.63 V, low res        0.061      −0.024        0.847  32.8            118.4     met
fs_hot_high        fs, 85 °C, 0.63 V, low res        0.215      −0.008        0.832  31.6            134.3     met
ff_hot_low         ff, 85 °C, 0.57 V, low res        0.145      −0.013        0.820  36.5            107.6     met
tt_low_supply      tt, 27 °C, 0.5 V                  0.391      0.028         0.791  29.0            54.7      met
ss_low_passives    ss, 27 °C, 0.6 V, low res, cap    0.331      0.017         0.817  30.5            77.8      met
ff_high_passives   ff, 27 °C, 0.6 V, high res, cap   0.246      0.008         0.842  34.0            74.8      met
=================  ================================  =========  ============  =====  ==============  ========  =======

- At fs, 0 °C, 0.57 V the tuning loop brings vbody to 0.487 V, under its clamp of about 0.52 V at that supply, the quad's body current stays at 0.034 nA, and the rejection is 33.7 dB (design review, findings 8 and 10). ss at the same point keeps 1.8 dB over the row.
- At ff, 85 °C, 0.63 V the loop holds vbody at 0.061 V, a few mV over its lower rail, with its replica within 2 % of the target (doc/tuning_loop.rst), and the block meets every row.
- At sf, 85 °C, 0.63 V with high resistors the loop sits on its lower rail and the rejection is 18.4 dB against 25 dB. A probe on a copy of the block whose vbody is held by a source in place of the loop's output (a script outside the project; an ideal source, so not a design) gave 17.2 dB at 0.1 V, 18.4 at 0.055 V, 19.2 at 0.03 V and 20.3 dB at 0 V. The 0.055 V point agrees with the loop's run. Lowering the loop's rail to 0 V would gain 2 dB. Extrapolated, the row needs vbody near −0.15 V, which no loop between vss and vdd can make. This crossing stays in ``signoff/pending`` (``coemix:crossing:sf_hot_0v63``) with its figure.
- The hot runs simulate the resistors near their 25 °C value (``coemix:kit:res_xhigh_po_temperature``).

The crossings bench runs the schematic cells only, and it has no point at sf, 0 °C, 0.57 V. With the drawn op-amp in place of its schematic, the block fails the products row at sf, 0 °C, 0.57 V, and it misses the row at sf, 85 °C, 0.63 V with high resistors by more than the table's figure.

Run time
--------

The run above took 59.6 minutes on four cores with other runs on the machine (``/usr/bin/time``: 3,578 s); its spec check took 2,578 s and its faults 1,000 s. The run at commit 2bff58a took 28.6 minutes on six cores, 146 core-minutes in all (``/usr/bin/time``: 8,749 s of user time). The spec check took 1,264 s and the faults 454 s. A mix run takes about 3.5 minutes on one core and is the bulk: the configuration makes 30 of them (five corners, five at 0.5 V, two for each corner of rg_removed, and five for each fault), against 40 dc runs of about 40 s and ten short ac and noise runs. ngspice's own count for one mix run (``rusage all``) puts 58 of its 84 s in loading the devices' equations: the block held 583 MOS devices and 1,069 res_xhigh_po units (613 MOS devices since the loop's mirror took 1 µm fingers), and each unit of the kit's model carries a body resistance written in node voltages. Factoring the matrix takes 1.3 s.

That is too long for CI, which has 60 minutes on two cores for everything. ``make check`` therefore runs ``signoff run signoff/mixer.toml -D benches=build/benches/short``, the short form. Its mix deck settles for 10 µs and steps 20 ns, and its dc deck settles for 10 µs and steps 200 ns, over the same 20 µs window (one LO period). Its ac and noise decks are the full ones. ``make signoff`` runs the full form. ``python3 -m coemix.benches.signal_path forms --point tt`` holds the two forms against each other:

======================  ==========  ==========  ==============
Figure at tt            Full form   Short form  Short − full
======================  ==========  ==========  ==============
gain (V/V)              0.8408      0.8368      −0.0040
rejection_db (dB)       36.106      36.211      +0.105
idd_ua (µA)             75.961      75.969      +0.008
offset_mv, seed 1 (mV)  −7.560      −7.605      −0.046
======================  ==========  ==========  ==============

The table is from ``python3 -m coemix.benches.signal_path forms --point tt --jobs 4`` at commit e333b72. The bench's own seed 1 is not signoff's first sample, which gave 5.11 mV. The short form reads the gain 0.5 % low, so every row that CI judges keeps its margin: the least gain is 0.80 against 0.5 and the least rejection 31.4 dB against 25 dB.

A mix run takes 90 s in the short form against 210 s in the full form, and a dc run 27 s against 39 s, both measured with other runs on the machine. A CI run (``.ci/run`` on a clean clone with an empty HOME, at commit c740a6c, pinned to two cores with ``taskset -c 0,1``) passed in 41.5 minutes. Its short-form mixer run took 1,428 s in the spec check and 426 s in the faults, 31 minutes in all, and read the least gain as 0.794 (full form 0.798), the least rejection as 31.6 dB (31.4), the offset's 3-sigma end as 40.41 mV (40.46) and the least gain at 0.5 V as 0.700 (0.704). Settling for only 5 µs moved the rejection by 0.8 to 1.1 dB at tt, ss and sf (a trial with a script outside the project), so the short form keeps 10 µs.

Not done
--------

- The block's layout, its extraction, DRC, LVS and every row on the extracted netlist (issue 19), and the area row. The layouts of the op-amp, the reference and the tuning loop come first (issue 18).
- The 500-sample offset (``make offset-500``), about 1.5 hours on four cores; only its first samples were run, as a trial of the command.
- Mismatch at corners other than tt, and at the crossings.
- The crossings with the LO running at the start-up points; the start-up run holds the LO at its common mode.
- The fault ``output_short``, which needs the layout.
