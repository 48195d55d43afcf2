Tuning loop requirements
========================

The tuning loop is not built yet. It drives the quad's p-well (vbody) so that a replica quad unit carries a target current, which holds the quad conductance g0 at a fixed fraction of the resistor network's conductance G. These requirements bind its design.

* vbody stays between 0 V and its clamp near 0.45 V, where the source junctions begin to conduct.
* The loop must stay off its lower rail at ff, fs and sf at 85 °C with a 0.63 V supply. At that supply the LO common mode is 15 mV higher, and the quad bench puts the best vbody at 0.00 V for ff and at −0.05 V for sf (``doc/upper_supply_case.rst``). A target that needs vbody below 0 V there must be moved, or the loss of rejection must be shown to leave the products row met.
* The loop must reach its target at fs and 27 °C, where the quad's conductance with vbody at 0.45 V is only 6% above the nominal target (``doc/quad.rst``, Tuning range).
* The loop settles from vbody = 0 V after power-up, and its reference has a start-up circuit.
* The cold crossing prints vbody and the body current of the quad.
