The upper-supply case
=====================

The tuning loop drives the quad's p-well (vbody) from vdd and vss, so it can hold vbody anywhere between 0 V and its clamp near 0.45 V but never below 0 V. A plan review raised this case: on a fast, hot die at the upper supply of 0.63 V the LO common mode sits 15 mV above nominal, so the tuned vbody must fall by 35 to 50 mV. A die that needs about 0 V at 0.6 V would then need a negative vbody, the loop would rail, and the rejection would be lost.

The run below checks the case with the quad mixing bench (``coemix/benches/quad_mix.py``). The bench drives the quad's own netlist, with drawn junctions on every finger, through ideal resistors (R_S = 200 kΩ, α = 0.05), and it holds both virtual grounds at 0.2 V with ideal sources. The rf and lo pairs are biased at vdd/2 at each supply. vbody was swept from −0.15 V to 0.45 V in 25 mV steps at 85 °C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Best vbody (V)
     - Best rejection (dB)
     - Rejection at vbody = 0 V (dB)
   * - ff
     - 0.60
     - 0.050
     - 38.3
     - 29.4
   * - ff
     - 0.63
     - 0.000
     - 38.4
     - 38.4
   * - fs
     - 0.60
     - 0.200
     - 37.5
     - 17.6
   * - fs
     - 0.63
     - 0.150
     - 37.2
     - 20.0
   * - sf
     - 0.60
     - 0.000
     - 37.8
     - 37.8
   * - sf
     - 0.63
     - −0.050
     - 38.3
     - 31.4

You can repeat the run from the repository root. It takes about 5 minutes with four ngspice runs at a time.

.. code-block:: sh

   python3 -m coemix.benches.quad_mix --corner ff fs sf --temp 85 --vdd 0.6 0.63 --alpha 0.05 \
       --vb-range -0.15 0.45 0.025 --jobs 4

Findings
--------

The first half of the case holds. At every corner the best vbody falls by 50 mV, to within the 25 mV step of the sweep, when the supply rises from 0.6 V to 0.63 V. The sf die is the one that needs 0 V at 0.6 V, and at 0.63 V its best vbody is −0.05 V, which the loop cannot reach. The ff die reaches its best at exactly 0 V at 0.63 V, so it sits at the edge of the loop's range.

The second half does not hold. With vbody held at 0 V the sf die still gives 31.4 dB of rejection at 0.63 V, which is 6.9 dB below its best and 6.4 dB above the 25 dB limit of the products row. The null is narrow, so the margin depends on how close to vss the loop's output can pull. At vbody = 25 mV the same die gives 28.2 dB.

Note that this bench has ideal virtual grounds and ideal resistors at their nominal values. Resistors at their high extreme lower the conductance G of the network, which calls for a smaller quad conductance and so moves the best vbody further down. This run does not show by how much. A fast, hot die with high resistors at 0.63 V needs its own run once the bench carries the kit's resistors.
