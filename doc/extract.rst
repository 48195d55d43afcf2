Device extraction
=================

The mixer model uses equation (1) of the paper A Very Low Voltage Mixer for Baseband Wireless Sensor Applications (section 3), referred to the body, with β, V_T0, γ and φ0 as its device parameters. The paper prints the exponents with a minus sign, which would make the current fall as the gate rises, so the model uses them without it.

``coemix/model/extract.py`` fits those four parameters to ngspice runs of one quad finger, a sky130_fd_pr__nfet_01v8 with w = 11 µm, l = 1.1 µm, as = ad = 3.19 µm² and ps = pd = 22.58 µm. The gate is swept from 0 V to 0.6 V in 10 mV steps with the source at 0.03 V. The drain is at 0.2 V, the quad's operating point, or at 0.04 V for triode, and the body is at −0.1, 0, 0.15, 0.3 or 0.45 V. Each of the ten runs has its own folder under ``build/extract/CORNER_TEMP/``, with its deck, its log and the ``wrdata`` output.

The fit uses the BSIM4 channel current (the ``id`` of the kit's inner device), not the current at the drain pin. Equation (1) has no junctions, and at a forward-biased body the drain junction carries a current of its own. At a drain of 0.04 V and a body of 0.45 V that current is up to 19 times the channel current, so the drain pin current is negative at the low gate voltages. Both currents are written to each run's ``current.txt``.

β, V_T0, γ and φ0 are fitted by least squares on the natural log of the current, over gate voltages from 0.1 V to 0.5 V in every run (410 points). The fit starts from four fixed points and keeps the best result, so two runs give the same numbers.

Running the extraction
----------------------

You run the sweeps, the fit and the check from the repository root. It takes about 30 s with two ngspice runs at a time.

.. code-block:: sh

   python3 -m coemix.model.extract --corner tt --temp 27

The command prints the parameters, a table of errors for each run and one ``OUTSIDE`` line for every point beyond the tolerance. It writes the fit, the sweep conditions and the errors to ``build/extract/nfet_01v8_tt_27.json``. It exits non-zero when a point is outside the tolerance, and when ngspice fails, when an output file is missing, empty, cut short or unreadable, or when the kit has no such corner.

Fitted parameters
-----------------

The command above gave these values at tt and 27 °C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - β
     - 0.2776 mA/V²
   * - V_T0
     - 0.4712 V
   * - γ
     - 0.8644 V^0.5
   * - φ0
     - 2.252 V
   * - m at V_G = 0.3 V
     - 1.292 (V_B = −0.1 V) to 1.324 (V_B = 0.45 V)
   * - rms error of ln(I)
     - 0.205

Check against ngspice
---------------------

The model is held against the channel current of each run over gate voltages from 0.1 V to 0.5 V. The error is the model current over the ngspice current, less one. A run passes when no point is more than 30 % out, a tolerance that a model off by a factor of 2 cannot meet. The junction column gives the largest drain-junction current of the run as a share of its channel current.

.. list-table::
   :header-rows: 1

   * - V_D (V)
     - V_B (V)
     - Largest error (%)
     - rms error (%)
     - Points outside
     - Junction (%)
   * - 0.2
     - −0.1
     - 35.0
     - 18.4
     - 5 (V_G 0.10 to 0.14 V)
     - 16.8
   * - 0.2
     - 0
     - 27.9
     - 17.2
     - 0
     - 2.7
   * - 0.2
     - 0.15
     - 36.7
     - 23.0
     - 12 (V_G 0.34 to 0.45 V)
     - 2.8
   * - 0.2
     - 0.3
     - 44.3
     - 27.3
     - 16 (V_G 0.28 to 0.43 V)
     - 0.5
   * - 0.2
     - 0.45
     - 41.1
     - 25.2
     - 13 (V_G 0.27 to 0.39 V)
     - 5.7
   * - 0.04
     - −0.1
     - 34.5
     - 17.4
     - 5 (V_G 0.10 to 0.14 V)
     - 27.2
   * - 0.04
     - 0
     - 28.3
     - 13.7
     - 0
     - 3.0
   * - 0.04
     - 0.15
     - 21.6
     - 14.2
     - 0
     - 11.3
   * - 0.04
     - 0.3
     - 36.9
     - 16.9
     - 2 (V_G 0.49 to 0.50 V)
     - 124.3
   * - 0.04
     - 0.45
     - 55.7
     - 22.2
     - 7 (V_G 0.44 to 0.50 V)
     - 1937.5

Over all 410 points the largest error is 55.7 % and the rms error is 20.0 %. The check fails at tt and 27 °C, with 60 points outside the tolerance in 7 of the 10 runs.

Where the fit is poor
---------------------

The fit is poor across body voltage. At a body of 0 V both runs stay within 28.3 %, but the model is up to 44 % high in the middle of the gate range at bodies of 0.15 V to 0.45 V, and up to 35 % low at the bottom of the gate range at −0.1 V. In triode with the body forward biased it is up to 56 % low at the top of the gate range. In equation (1) one slope factor sets both the gate slope and the body effect. The kit's BSIM4 model sets its subthreshold slope with nfactor = 2.87, apart from its body-effect terms k1 and k2, so the device does not follow that tie over 0.55 V of body voltage. The fit trades one against the other, which is why β is about a tenth of the 2.8 mA/V² that the kit's u0 and oxide thickness give for W/L = 10, and why φ0 is over 2 V. You should read the four values as fitting constants for this range, not as physical quantities.

The junction column matters when you compare the model with a circuit. The drain junction is reverse biased at a body of −0.1 V, where its share of 17 % to 27 % at the lowest gate voltages comes from ngspice's default gmin of 1 pS across the junction rather than from the kit's diode. With the body forward biased and the drain at 0.04 V the drain junction current exceeds the channel current, so equation (1) does not describe the pin current there at all.
