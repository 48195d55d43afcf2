The op-amp
==========

The op-amp closes the R_F loop of the mixer. It is fully differential and runs from the 0.6 V supply with nfet_01v8_lvt and pfet_01v8_lvt devices, every pfet at L ≥ 0.35 µm. Its inputs V+ and V− are the n-wells of pfet devices (body-driven inputs), because no gate-driven input fits the supply at every corner (see Headroom budget below). It holds V± at a fixed fraction of the supply, supplies the quad's common-mode current at those nodes, and holds its outputs near VDD/2. This issue builds it at schematic level. Its layout comes with the block's layout.

The cell is ``coemix_opamp``, made by ``coemix.blocks.opamp.OpAmp`` from the template ``coemix/templates/opamp.spice.j2``. Every device is split into fingers of at most 10 µm, each with its own drain and source areas, so the junctions are those of unshared diffusion.

Ports
-----

======  ==========================================================================
Port    Net
======  ==========================================================================
inp     V+, a virtual ground; R_F from outn returns here
inn     V−, a virtual ground; R_F from outp returns here
outp    output, rises with inp − inn
outn    output
ibias   bias current into the cell, about 1 µA, taken by a diode-connected nfet
vdd     0.6 V supply
vss     ground and substrate
======  ==========================================================================

How it works
------------

**Bias and levels.** The ibias pin feeds the diode ``mb``, which sets every nfet current source. A string of 40 resistor units from vdd to vss gives vref = 0.45 VDD, the level at which V± are held, and vlow = 0.4 VDD. vref follows the supply, so the input sources always have 0.55 VDD of headroom above V±, and the body-driven devices always see the same forward bias.

**First stage.** ``mp1a`` and ``mp1b`` have their n-wells on inn and inp and their gates on qd. qd comes from the replica ``mpra``/``mprb``, whose two halves sit on the two input wells, so the first stage draws nearly the same current whatever the inputs' common mode. The loads ``mn1a``/``mn1b`` take their gate from nf, the output common-mode node.

**Second stage.** ``mn2a``/``mn2b`` are common-source stages loaded by ``mp2a``/``mp2b``. Each is compensated by a MIM capacitor of 6 µm × 6 µm in series with 20 units from the output back to its gate.

**Output common mode.** The outputs are averaged by ``roa``/``rob`` with ``coa``/``cob`` across them, and ``rog`` scales the average by 0.9 into ocm. ocm is the n-well of ``mfa``, whose current sets nf through the diode ``mnfd``. The loop settles where ``mfa`` carries the first stage's current, which is where ocm is near vref, so the outputs sit near vref/0.9 = VDD/2.

**Input common-mode path.** The sources ``msa``/``msb`` (200/0.5 µm, 20 kΩ of degeneration) deliver the quad's current into V±. Their gate qs is a loop node. The sense pair ``mca``/``mcb`` has its wells on inp and inn and sums into the diode ``mnz``, so that only the common mode reaches qs. The reference ``mcr`` has its well on vref, and its current reaches qs through ``mnzr`` and ``mpy``/``mpy2``. qs is pulled down by the sense and up by the reference, and ``rz`` with ``ci`` gives the loop a zero. The path therefore integrates until V± sits at vref, and it is fast by construction, because every node between the sense and the sources is a diode except qs. Where the sources cannot turn down far enough (fast pfet, hot), the small sinks ``mka``/``mkb``, whose gates are also on qs, take the excess.

**Well of the sources and mirrors.** The pfet VT spread of the kit is wider than the gate range that 0.57 V allows, so the sources, the output loads and the pfet mirrors sit in one n-well, vnw. The replica ``msr`` has its gate on vlow and its well tied to its drain, which the sink ``mnsr`` pulls down. Where the pfets are slow, the well falls and forward-biases them (to 0.15 V at sf, 0 °C and 0.57 V). Where they are fast, the well sits at vdd.

Devices
-------

Currents and drain-source voltages are from the operating-point bench at tt (``python3 -m coemix.benches.opamp op``). pfet voltages are magnitudes.

======  =============  ===================  ========  =======  ==============  ==============
Device  Type           D G S B              W/L (µm)  Fingers  I_D at tt (µA)  V_DS at tt (V)
======  =============  ===================  ========  =======  ==============  ==============
mb      nfet_01v8_lvt  ibias ibias vss vss  20/1      2        1.000           0.405
mbp     nfet_01v8_lvt  pb ibias vss vss     20/1      2        0.899           0.141
mb1     pfet_01v8_lvt  pb pb vdd vnw        10/1      1        0.899           0.459
mpr     pfet_01v8_lvt  qb qb vdd vref       10/0.5    1        0.968           0.287
mnr     nfet_01v8_lvt  qb ibias vss vss     20/1      2        0.968           0.313
mpra    pfet_01v8_lvt  qd qd vdd inp        5/0.5     1        0.486           0.279
mprb    pfet_01v8_lvt  qd qd vdd inn        5/0.5     1        0.486           0.279
mnr2    nfet_01v8_lvt  qd ibias vss vss     20/1      2        0.971           0.321
mp1a    pfet_01v8_lvt  da qd vdd inn        20/0.5    2        1.367           0.163
mp1b    pfet_01v8_lvt  db qd vdd inp        20/0.5    2        1.367           0.163
mn1a    nfet_01v8_lvt  da nf vss vss        40/1      4        1.367           0.437
mn1b    nfet_01v8_lvt  db nf vss vss        40/1      4        1.367           0.437
mn2a    nfet_01v8_lvt  outn da vss vss      120/0.5   12       12.440          0.309
mn2b    nfet_01v8_lvt  outp db vss vss      120/0.5   12       12.440          0.309
mp2a    pfet_01v8_lvt  outn pb vdd vnw      150/1     15       12.708          0.291
mp2b    pfet_01v8_lvt  outp pb vdd vnw      150/1     15       12.708          0.291
mfa     pfet_01v8_lvt  nf qb vdd ocm        8/0.5     1        0.672           0.210
mnfd    nfet_01v8_lvt  nf nf vss vss        20/1      2        0.672           0.390
mca     pfet_01v8_lvt  z qb vdd inp         10/0.5    1        0.808           0.175
mcb     pfet_01v8_lvt  z qb vdd inn         10/0.5    1        0.808           0.175
mnz     nfet_01v8_lvt  z z vss vss          20/1      2        1.615           0.425
mnz2    nfet_01v8_lvt  qs z vss vss         20/1      2        1.530           0.267
mcr     pfet_01v8_lvt  zr qb vdd vref       20/0.5    2        1.653           0.174
mnzr    nfet_01v8_lvt  zr zr vss vss        20/1      2        1.653           0.426
mnzr2   nfet_01v8_lvt  y zr vss vss         20/1      2        1.550           0.240
mpy     pfet_01v8_lvt  y y vdd vnw          100/1     10       1.550           0.360
mpy2    pfet_01v8_lvt  qs y vdd vnw         100/1     10       1.530           0.333
msa     pfet_01v8_lvt  inp qs sa vnw        200/0.5   20       2.588           0.274
msb     pfet_01v8_lvt  inn qs sb vnw        200/0.5   20       2.588           0.274
mka     nfet_01v8_lvt  inp qs ka vss        2/1       1        0.002           0.275
mkb     nfet_01v8_lvt  inn qs kb vss        2/1       1        0.002           0.275
msr     pfet_01v8_lvt  vnw vlow vdd vnw     74/0.5    8        1.061           0.015
mnsr    nfet_01v8_lvt  vnw ibias vss vss    20/1      2        1.061           0.585
======  =============  ===================  ========  =======  ==============  ==============

========  ===========  ==============
Resistor  Between      Units of 10 kΩ
========  ===========  ==============
r1        vdd – vref   22
r2        vref – vlow  2
r3        vlow – vss   16
roa       outp – ocm   20
rob       outn – ocm   20
rog       ocm – vss    90
rca       cza – da     20
rcb       czb – db     20
rz        qs – qsz     3
rsa       vdd – sa     2
rsb       vdd – sb     2
rka       ka – vss     1
rkb       kb – vss     1
========  ===========  ==============

=========  ==========  =============
Capacitor  Between     MIM side (µm)
=========  ==========  =============
cca        outn – cza  6
ccb        outp – czb  6
coa        outp – ocm  10
cob        outn – ocm  10
ci         qsz – vss   20
=========  ==========  =============

Headroom budget
---------------

The budget came before the sizing. Each candidate's branches stack gate-source voltages of the kit's devices at their planned densities and drain-source voltages of 4φt, and a branch fits where that stack is under the voltage that the branch has. The full tables are the page Op-amp headroom budget (``doc/opamp_budget.rst``), made by ``python3 -m coemix.model.headroom --out doc/opamp_budget.rst`` at tt 27 °C, fs 27 °C, ss, sf and fs at 0 °C with 0.57 V, and ff and fs at 85 °C with 0.63 V.

- The two-stage Miller amplifier with a pfet input pair and a tail (candidate A) does not fit at any point. Its tail, input device and second-stage gate need 100 to 190 mV more than the supply. This is design-review finding 2.
- A gate-driven nfet input with its gates at V± and its sources at vss (candidate B) misses by 89 to 230 mV at every point, because V± near 0.27 V is far under the nfet's gate-source voltage.
- A gate-driven pfet input with its sources at vdd (candidate C) has a fixed gate-source voltage of 0.55 VDD, while the pfet's needs range from 24 mV (fs, 85 °C) to over 570 mV (sf, 0 °C), which is the spread table of the budget. It starves at the slow corners and runs away at the fast ones.
- The body-driven two-stage amplifier (candidate D) is chosen. Its input devices' gates come from a replica, so the gate takes up the whole VT spread, and the inputs are the wells at V±. Its branches fit at tt, fs 27 °C and both hot points. At ss and fs at 0 °C with 0.57 V, the first-stage drain above the second-stage gate misses by 1 to 11 mV, and at sf and ss at 0 °C the pfet mirror diode over its nfet sink does not fit at all. That is why the pfet mirrors sit in the forward-biased well vnw. The operating-point bench below shows what remains.

The input sources were sized in the same way. A pfet source whose gate alone covers the quad's current (0.3 µA at the LO zero crossing to about 6 µA at the peaks) at sf, 0 °C, 0.57 V cannot also be turned down to the zero-crossing current at fs, 85 °C, 0.63 V with its gate at vdd. The well loop adds forward bias where the pfets are slow, and the sinks take over where they are fast.

Benches
-------

Every bench is a Jinja2 ngspice deck (``coemix/templates/opamp_*.sp.j2``) with its own reduction in ``coemix/benches/opamp.py``, and prints one line per point. The points are the specification's five corners at 27 °C and 0.6 V (ss with high resistors and capacitors, ff with low), and the crossings of the budget:

===========  =======  =========  =======  =====================  =========
Point        Process  Temp (°C)  VDD (V)  Resistors, capacitors  vbody (V)
===========  =======  =========  =======  =====================  =========
ss_cold_low  ss       0          0.57     nominal                0.45
sf_cold_low  sf       0          0.57     nominal                0.30
fs_cold_low  fs       0          0.57     low                    0.50
ff_hot_high  ff       85         0.63     low                    0.00
fs_hot_high  fs       85         0.63     nominal                0.15
ff_hot_low   ff       85         0.57     low                    0.10
===========  =======  =========  =======  =====================  =========

fs_cold_low with low resistors is the crossing of design-review finding 10, and ff_hot_low is the specification's fast and hot crossing at 0.57 V. vbody is the tuned value of the study's sweep or of the upper-supply case, and it matters only to the benches that load the op-amp with the quad. The bias pin is driven with the planned reference current, 0.3 V across 30 units of the kit resistor, copied into ibias by an ideal current-controlled source. It follows the resistor's corner as the reference's current will, and is flat over temperature. The reference now exists at schematic level (doc/reference.rst), and the signal-path benches bias the op-amp from it. These benches still use the planned source (``coemix:reference:opamp_bias``).

Each command runs all eleven points (``--point`` picks some), and ``--runs DIR`` keeps the run folders.

Operating point
~~~~~~~~~~~~~~~

``python3 -m coemix.benches.opamp op`` loads V± with the quad's mean current (2.7 µA each) and prints every device's current, drain-source and gate-source voltage, threshold and region, and flags every device under 4φt. This is the run for design-review finding 2. The summary:

===========  ======  =======  ========  =======  ======  ===========  ==========  ======================
Point        V± (V)  out (V)  vref (V)  vnw (V)  qs (V)  Op-amp (µA)  Worst (mV)  Under 4φt
===========  ======  =======  ========  =======  ======  ===========  ==========  ======================
tt           0.275   0.309    0.270     0.585    0.267   41.3         -89         msr
ss           0.268   0.308    0.270     0.508    0.181   33.2         -15         mbp msr
ff           0.282   0.308    0.270     0.596    0.367   52.7         -99         msr
sf           0.270   0.296    0.270     0.360    0.177   38.1         -32         mbp
fs           0.281   0.320    0.270     0.598    0.417   45.7         -101        msr
ss_cold_low  0.253   0.309    0.257     0.277    0.161   34.1         -29         mbp mp1a mp1b
sf_cold_low  0.252   0.286    0.257     0.148    0.145   34.7         -37         mbp mnr
fs_cold_low  0.268   0.341    0.257     0.565    0.346   46.2         -89         mp1a mp1b mcr msr
ff_hot_high  0.300   0.305    0.284     0.628    0.477   65.3         -122        mpr mpra mprb msr
fs_hot_high  0.311   0.306    0.284     0.629    0.525   60.8         -122        mpr mpra mprb mpy2 msr
ff_hot_low   0.278   0.284    0.257     0.568    0.434   60.3         -121        mpr mpra mprb msr
===========  ======  =======  ========  =======  ======  ===========  ==========  ======================

The op-amp draws 41.3 µA at tt, under its 70 µA share, and 65.3 µA at ff, 85 °C, 0.63 V. The devices under 4φt are of four kinds:

- ``msr`` is the well replica. Where no forward bias is needed its well, which is its drain, rises to its source, so it sits at zero drain-source voltage by design.
- ``mpr``, ``mpra`` and ``mprb`` are diode-connected replicas. At 85 °C with fast pfets their gate-source voltage, and so their drain-source voltage, falls to 62 to 118 mV.
- ``mbp`` and ``mnr`` are nfet sinks under pfet diodes. At ss and sf they keep 58 to 94 mV.
- ``mp1a``/``mp1b``, ``mcr`` and ``mpy2`` are squeezed at 0 °C and 0.57 V (71 to 93 mV), and ``mpy2`` at fs 85 °C (105 mV).

Every device stays in weak or moderate inversion at tt. These misses are listed in ``signoff/pending`` as ``coemix:opamp:headroom``.

R_F loop
~~~~~~~~

``python3 -m coemix.benches.opamp loop`` breaks the loop at the far end of R_F (30 units, the project's coemix_res_rf) with a 1 GH inductor and a 1 F capacitor. The op-amp then drives a copy of R_F, C_F (a 7.5 µm × 7.5 µm MIM, 117 fF) and coemix_core, and the loop proper is driven from the injection. Each virtual ground is loaded by the core's own netlist with its gates at the LO peak, 1 pF sits on each output, and the copy's dc level is held at vref through an inductor. A second copy runs closed, driven by a differential current at V±, for the peaking and the −3 dB bandwidth. This is the run for design-review finding 4.

===========  =======  ===========  ======  ============  ========  ======
Point        T0 (dB)  Unity (MHz)  PM (°)  Peaking (dB)  BW (MHz)  Target
===========  =======  ===========  ======  ============  ========  ======
tt           27.4     2.78         58.3    0.52          3.57      met
ss           26.9     2.10         60.8    0.39          2.64      met
ff           27.8     3.71         55.1    0.76          4.92      met
sf           29.1     2.74         56.3    0.63          3.59      met
fs           24.3     2.75         60.8    0.47          3.49      met
ss_cold_low  21.9     1.99         59.9    0.69          2.78      met
sf_cold_low  27.2     2.40         57.4    0.65          3.23      met
fs_cold_low  16.5     2.33         66.2    0.49          3.34      met
ff_hot_high  29.3     4.42         54.1    0.65          5.67      met
fs_hot_high  27.4     3.94         59.6    0.27          4.48      met
ff_hot_low   26.2     3.85         55.9    0.66          5.08      met
===========  =======  ===========  ======  ============  ========  ======

Every point meets the target of at least 60° of phase margin, or at most 3 dB of peaking with the bandwidth above 2.5 MHz. Most meet it by the second rule, with 54° to 66° of margin and at most 0.76 dB of peaking. The unity-gain frequency of the loop is 2 to 4.4 MHz, well under the 43 to 60 MHz that finding 4 planned for. The loop is this slow because the body-driven first stage gives only about a third of a gate's transconductance for its current.

Common-mode loops
~~~~~~~~~~~~~~~~~

``python3 -m coemix.benches.opamp cm`` breaks each common-mode loop in its own copy of the netlist: the input loop at the gate of ``mnz2``, and the output loop at the n-well of ``mfa``. The target is 45° of margin.

===========  =====  =======  ===========  ======  ======
Point        Loop   T0 (dB)  Unity (MHz)  PM (°)  Target
===========  =====  =======  ===========  ======  ======
tt           cmin   28.5     2.736        52.5    met
tt           cmout  32.7     5.580        23.1    missed
ss           cmin   24.8     2.005        55.3    met
ss           cmout  32.6     4.053        32.7    missed
ff           cmin   28.6     3.694        51.2    met
ff           cmout  33.3     7.765        16.3    missed
sf           cmin   22.4     2.438        57.3    met
sf           cmout  35.8     4.988        26.2    missed
fs           cmin   28.6     2.878        49.3    met
fs           cmout  29.7     6.351        26.4    missed
ss_cold_low  cmin   21.6     1.868        56.0    met
ss_cold_low  cmout  27.0     3.519        38.1    missed
sf_cold_low  cmin   19.8     2.011        59.9    met
sf_cold_low  cmout  34.5     4.146        30.6    missed
fs_cold_low  cmin   27.2     2.655        49.3    met
fs_cold_low  cmout  20.9     4.774        40.3    missed
ff_hot_high  cmin   29.3     5.041        48.0    met
ff_hot_high  cmout  37.9     9.594        8.3     missed
fs_hot_high  cmin   27.5     4.487        44.9    missed
fs_hot_high  cmout  46.0     9.370        12.2    missed
ff_hot_low   cmin   27.1     4.081        49.2    met
ff_hot_low   cmout  33.9     8.228        15.7    missed
===========  =====  =======  ===========  ======  ======

The input loop has 45° to 60°, and misses by 0.1° at fs_hot_high. The output loop has only 8° to 40°, a miss (``coemix:opamp:cm_margin``). The transient benches below reach their figures at every point, but they were not read for ringing. Note that the break at a gate leaves the gate's capacitance on the injected side, so the loop side sees slightly less load than it has.

Input common-mode load
~~~~~~~~~~~~~~~~~~~~~~

``python3 -m coemix.benches.opamp cmload`` feeds each virtual ground with the quad's common-mode current, repeated for 60 µs, and reads the last 20 µs. The waveform is one LO period of the core bench at tt, with ideal virtual grounds at 0.27 V and vbody at 0.3 V, written to ``tests/cases/quad_cm_waveform.csv`` by ``python3 -m coemix.benches.opamp waveform``. It runs from 0.37 µA at the zero crossing to 5.08 µA at the peaks, and carries the C-node voltages of the same run. The same waveform is used at every point. The bench prints the largest dip and rise of V± from vref, the lowest V± − V_C and the sources' lowest drain-source voltage (findings 9 and 11).

===========  ========  ========  =========  ===========  ================  ========  ===========  ======
Point        vref (V)  Dip (mV)  Rise (mV)  V±−V_C (mV)  Source V_DS (mV)  4φt (mV)  Supply (µA)  Target
===========  ========  ========  =========  ===========  ================  ========  ===========  ======
tt           0.270     14        36         195          242               103       46.7         met
ss           0.270     27        37         181          238               103       38.6         met
ff           0.270     4         37         204          249               103       58.2         met
sf           0.270     22        33         186          250               103       43.4         met
fs           0.270     10        56         198          240               103       51.2         met
ss_cold_low  0.257     30        38         164          239               94        39.5         met
sf_cold_low  0.257     38        34         156          242               94        40.1         met
fs_cold_low  0.257     9         58         186          239               94        51.6         met
ff_hot_high  0.284     90        135        133          167               123       69.7         met
fs_hot_high  0.284     78        119        145          169               123       65.8         met
ff_hot_low   0.257     1         66         194          216               123       65.8         met
===========  ========  ========  =========  ===========  ================  ========  ===========  ======

V± stays at least 4φt above the C node at every point, and by 133 mV at ff, 85 °C, 0.63 V, the closest. The largest dip is 90 mV there, where the sources turn down only with the sinks' help.

Two tones
~~~~~~~~~

``python3 -m coemix.benches.opamp twotone`` drives two differential currents at 1.95 and 2.05 MHz into V± on top of the quad's mean current, sized for 90 mV on each line of out_p − out_n (the block's gain of 0.9 on 0.2 Vp), and takes the lines at 1.85 and 2.15 MHz from a 20 µs window after 10 µs of settling.

===========  =========  =============  =============  =============  ======
Point        Tone (mV)  1.85 MHz (µV)  2.15 MHz (µV)  Products (dB)  Target
===========  =========  =============  =============  =============  ======
tt           85.3       91.3           103.5          58.3           met
ss           90.6       214.1          236.6          51.6           met
ff           74.5       34.8           39.9           65.4           met
sf           88.1       114.3          132.3          56.5           met
fs           82.0       77.0           85.4           59.6           met
ss_cold_low  81.2       196.3          216.9          51.4           met
sf_cold_low  86.7       164.5          187.6          53.3           met
fs_cold_low  65.8       96.4           102.8          56.1           met
ff_hot_high  70.9       532.0          615.1          41.2           met
fs_hot_high  81.2       468.9          538.8          43.6           met
ff_hot_low   73.2       44.9           51.7           63.0           met
===========  =========  =============  =============  =============  ======

The products stay at least 41.2 dB under the tones at every point, so this target is met. With ``--waveform`` the same tones run over the quad's common-mode waveform in place of its mean:

===========  =========  =============  =============  =============  ======
Point        Tone (mV)  1.85 MHz (µV)  2.15 MHz (µV)  Products (dB)  Target
===========  =========  =============  =============  =============  ======
tt           87.8       2282.6         2971.2         29.4           missed
ss           94.8       2922.7         4532.0         26.4           missed
ff           75.4       988.6          1216.3         35.8           missed
sf           90.9       2425.4         3435.8         28.4           missed
fs           83.3       919.6          1567.2         34.5           missed
ss_cold_low  85.5       2909.5         4760.1         25.0           missed
sf_cold_low  90.5       2539.9         4428.4         26.1           missed
fs_cold_low  68.3       1969.8         2536.2         28.6           missed
ff_hot_high  71.6       1101.0         1291.8         34.9           missed
fs_hot_high  82.0       389.7          1283.5         36.0           missed
ff_hot_low   73.5       191.7          446.1          44.3           met
===========  =========  =============  =============  =============  ======

Over the waveform the products rise to 25 to 36 dB under the tones at all but one point. The common-mode current moves V± and the sources at 100 kHz, so the loop gain at 2 MHz, which is only about 1.5 to 2, is modulated at 100 kHz. That puts sidebands of each tone exactly on 2 MHz ± 150 kHz. In a trial run that is not kept as a bench, coemix_core with ideal virtual grounds moved by the same waveform kept 36.9 dB at tt, so the op-amp, not the quad, makes these products. In another trial, the first stage's replica on the input wells (``mpra``/``mprb``) did 5 to 15 dB better at tt, ss and fs than a replica on vref, and 0.7 dB worse at sf. This is the block's largest open risk. A trial run of the whole signal path (coemix_core, R_F, C_F and this op-amp with the LO running, not kept as a bench) gave 29.6 dB at tt, 24.5 dB at ss and 27.2 dB at fs, against 36.9 dB for the core alone at tt. It is listed as ``coemix:opamp:products_with_waveform``, and the remedy is more loop gain at 2 MHz.

Offset
~~~~~~

``python3 -m coemix.benches.opamp offset --point tt`` runs 40 mismatch samples (seeds 1 to 40, the kit's tt corner with its mismatch switch on) with V± loaded by the quad's mean current, and reads out_p − out_n. It also sums the current of the sources less the sinks into each virtual ground and multiplies their difference by the sample's own R_F, which is the sources' share (finding 12). With ``--size NAMES=W,L`` (repeatable) the op and offset benches run a copy of the op-amp whose named devices have their width and length multiplied, for trials of the sizes (doc/signal_path.rst).

=====  =======  =================  ==================  =================  ==================  ==============
Point  Samples  Offset mean (mV)   Offset sigma (mV)   Sources mean (mV)  Sources sigma (mV)  Target (mV)
=====  =======  =================  ==================  =================  ==================  ==============
tt     40       2.53               23.82               1.85               14.15               5 each
=====  =======  =================  ==================  =================  ==================  ==============

Both miss their 5 mV shares. The sources have 100 µm² each with 20 kΩ of degeneration, where finding 12 estimated about 300 µm². The rest, about 19 mV, is the body-driven input's offset, which is its threshold mismatch divided by n − 1, about three times that of a gate input. They are listed as ``coemix:opamp:offset`` and ``coemix:opamp:source_offset``.

Cross-checks
------------

``python3 -m coemix.benches.opamp check --point tt`` compares one figure of each kind with a hand value or a second simulation, and exits non-zero if one differs by more than its tolerance. The run of this issue gave:

==============================================================================================  ========  =========  =========  =======
Check                                                                                           Measured  Reference  Tolerance  Result
==============================================================================================  ========  =========  =========  =======
Closed-loop bandwidth (MHz), against the one predicted from the broken loop's T and R_F, C_F    3.570     3.511      20 %       agrees
Output shift from msa made 1 % wider (mV), against I·ΔW/W/(1 + g_m R_d)·R_F by hand             2.981     3.193      30 %       agrees
Sources' share of that shift (mV), against the output shift                                     3.062     2.981      20 %       agrees
Products' fall against the tones for half the tones (dB), against 12.04 dB of a third order     12.549    12.041     25 %       agrees
Supply current under the waveform (µA), against the quiescent current plus the waveform's mean  46.722    46.715     5 %        agrees
==============================================================================================  ========  =========  =========  =======

R_F measured 299.9 kΩ and C_F 117.0 fF in the same run. The common-mode loops' figures and the lowest V± − V_C are not compared with a second method.

What is open
------------

The op-amp's rows in ``signoff/pending`` hold every miss with its best value: the headroom of the devices named above, the output common-mode loop's margin, the products over the quad's waveform, the offset of the op-amp and of its sources, and the op-amp's layout, which comes with the block. The output common mode sits between 0.284 and 0.341 V, within 56 mV of VDD/2 at every point.
