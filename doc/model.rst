The mixer model
===============

``coemix/model/equations.py`` implements equations (1) to (3) of the paper A Very Low Voltage Mixer for Baseband Wireless Sensor Applications (section 3) in all regions. Every terminal voltage is referred to the body, so a body voltage enters through V_GB, V_SB and V_DB, and the slope factor m follows V_GB. The node voltage of each C node is solved from its KCL with a bracketing root finder, and the output currents into V+ and V− are reduced over one LO period with the quad bench's own code, which gives M1 and rejection_db in the bench's terms.

Two transcription errors of the paper are corrected, not copied.

* In equation (1) the exponents carry a minus sign, which would make the current fall as the gate rises. The model uses exp((V_GB − V_T0 − m·V_SB)/(2mφt)) and the same with V_DB.
* The left side of equation (2) reads v_i1 − v_i2, where KCL at C gives v_i1 − v_C. The model solves (V_i1 − V_C)/R_S = V_C/R_G − I, where I is the current that the two quad devices on that node deliver into it.

``tests/test_model.py`` checks the solve against a hand calculation, in deep weak inversion where V_C is the divider of R_S and R_G, and at a point where the devices conduct, by putting the solved V_C back into the KCL.

Worked example
--------------

``make worked-example`` recomputes section 4 of the paper. The paper leaves out the temperature, γ and φ0, and gives V_T0 only as about 0.4 V. The test takes 27 °C (φt = 25.865 mV), V_T0 = 0.4 V, φ0 = 0.8 V (a usual value for a 0.18 µm process) and γ = 0.603 V^½, solved so that the slope factor at the LO common mode is the m = 1.363 that I_Z implies.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Paper
   * - 1/βφt
     - 1.5465 kΩ
     - 1.55 kΩ
   * - I_Z
     - 45.60 µA (m = 1.363)
     - 45.6 µA
   * - R_S = R_G at r = 16, α = 1
     - 24.74 kΩ
     - about 25 kΩ
   * - Peak differential output current over I_Z
     - 0.0505
     - 0.08
   * - Gain with R_F = 55 kΩ
     - 0.633 V/V
     - 1.0 V/V

The peak current misses the paper's 0.08 by 37 %, outside the test's 25 % tolerance, and the gain follows it. Both tests stay in as strict expected failures, and the miss is the row ``coemix:model:worked_example`` of ``signoff/pending``. The paper's own figures agree with each other (0.08 × 45.6 µA × 55 kΩ / 0.2 V = 1.003), so the gap lies between the model and the paper. It is most sensitive to V_T0: at 0.35 V the model gives about 0.081, so the paper's approximate 0.4 V may hide part of it. γ and φ0 move the result by under 0.5 %.

Surface
-------

``make surface`` (``python3 -m coemix.model.surface``) computes the normalised peak output current over r = R_S·β·φt from 2 to 32 and α = R_G/R_S from 0.1 to 2 under the conditions of section 4, and writes ``build/model/surface.csv`` and ``build/model/surface.png``. The trend is the paper's. At every r the current rises as α falls from 2 and peaks near α = 0.2, then drops slightly by α = 0.1. It falls as r rises.

.. list-table::
   :header-rows: 1

   * - r
     - Peak over I_Z at α = 2
     - at α = 1
     - Largest, at α
   * - 2
     - 0.055
     - 0.112
     - 0.265 at 0.2
   * - 4
     - 0.048
     - 0.093
     - 0.202 at 0.2
   * - 8
     - 0.039
     - 0.071
     - 0.139 at 0.2
   * - 16
     - 0.030
     - 0.051
     - 0.087 at 0.2
   * - 32
     - 0.021
     - 0.033
     - 0.052 at 0.15

The fit of the model to the kit's nfet_01v8 is in ``doc/extract.rst``, the model against ngspice on the quad in ``doc/model_vs_ngspice.rst``, and the design point that both feed in ``doc/sizing.rst``.
