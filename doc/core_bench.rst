The core mixing bench
=====================

The core bench (``coemix/benches/core_mix.py``) mixes through ``coemix_core``, the isolated quad with its own R_S and R_G drawn in the kit's res_xhigh_po. It drives rf_p and rf_n with vdd/2 ± 0.1 V at 2 MHz and lo_p and lo_n with vdd/2 ± 0.2 V at 50 kHz. Ideal sources hold vp and vn at 0.2 V and set vbody, vdd and vss, so the figures describe the core alone, as in the study. M1 and the rejection are reduced exactly as in the quad bench (``coemix/benches/quad_mix.py``). M1 is the sum of the two wanted lines of i(vp) − i(vn) times 200 kΩ over 0.2 V, and the rejection is the weaker wanted line over the stronger 2 MHz ± 150 kHz line.

You choose the netlist of the core with ``--netlist``:

- ``--netlist schematic`` includes the built netlists of the core, the quad and the resistor array from ``build/spice``. The bench stops if they differ from the cells' source.
- ``--netlist extracted`` includes ``build/extracted/coemix_core.spice``. The bench runs ``signoff extract signoff/primitives.toml coemix_core`` first when that netlist is missing or older than ``build/gds/coemix_core.gds``, and it stops if the extraction fails.

Every ngspice run has its own folder, which the bench removes afterwards unless you keep it with ``--runs DIR``.

Results at tt
-------------

The table compares four sources at tt, 27 °C, vdd = 0.6 V and virtual grounds at 0.2 V. The study's tuned vbody at this corner is 0.30 V. The study and the quad bench use ideal 200 kΩ and 10 kΩ resistors around the quad's netlist (α = 0.05), while the core bench uses the kit's resistors.

.. list-table::
   :header-rows: 1

   * - vbody (V)
     - Source
     - M1
     - Rejection (dB)
   * - 0.25
     - Study
     - 0.545
     - 26.8
   * - 0.25
     - Quad bench, ideal resistors
     - 0.545
     - 26.9
   * - 0.25
     - Core, schematic
     - 0.546
     - 26.9
   * - 0.25
     - Core, extracted
     - 0.545
     - 26.7
   * - 0.30
     - Study
     - 0.597
     - 36.2
   * - 0.30
     - Quad bench, ideal resistors
     - 0.597
     - 36.8
   * - 0.30
     - Core, schematic
     - 0.597
     - 36.7
   * - 0.30
     - Core, extracted
     - 0.597
     - 35.7
   * - 0.35
     - Study
     - 0.646
     - 28.3
   * - 0.35
     - Quad bench, ideal resistors
     - 0.647
     - 28.3
   * - 0.35
     - Core, schematic
     - 0.647
     - 28.3
   * - 0.35
     - Core, extracted
     - 0.646
     - 28.2

The study's rows are those of ``/work/shared/study/sweep_tuned_body.csv`` at tt and 27 °C, made by ``./quad_sweep.py --corner tt ss ff sf fs --temp 0 27 85 --alpha 0.05 --units 12 --vv 0.2``. The other rows were made from the repository root, after ``python3 -m coemix.build``, by these commands. Each run takes about 20 s for the core and 6 s for the quad, with two ngspice runs at a time.

.. code-block:: sh

   python3 -m coemix.benches.quad_mix --corner tt --temp 27 --vdd 0.6 --alpha 0.05 --vv 0.2 --vb 0.25 0.3 0.35
   python3 -m coemix.benches.core_mix --netlist schematic --corner tt --temp 27 --vdd 0.6 --vv 0.2 --vb 0.25 0.3 0.35
   python3 -m coemix.benches.core_mix --netlist extracted --corner tt --temp 27 --vdd 0.6 --vv 0.2 --vb 0.25 0.3 0.35

Every command also prints the current that the vp source delivers, as its least, mean and greatest value over the last LO period. At vbody = 0.30 V it is 0.36, 2.66 and 5.32 µA on every netlist.

What extraction moves
---------------------

The kit's resistors sit at their design values at tt. ``python3 -m coemix.benches.core_mix --resistors --corner tt --temp 27 --vdd 0.6`` measures each resistor of the array at its DC level in the bench and gives R_S = 199.92 kΩ and R_G = 9.997 kΩ on both sides. That is 0.04 % below the ideal 200 kΩ and 10 kΩ, with α unchanged, so the network's conductance and the null do not move. The schematic core agrees with the quad bench within 0.001 in M1 and 0.1 dB in rejection at every vbody from 0.25 V to 0.35 V in 10 mV steps, and both reach their best rejection at 0.30 V (36.8 dB and 36.7 dB).

The extracted netlist holds the same 52 transistors and 44 resistor units as the schematic, with the same widths and lengths. Magic writes the transistors' junction areas and perimeters per net rather than per finger, and it counts the gate edges in the perimeters, but the vp current agrees with the schematic's to 10 nA. Extraction also adds 0.87 pF of wiring capacitance. Most of it lies between vdd, vss and vbody, which ideal sources hold here. Each C node carries 82 to 83 fF, and 25 fF of that lies between cp and cn. M1 moves by 0.001 at most. The null stays at 0.30 V but becomes shallower, with 35.7 dB there against 36.7 dB on the schematic. The loss is 0.7 to 0.8 dB 10 mV either side of the null and 0.1 to 0.2 dB at 0.25 V and 0.35 V. The wiring on the C nodes therefore adds a small error that vbody cannot tune out, and it does not shift the tuning point. The sweeps behind these figures were made by

.. code-block:: sh

   python3 -m coemix.benches.quad_mix --vb-range 0.25 0.35 0.01
   python3 -m coemix.benches.core_mix --netlist schematic --vb-range 0.25 0.35 0.01
   python3 -m coemix.benches.core_mix --netlist extracted --vb-range 0.25 0.35 0.01

and the capacitances are those of ``build/extracted/coemix_core.spice``.

Note that these runs cover tt only. The virtual grounds are still ideal, and the kit's resistors at their process extremes will move the null, as described in the upper-supply case.
