ueno_vref
=========

Design
------

The output of the reference is formed by the stack Mn3 to Mn7 of the complete Ueno circuit, as
given in Section 2.4 of "Metaheuristic algorithms for the design and optimisation of voltage
reference sources". One current IM is pushed into d3, d5 and VREF, so Mn3, Mn5 and Mn7 carry IM,
Mn6 carries 2 IM and Mn4 carries 3 IM. VREF is the sum of the gate-source differences of the stack.

.. math::

   V_{REF} = V_{gs4} - V_{gs3} + V_{gs6} - V_{gs5} + V_{gs7}

All five devices are sky130_fd_pr__nfet_01v8 with their bulk on VSS, and they share one channel
length Lv. Mn3 to Mn6 are built from units of one width Wv. Mn3 and Mn5 have M35 units each, Mn4
and Mn6 have M46 units each, and Mn7 is a single unit of width W7. Both counts are even, so the
row of 29 units can be placed point-symmetric. The sizes are kept in
``circuits/ueno_vref/sized.toml``.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Current
     - W (um)
     - L (um)
     - Units
   * - Mn3
     - d3
     - d3
     - d4
     - IM
     - 8.0
     - 6.0
     - 12
   * - Mn4
     - d4
     - d3
     - VSS
     - 3 IM
     - 8.0
     - 6.0
     - 2
   * - Mn5
     - d5
     - d5
     - d6
     - IM
     - 8.0
     - 6.0
     - 12
   * - Mn6
     - d6
     - d5
     - d4
     - 2 IM
     - 8.0
     - 6.0
     - 2
   * - Mn7
     - VREF
     - VREF
     - d6
     - IM
     - 1.09
     - 6.0
     - 1

Wide units keep Mn3 to Mn6 at a low current density, and a moderate length keeps the row short.
Mn7 is left narrow because its W/L divides the ratio that sets the PTAT term, and W7 trims that
ratio finely where the unit counts can only change it in steps.

Stack cell
----------

The cell ``ueno_vref_stack`` holds the 29 units in one row, in a point-symmetric interdigitated
order with Mn7 in the middle and a dummy of the Mn3 size at each end, inside a closed p-tap ring.
Gates are joined to met2 tracks above the row and sources and drains to tracks below it. Nets
that appear on both sides are joined by met1 bars at the left end, and both VSS tracks drop onto
the ring. The dummies have gate, source and drain on VSS. The layout and the netlist
``views/ueno_vref_stack.spice`` are both generated from ``sized.toml``, by ``make layout`` and
``make netlist``. At commit 09ae985, ``signoff run signoff/ueno_vref.toml`` passed drc, lvs
and pex on the cell and gave ``ueno_vref_stack.area_um2`` = 3706.2 um2.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - d3
     - drain and gate of Mn3, gate of Mn4
   * - d4
     - source of Mn3, drain of Mn4, source of Mn6
   * - d5
     - drain and gate of Mn5, gate of Mn6
   * - d6
     - source of Mn5, drain of Mn6, source of Mn7
   * - VREF
     - drain and gate of Mn7
   * - VSS
     - source of Mn4, the dummies and the p-tap ring

Hand calculation
----------------

In weak inversion, equation (31) of Section 2.4 reduces the stack to one gate-source voltage and a
PTAT term, with S the number of units times W/L.

.. math::

   V_{REF} = V_{gs4} + n U_T \ln\frac{2 S_3 S_5}{S_6 S_7}

We take IM = 100 nA, T2 = 27 C, UT = 25.9 mV and n = 1.4. The sizes above give S3 = S5 = 16,
S6 = 2.67 and S7 = 0.182, so the ratio 2 S3 S5 / (S6 S7) = 2 M35² Wv / (M46 W7) is 1057 and its
logarithm is 6.96. The PTAT term is then n UT ln(1057) = 252 mV at 27 C, and its slope is
n (k/q) ln(1057) = 0.84 mV/K.

This slope must cancel the CTAT slope of Vgs4. Equation (22) of Section 2.2 gives that slope as
(KT + Vgs4 - VTH - VOFF) / T2. The model bin that holds the 8 um by 6 um unit gives KT = kt1 =
-0.311 V and VOFF = voff = -0.109 V, and the operating point of the deck below gives Vgs4 - VTH =
-23 mV for Mn4 at 3 IM, so Vgs4 falls by 0.75 mV/K. The deck finds a steeper fall
(``vgs4_slope_uvk``), since equation (22) is a first-order model that leaves out, among other
terms, the temperature dependence of the current factor I0. Against that value the PTAT slope
cancels to within 1 %, and W7 was trimmed with the deck to the width in the table.

VREF follows as Vgs4 + 252 mV = 0.76 V. The design target of 0.6 V cannot be met with a flat TC.
By equation (37), VREF at zero slope is VTH(T2) - KT, which is 0.84 V for these units and is set
by the technology rather than by the sizes.

Check in ngspice
----------------

The deck ``benches/stack_ideal.sp`` holds the five kit instances with the sizes above, at tt, fed
by ideal current sources of IM = 100 nA into d3, d5 and VREF. IM is held constant over
temperature, because the self-biased source that sets it in the reference is not built yet, and
the full reference has not been simulated. The deck runs an operating point at 27 C and a DC sweep
of temperature from -40 to 125 C in 5 C steps. TC follows the box method with the mean of VREF
over the sweep in the denominator. The figures below were printed by ngspice 45 when the deck was
run from the repository root at commit 09ae985.

.. code-block:: sh

   ngspice -b benches/stack_ideal.sp

.. list-table::
   :header-rows: 1

   * - Name
     - Value
     - Unit
     - Meaning
   * - ``vref_27``
     - 0.8141
     - V
     - VREF at 27 C
   * - ``vref_mean``
     - 0.8155
     - V
     - mean of VREF over the sweep
   * - ``tc_ppm``
     - 29.8
     - ppm/C
     - box TC over the sweep
   * - ``vref_slope_uvk``
     - -0.6
     - uV/K
     - mean slope of VREF from -40 to 125 C
   * - ``vgs4_27``
     - 0.5062
     - V
     - Vgs4 at 27 C
   * - ``vth4_27``
     - 0.5293
     - V
     - threshold of Mn4 at 27 C
   * - ``vgs4_slope_uvk``
     - -836
     - uV/K
     - slope of Vgs4 between 25 and 30 C
   * - ``gm_id_mn4``
     - 22.9
     - 1/V
     - gm/Id of Mn4 at 27 C
   * - ``gm_id_mn7``
     - 19.0
     - 1/V
     - gm/Id of Mn7 at 27 C

The TC is half of the 60 ppm/C limit. VREF ends the sweep where it started, so what remains is
curvature, which the slope balance at 27 C cannot remove. In full weak inversion gm/Id would be
1/(n UT) = 27.6 /V. Mn4 sits near the edge of weak inversion, and Mn7, which carries IM in a narrow
unit, is in moderate inversion. The hand calculation treats Mn7 as a weak-inversion device, which
is one reason why the deck places VREF above the hand figure.

The same deck also sweeps with IM proportional to absolute temperature and equal to 100 nA at
27 C. TC then rises to 256.5 ppm/C (``tc_ppm_im_ptat``) and VREF climbs by 210 uV/K
(``vref_slope_uvk_im_ptat``). The TC of the reference therefore depends on how the IM of the
self-biased source varies with temperature, and W7 has to be set again once that source is built.

Fault mn4_w_halved
------------------

The fault halves W of Mn4 alone, to units of 4 um, which stay inside the model bins. In the hand
calculation this halves S4 in equation (35) and raises VREF by n UT ln 2, which adds
n (k/q) ln 2 = 84 uV/K to its slope, or 14 mV over the 165 C of the sweep. The same deck runs the sweep
again with W of Mn4 at half of Wv.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Deck
   * - slope added to VREF (``shift_uvk_mn4_half``)
     - 84 uV/K
     - 64.0 uV/K
   * - mean slope of VREF (``vref_slope_uvk_mn4_half``)
     - 84 uV/K
     - 63.4 uV/K
   * - box TC (``tc_ppm_mn4_half``)
     -
     - 83.8 ppm/C

The test ``tests/test_stack_ideal.py`` runs the deck in pytest. It recomputes the box TC from
the sweep that the deck writes and holds the shift within half and one and a half times the hand
figure. The deck finds about three quarters of the estimate. The estimate leaves out that the threshold of
the kit model and its temperature coefficient depend on W, and a 4 um unit falls in a different
model bin from an 8 um unit. With the fault, the TC of the stack lies above the 60 ppm/C limit of
``spec:tc``.

Conditions for the parts still to be built
------------------------------------------

Two cases found by reading the plan bind the current source, the start-up branch and their
benches. Neither has been simulated, since the whole block is not built yet, and each stands as a
row of ``signoff/pending`` until a bench shows it met.

The first concerns offset. The amplifier holds ``g1`` and ``d2`` equal, and the cascodes Mn8 and Mn9
sit between those nodes and the mirrors. A few millivolts of mismatch in Mn8 and Mn9 or in the
input pair can then only be absorbed by the output resistance of Mp2 and Mn9, which moves the
drain of Mp2 by most of a volt. At 1.4 V that drives Mp2 into triode for one sign of the offset,
and VREF then follows the supply. The current source must therefore keep Mp2 saturated at 1.4 V
with the offset of the mismatch samples, and the line bench is also run on those samples. Removing
Mn8 and Mn9, so that the amplifier equalises the mirror drains, is the first fix to try.

The second concerns the low end of the supply. At 1.4 V the pull-up Ms1 has roughly a fifth of the
overdrive that it has at 1.8 V, so the start-up may release the loop late or not at all. The
benches ``startup`` and ``dcstart`` therefore run with final supplies of 1.4, 1.8 and 2.0 V, at
every corner and at -40, 27 and 125 C, against the same limits, and ``dcstart`` judges every point
of its sweep above 1.4 V and not only the last.
