Sizing
======

``coemix/model/sizing.py`` chooses the mixer's design point for the 0.6 V supply and writes it to ``build/mixer_params.json``. The reference cells in ``coemix/cells.py`` (the design-point quad, the R_S and R_G array, the R_F array and the core) read their sizes from that file, so the design point is never typed into a template. You make it with ``make params``, which first runs the device fit (``doc/extract.rst``).

Inputs
------

The sizing holds these choices fixed and gives its reasons in the code.

.. list-table::
   :header-rows: 1

   * - Input
     - Value
     - Reason
   * - R_S
     - 20 units of 10 kΩ, 200 kΩ
     - input current of 0.5 µA at the rf peak, and the resistor area budget
   * - Quad finger
     - 11 µm by 1.1 µm, in two rows
     - the study's finger; fingers per device come in fours
   * - Virtual grounds
     - 0.2 V
     - the op-amp's input reference
   * - Tuning window
     - vbody from 0 V to 0.45 V
     - the loop's rails and clamp
   * - Target null at tt, 27 °C
     - 0.30 V
     - the study puts the best vbody at most 0.15 V higher at the cold corners, so every cold die stays under the clamp
   * - Gain at tt
     - 0.9 V/V
     - margin over the 0.5 V/V limit for the spread of M1 over corners and the 0.5 V supply

Procedure
---------

The candidates are 4 to 24 fingers per device by R_G of 1 to 4 units (α = 0.05 to 0.2). For each, the model (``coemix/model/equations.py``, with the fitted finger scaled by the finger count) finds the body voltage of the deepest rejection null. The model places that null about 80 mV too low, because the fit reads the current 36 to 44 % high at a forward-biased body (``doc/model_vs_ngspice.rst``), and its nulls are all deeper than 80 dB. So ngspice places the null of one calibration quad, 12 fingers with R_G of one unit, and the model's nulls are all moved by the same offset. The shortlist holds the candidates whose moved null lies nearest the 0.30 V target, within 5 mV. ngspice then finds each shortlisted candidate's own null, and the deepest one is chosen. R_F is the number of units that gives 0.9 V/V with ngspice's M1. The tuning loop's target is the current of one finger biased like the quad at the LO zero crossing, taken from the model at its own null, since the null fixes the quad conductance whatever body voltage ngspice needs for it.

Result
------

``make params`` (``python3 -m coemix.model.sizing``) gave this design point at tt and 27 °C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Fingers per device
     - 12, in 2 rows
   * - R_G, α
     - 1 unit (10 kΩ), 0.05
   * - r = R_S·β·φt (fitted β)
     - 17.2
   * - Model null / ngspice null of the calibration quad
     - 0.225 V / 0.305 V
   * - Shortlist (ngspice null, rejection, M1)
     - R_G 1 unit: 0.305 V, 36.8 dB, 0.602; R_G 3 units: 0.272 V, 29.4 dB, 0.612; R_G 4 units: 0.289 V, 27.7 dB, 0.618
   * - R_F
     - 30 units (300 kΩ), gain 0.90 V/V at tt
   * - Loop target
     - 10.9 nA per finger at the model's null

The sizing confirms the study's point. The model ranks R_G of 3 and 4 units as good as one unit, with a higher M1, but ngspice finds their nulls 7 to 9 dB shallower, so the model's rejection is not used to choose.

Note that the sizing runs at tt and 27 °C only. The corners and temperatures of the tuning range are covered by the quad_tuning rows of ``signoff/primitives.toml`` and by ``doc/upper_supply_case.rst``.
