Model against ngspice
=====================

The mixer model (``coemix/model/equations.py``) is held against ngspice on the quad bench (``coemix/benches/quad_mix.py``). The bench drives the project's ``coemix_quad`` netlist through ideal R_S and R_G, holds both virtual grounds at 0.2 V with ideal sources, and runs at tt, 27 °C and vdd = 0.6 V. The rf and lo pairs sit at 0.3 V with the bench's amplitudes (rf ± 0.1 V at 2 MHz, lo ± 0.2 V at 50 kHz). The model mixes the same tones through ``model.mix`` and reduces i(vp) − i(vn) with the bench's own code, so both sides give M1 at the point's own R_S and the same rejection.

The model uses the fit of one 11 µm / 1.1 µm finger from ``doc/extract.rst``. A quad device is 12 such fingers in parallel, so its β is 12 × 0.2776 mA/V² = 3.331 mA/V², and 1/(β·φt) = 11.61 kΩ at 27 °C. The points are r = R_S·β·φt of 2, 4, 8, 16 and 32 by α = R_G/R_S of 0.5, 1 and 2 with the body at ground, and the design point, R_S = 200 kΩ and α = 0.05 with the body at 0.30 V. The design point falls at r = 17.2, inside the paper's range, because the fitted β is about a tenth of the kit's physical value.

A point passes when the model's M1 is between 0.7 and 1.3 times the ngspice M1. A model off by a factor of 2 in either direction cannot pass. The rejection is listed for information and is not judged.

Running the check
-----------------

You run the check from the repository root. It takes about a minute.

.. code-block:: sh

   python3 -m coemix.checks.model_check --fingers 12

The command runs the extraction first if ``build/extract/nfet_01v8_tt_27.json`` is missing. It prints the table and the worst point, writes ``build/model/model_vs_ngspice.csv``, and keeps each ngspice run in its own folder under ``build/model/runs/``. Two runs go at a time, each with ``set num_threads=1``. The command exits non-zero when any point misses, when the fit file is missing or unreadable, or when a run fails. A point that misses stays in the table with both figures.

Without ``--fingers`` the command takes the finger count of the project's ``coemix_quad``. The grid rows depend only on r and α, so another finger count changes R_S and R_G but leaves their figures as they are. It does move the design point, whose R_S is fixed.

Results at tt
-------------

The command above gave this table. R_S and R_G are in kΩ and the rejection in dB.

.. list-table::
   :header-rows: 1

   * - r
     - α
     - R_S
     - R_G
     - V_B (V)
     - M1 model
     - M1 ngspice
     - Ratio
     - Rejection model
     - Rejection ngspice
     - Result
   * - 2
     - 0.5
     - 23.2
     - 11.61
     - 0.00
     - 0.0413
     - 0.0362
     - 1.139
     - 7.5
     - 7.9
     - pass
   * - 2
     - 1
     - 23.2
     - 23.22
     - 0.00
     - 0.0141
     - 0.0145
     - 0.972
     - 6.8
     - 8.2
     - pass
   * - 2
     - 2
     - 23.2
     - 46.43
     - 0.00
     - 0.0041
     - 0.0056
     - 0.732
     - 6.5
     - 9.2
     - pass
   * - 4
     - 0.5
     - 46.4
     - 23.22
     - 0.00
     - 0.0749
     - 0.0668
     - 1.121
     - 7.9
     - 8.3
     - pass
   * - 4
     - 1
     - 46.4
     - 46.43
     - 0.00
     - 0.0268
     - 0.0278
     - 0.965
     - 7.0
     - 8.5
     - pass
   * - 4
     - 2
     - 46.4
     - 92.87
     - 0.00
     - 0.0081
     - 0.0110
     - 0.734
     - 6.5
     - 9.4
     - pass
   * - 8
     - 0.5
     - 92.9
     - 46.43
     - 0.00
     - 0.1279
     - 0.1164
     - 1.099
     - 8.6
     - 9.1
     - pass
   * - 8
     - 1
     - 92.9
     - 92.87
     - 0.00
     - 0.0492
     - 0.0513
     - 0.959
     - 7.3
     - 8.9
     - pass
   * - 8
     - 2
     - 92.9
     - 185.73
     - 0.00
     - 0.0155
     - 0.0209
     - 0.746
     - 6.7
     - 9.6
     - pass
   * - 16
     - 0.5
     - 185.7
     - 92.87
     - 0.00
     - 0.2030
     - 0.1880
     - 1.080
     - 9.7
     - 10.1
     - pass
   * - 16
     - 1
     - 185.7
     - 185.73
     - 0.00
     - 0.0860
     - 0.0890
     - 0.966
     - 7.9
     - 9.4
     - pass
   * - 16
     - 2
     - 185.7
     - 371.46
     - 0.00
     - 0.0292
     - 0.0367
     - 0.795
     - 6.9
     - 9.9
     - pass
   * - 32
     - 0.5
     - 371.5
     - 185.73
     - 0.00
     - 0.2976
     - 0.2745
     - 1.084
     - 11.4
     - 11.0
     - pass
   * - 32
     - 1
     - 371.5
     - 371.46
     - 0.00
     - 0.1412
     - 0.1397
     - 1.010
     - 8.7
     - 10.0
     - pass
   * - 32
     - 2
     - 371.5
     - 742.93
     - 0.00
     - 0.0527
     - 0.0544
     - 0.969
     - 7.3
     - 10.1
     - pass
   * - 17.2
     - 0.05
     - 200.0
     - 10.00
     - 0.30
     - 0.5975
     - 0.5971
     - 1.001
     - 24.8
     - 36.8
     - pass

Every point passes. The worst is r = 2 and α = 2, at a ratio of 0.732, which is only 0.03 inside the limit. A change to the fit or to the kit can turn it into a miss.

Where the model is off
----------------------

The error follows α, because α sets where node C sits. The divider puts C near 0.3 V·α/(1 + α), which is 0.1 V at α = 0.5, 0.15 V at α = 1 and 0.2 V at α = 2. The source of each device is at C and its body at ground, so a larger α means a higher source-body voltage and a smaller gate-source voltage.

- At α = 0.5 the devices are saturated with gate-source voltages up to 0.4 V at the LO peak. The model is 8 % to 14 % high. This matches the top of the gate range in the extraction's runs at a body of −0.1 V and 0 V, where the model reads high, while it reads low at the bottom of the range.
- At α = 1 the model is within 5 %.
- At α = 2, C sits at the virtual-ground level, so the quad works in triode with almost no drain-source voltage, its source 0.2 V above the body and its gate-source voltage at most 0.3 V. That source-body voltage lies beyond the extraction's lowest body run (−0.1 V), where the model is already 35 % low at the bottom of the gate range and its error grows more negative as the source-body voltage rises. The model is 20 % to 27 % low for r up to 16.

While the quad carries little of the rf current (its conductance well below G), M1 scales with the quad conductance and carries the model's error in full. At r = 32 the quad takes a larger share and the error in M1 shrinks, to 3 % at α = 2.

At the design point M1 agrees to 0.1 %, but the rejection does not, with 24.8 dB from the model against 36.8 dB from ngspice. At a body of 0.30 V the extraction puts the model 36 % to 44 % high for gate voltages of 0.3 V to 0.4 V. The rejection depends on where the quad conductance at the LO common mode sits against G, near a deep null, so a current error of that size moves the model well off the null, while M1 changes much less. You can use the model's M1 at the design point. You should not use its rejection, or a body voltage it predicts for the null, without ngspice.

On the grid, with the body at ground, both rejections lie between 6.5 dB and 11.4 dB, and the model is below ngspice by up to 3 dB at every point but one. These points are far from the null.
