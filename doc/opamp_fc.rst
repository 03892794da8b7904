Folded-cascode op-amp (opamp_fc)
================================

opamp_fc is the folded-cascode option of the op-amp, a drop-in for opamp with the same ports, symbol pins and bias current. Its first stage is a folded cascode. The NMOS input pair M1, M2 on the tail M5 folds into the PMOS sources M9, M10, whose currents pass through the PMOS cascodes M11, M12 into an NMOS low-voltage cascode mirror (M13 to M16), which turns the stage single-ended into n1. The second stage, Rz, Cc and the 2 pF load are those of opamp (doc/opamp.rst), and the two op-amps share that code and their testbenches. The gates of the folding sources (pb), the PMOS cascodes (pc) and the NMOS cascodes (nc) are biased inside the block from IBIAS, so no port is added. The block is specified by signoff/opamp_fc.limits.toml, the op-amp's corners and rows, and signoff/opamp_fc.toml adds opamp's own rows over the IBIAS range and the operating window.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP
     - input
     - non-inverting input (M2 gate)
   * - INN
     - input
     - inverting input (M1 gate, diode side of the mirror)
   * - OUT
     - output
     - output, drives 2 pF
   * - IBIAS
     - input
     - bias current of 10 uA sunk into the diode M8 (7.5 to 13 uA allowed)
   * - VDD
     - supply
     - 1.14 to 1.26 V
   * - VSS
     - supply
     - ground and substrate

Devices
-------

Every NMOS body is on VSS and every PMOS body on VDD. A device split into units is drawn as that many instances with the width given, and the schematic repeats the instance. The hand point is designs/opamp_fc.hand.toml and the sized point designs/opamp_fc.toml. Widths and lengths are in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Hand point W/L, fingers x units
     - Sized point W/L, fingers x units
     - Role
   * - M1, M2
     - sg13_lv_nmos
     - 4.89/1, 1 x 2
     - 15.91/1.2, 1 x 2
     - input pair, common-centroid
   * - M5
     - sg13_lv_nmos
     - 3.06/3, 1 x 1
     - 2.1/1.7, 1 x 1
     - tail
   * - M9, M10
     - sg13_lv_pmos
     - 11.62/2, 1 x 3
     - 5.64/1.95, 1 x 3
     - folding sources
   * - M11, M12
     - sg13_lv_pmos
     - 18.86/0.5, 1 x 1
     - 9.68/0.23, 1 x 1
     - PMOS cascodes
   * - M13, M14
     - sg13_lv_nmos
     - 3.6/0.5, 1 x 1
     - 15.29/0.27, 1 x 1
     - NMOS cascodes
   * - M15, M16
     - sg13_lv_nmos
     - 1.76/2, 1 x 2
     - 2.01/3, 1 x 2
     - mirror, bottom devices
   * - M17
     - sg13_lv_nmos
     - 3.06/3, 1 x 1
     - 2.1/1.7, 1 x 1
     - sink into the pb diode, as M8
   * - M18
     - sg13_lv_pmos
     - 11.62/2, 1 x 2
     - 5.64/1.95, 1 x 2
     - pb diode, two units of M9's geometry
   * - M19
     - sg13_lv_nmos
     - 3.06/3, 1 x 1
     - 2.1/1.7, 1 x 1
     - sink into the pc diode, as M8
   * - M20
     - sg13_lv_pmos
     - 3.38/2, 1 x 1
     - 3.4/1.7, 1 x 1
     - pc diode
   * - M21
     - sg13_lv_nmos
     - 0.37/2, 1 x 1
     - 0.65/1.75, 1 x 1
     - nc diode
   * - M22
     - sg13_lv_pmos
     - 11.62/2, 1 x 1
     - 5.64/1.95, 1 x 1
     - source into the nc diode, one unit of M9's geometry
   * - M6
     - sg13_lv_pmos
     - 15.68/0.5, 4 x 1
     - 6.76/0.18, 4 x 1
     - second stage
   * - M7
     - sg13_lv_nmos
     - 12.24/3, 4 x 1
     - 8.4/1.7, 4 x 1
     - second-stage load, fingers of M8's width
   * - M8
     - sg13_lv_nmos
     - 3.06/3, 1 x 1
     - 2.1/1.7, 1 x 1
     - bias diode on IBIAS
   * - Rz
     - rppd
     - 0.5/23.7 (12.32 kohm)
     - 0.5/22.7 (11.80 kohm)
     - nulling resistor
   * - Cc
     - cap_cmim
     - 24.3/24.3 (0.89 pF)
     - 21.2/21.2 (0.67 pF)
     - Miller capacitor

Bias network
------------

IBIAS enters the diode M8, whose gate drives the tail M5, the second-stage load M7 and the two NMOS bias sinks M17 and M19, each drawn as M8 and carrying IBIAS. M17 feeds the PMOS diode M18 (two units of the folding sources' geometry), so each folding source, three units of that geometry, carries 1.5 IBIAS. M19 feeds the PMOS diode M20, drawn narrower and longer than the cascodes, whose gate pc sits a saturation voltage of a folding source below the cascodes' own VSG. M22, one unit of the folding sources' geometry, feeds the NMOS diode M21 with 0.5 IBIAS, and its gate nc places the mirror's bottom devices just in saturation. At 10 uA the block draws 10 uA in M8, 30 uA in the folding sources, 25 uA in the bias branches and the second-stage current in M7.

Hand point
----------

The hand point is written by ``klasize size opamp_fc --hand`` (``make size-hand-fc``) from the kit tables at tt, as for opamp: each device by its length, gm/ID and drain current, Cc for a GBW of 13 MHz at the slowest point and Rz at pole-zero cancellation. The pair runs at gm/ID 22 and 1 um, the folding sources at gm/ID 12 and 2 um, the PMOS cascodes at 18 and the NMOS cascodes at 16, both at 0.5 um, and the mirror's bottom devices at gm/ID 10 and 2 um. M20 and M21 run at gm/ID 5 and 2 um, so that their gates sit an overdrive below the cascodes'. The second stage is four fingers of M8's width (40 uA) and M6 at gm/ID 10.

The equation model of doc/opamp.rst is kept for the second stage, Rz and Cc. The first stage's gain is gm1 times the output resistance at n1, the PMOS cascode's gm/gds times the folding source's and the pair's output resistance in parallel, against the NMOS cascode's gm/gds times its bottom device's. C1 is the gate of M6 with the drains of M12 and M14. Two poles are added to the loop: the folding node, gm12 + gmb12 over the drains of M2 and M10 and the source node of M12, and the mirror's diode node with its doublet, as for opamp. The slew is the lesser of the tail and folding currents over Cc, the noise adds the folding sources and the mirror's bottom devices, each referred to the input by its gm over gm1, and the offset adds their threshold and current-factor terms in the same way. On paper the device grids give neither gmb nor the source node's capacitance, so 0.17 gm and 0.87 cgg stand in, the shares read from M12 of the hand point at tt.

Headroom is part of the model. At every point, IBIAS of 7.5 to 13 uA and both ends of the window, each device other than the diodes and the tail must keep VDS at least 2 ID/gm less 25 mV. The paper operating point gives VDS from its node voltages, and the dc testbench prints the same figure for every such device from its node voltages and its ID and gm, so the sizer holds both. The tail M5 is left out. At the low end of the window at ss_hot its drain sits within 0.2 V of VSS on every design that the model reached, as in the Miller op-amp, and the loop and dc testbenches judge what that costs. The 25 mV is allowed because the diode-side NMOS cascode M13 and the mirror device M15 beneath it share the gate voltage of M15. No candidate of 176 in either seed of a study with no allowance, and no point that the model's own search found, kept both at 2 ID/gm at ff_hot, 7.5 uA and 150 mV above VDD/2, where the best simulated candidate left M13 20 mV short of 2 ID/gm (a VDS of 84 mV, where PSP's own saturation voltage is 153 mV).

The hand point's headroom budget on paper, the least margin of each device over the seven points, the three currents and the three inputs:

.. list-table::
   :header-rows: 1

   * - Device
     - VDS (mV)
     - 2 ID/gm (mV)
     - Margin (mV)
     - At
   * - M1
     - 332
     - 129
     - 203
     - ff_hot, 13 uA, +150 mV
   * - M2
     - 332
     - 129
     - 203
     - ff_hot, 13 uA, +150 mV
   * - M9
     - 164
     - 131
     - 33
     - ss_cold, 7.5 uA, -150 mV
   * - M10
     - 164
     - 131
     - 33
     - ss_cold, 7.5 uA, -150 mV
   * - M11
     - 347
     - 158
     - 189
     - ss_hot, 13 uA, -150 mV
   * - M12
     - 159
     - 159
     - 0
     - ff_hot, 13 uA, -150 mV
   * - M13
     - 109
     - 319
     - -210
     - ff_hot, 13 uA, +150 mV
   * - M14
     - 223
     - 228
     - -4
     - ss_hot, 13 uA, +150 mV
   * - M15
     - 274
     - 317
     - -43
     - ff_hot, 13 uA, -150 mV
   * - M16
     - 274
     - 317
     - -43
     - ff_hot, 13 uA, -150 mV
   * - M17
     - 626
     - 387
     - 239
     - ss_hot, 13 uA, -150 mV
   * - M19
     - 319
     - 399
     - -81
     - ss_hot, 13 uA, -150 mV
   * - M22
     - 322
     - 228
     - 95
     - ss_hot, 13 uA, -150 mV
   * - M6
     - 420
     - 269
     - 151
     - ss_hot, 13 uA, +150 mV
   * - M7
     - 420
     - 385
     - 35
     - ss_hot, 13 uA, -150 mV
   * - M5
     - 178
     - 495
     - -317
     - ss_hot, 13 uA, -150 mV

On paper the hand point misses the offset model (2.75 mV against 1.6 mV) and the headroom of M13, M15, M16 and M19, and holds the rest, with 73.1 dB of gain at its worst (``klasize budget opamp_fc --design designs/opamp_fc.hand.toml``, at IBIAS of 9, 10 and 12 uA). With the dummies of the layout its drawn area is 1241 um2, and it draws at 79.75 x 39.29 um (3133 um2).

Sized point
-----------

The sized point in designs/opamp_fc.toml is the result of ``make size-fc`` (``klasize size opamp_fc --trials 800 --batch 16 --seed 1``, which is ``--search model --window 150``), the model-led search and budget of opamp, from an empty journal on the tree of commit c43ec2f. It holds the op-amp's binding rows at the seven points, at IBIAS of 7.5, 10 and 13 uA and with the input at VDD/2 and 150 mV below and above it, on the schematic, with 1 dB of gain and 3 degrees of phase margin kept for extraction. It also holds gain_high at 66 dB plus the 1 dB, the offset model at 1.6 mV, the headroom of every device and the floorplan estimate. The objective is the drawn area. The two seeds ran side by side with four workers each and took about 107 minutes, and the command then read both journals and wrote the report.

Of the 800 candidates of seed 1, 509 met every constraint and none had a failed simulation. The least feasible drawn area is 946.5 um2 (candidate 642), which is also the candidate taken. Seed 2 reached 939.8 um2 (candidate 690), so the two are 0.72 percent apart and the report ends in CONVERGENCE PASS. The search counted the dummies of the pair, the folding sources and the mirror. The dummies at the ends of the two cascode pairs were drawn after it, and they bring the drawn area of the sized point to 993.2 um2. The search space now starts the fingers of M9 and M15 at 1.54 and 1.08 um, the least that the layout can route, and the sized point lies inside it.

Five constraints bind on the sized point, each within 0.5 percent of its bound after the kept margins: gain_high at ff_hot, 13 uA and 150 mV above VDD/2, the phase margin at ss_bcs, 7.5 uA and 150 mV above, the offset model at ff_hot, 7.5 uA and 150 mV below, and the headroom, with 1.5 mV to spare at ff_cold, 7.5 uA and 150 mV below. The supply current keeps 4 percent of room at ff_cold and 13 uA, and GBW 46 percent. The devices are in the table above.

On paper the sized point keeps the following headroom, the least margin of each device over the seven points, the three currents and the three inputs. The three devices below zero stay within the 25 mV allowed.

.. list-table::
   :header-rows: 1

   * - Device
     - VDS (mV)
     - 2 ID/gm (mV)
     - Margin (mV)
     - At
   * - M1
     - 261
     - 102
     - 159
     - ff_hot, 13 uA, +150 mV
   * - M2
     - 261
     - 102
     - 159
     - ff_hot, 13 uA, +150 mV
   * - M9
     - 177
     - 200
     - -23
     - ss_cold, 10 uA, -150 mV
   * - M10
     - 177
     - 200
     - -23
     - ss_cold, 10 uA, -150 mV
   * - M11
     - 339
     - 149
     - 190
     - ss_hot, 13 uA, -150 mV
   * - M12
     - 163
     - 152
     - 11
     - ff_hot, 13 uA, -150 mV
   * - M13
     - 87
     - 104
     - -17
     - ff_hot, 7.5 uA, +150 mV
   * - M14
     - 211
     - 106
     - 105
     - ss_hot, 13 uA, +150 mV
   * - M15
     - 326
     - 347
     - -21
     - ff_hot, 13 uA, -150 mV
   * - M16
     - 326
     - 347
     - -21
     - ff_hot, 13 uA, -150 mV
   * - M17
     - 542
     - 356
     - 186
     - ss_hot, 13 uA, -150 mV
   * - M19
     - 355
     - 356
     - -1
     - ss_hot, 13 uA, -150 mV
   * - M22
     - 500
     - 299
     - 200
     - ss_hot, 13 uA, -150 mV
   * - M6
     - 420
     - 250
     - 170
     - ss_hot, 13 uA, +150 mV
   * - M7
     - 420
     - 354
     - 66
     - ss_hot, 13 uA, -150 mV
   * - M5
     - 253
     - 383
     - -130
     - ss_hot, 13 uA, -150 mV

Layout
------

layout/opamp_fc.py places the kit's SG13_dev PCells from designs/opamp_fc.toml on the helpers of layout/common.py and is run by ``make layouts``. Two NMOS rows share one ptap ring. The bias row holds M5, M8, M17, M19 and M7 with their gates on the IBIAS bar. Above it stand the input pair, drawn M1 M2 M2 M1, the mirror's bottom devices, drawn M15 M16 M16 M15, and the NMOS cascodes M13 M14, each between two shorted dummies, with M21 beside the cascodes. The PMOS devices sit in one NWell with an ntap ring above. Its top row holds the folding sources, drawn M9 M10 M10 M9 M9 M10 between two shorted dummies, then M18, M22, M20 and the cascodes M11 M12 between two shorted dummies. M6 stands below the top row in the same well. Rz and Cc are placed to the right of both wells, and Cc is reached as in opamp, by a via stack from Metal3 to its Metal5 plate (OUT) and a TopMetal1 tab from the Rz stack to its top plate (nz). The nets between the rows run in Metal3 lanes with Metal4 jogs, whose order the script chooses and checks before it writes the GDS. A ptap guard ring on VSS surrounds the block, and every port is a labelled pin in the top cell.

.. image:: opamp_fc_layout.png
   :alt: layout of the folded-cascode op-amp on the sized point

The picture is written by ``make picture`` from build/gds/opamp_fc.gds. On the sized point the bounding box is 79.10 x 39.68 um (3139 um2), about half of the 6000 um2 row, and extraction adds 131.4 fF of wiring capacitance. The tall pair and NMOS cascodes set the height of the NMOS rows, so the space above the short mirror devices is left empty. The floorplan estimate that the sizer holds follows the script and gives the box of the sized and hand points to within 0.1 percent and of 25 other drawn designs to within 3.5 percent (tests/test_floorplan.py). The script stops with an error that names the device when a design cannot be drawn, for example a finger of M9 under 1.54 um, where the three drain tracks under the top of the well need the strip. One of the 25 sampled designs of tests/cases/opamp_fc_boxes.toml finds no order of its lanes and is listed in signoff/pending.

``klasize rules`` passes on the layout (lu_b, wide_metal_space and guard_ring). The dummies are shorted devices that the schematic does not contain, as in opamp.

Results
-------

The table gives every row of the sized point at every corner after extraction ("rc"), from ``signoff run signoff/opamp_fc.toml`` on the tree of commit c0af6a5, which ended in SIGNOFF PASS. The offset sigma is taken over 40 Monte Carlo samples at tt. Rows gain_high, slew, psrr and noise are stretch rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain (dB)
     - at least 56
     - 75.15
     - 72.00
     - 76.89
     - 69.27
   * - gbw (MHz)
     - at least 10
     - 31.39
     - 20.96
     - 43.36
     - 22.15
   * - pm (deg)
     - at least 60
     - 73.3
     - 77.8
     - 67.2
     - 65.6
   * - idd (uA)
     - at most 150
     - 107.7
     - 105.4
     - 110.8
     - 108.7
   * - offset_sigma (mV)
     - at most 2
     - 1.576
     -
     -
     -
   * - area (um2)
     - at most 6000
     - 3139
     -
     -
     -
   * - gain_high (dB), stretch
     - at least 66
     - 75.15
     - 72.00
     - 76.89
     - 69.27
   * - slew (V/us), stretch
     - at least 5
     - 11.91
     - 10.76
     - 13.04
     - 12.11
   * - psrr (dB), stretch
     - at least 60
     - 51.39
     - 48.17
     - 53.83
     - 50.37
   * - noise (nV/rtHz), stretch
     - at most 40
     - 27.02
     - 37.13
     - 20.38
     - 36.50

gain_high is met after extraction at every corner, at 69.27 dB at ff_hot, and 66.98 dB at its worst over the IBIAS range and the window (ff_hot, 13 uA, 150 mV above VDD/2). slew and noise are met as well. psrr is missed at every corner, 48.17 dB at ss_hot, and is listed in signoff/pending. The study holds none of the four.

The project's rows over the IBIAS range and the window were met in the same run. Each cell gives the worst value at that corner over IBIAS of 7.5 to 13 uA and the input at VDD/2 and 150 mV below and above it.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain (dB)
     - 73.77
     - 69.72
     - 76.07
     - 66.98
   * - gbw (MHz)
     - 21.26
     - 14.54
     - 29.32
     - 16.42
   * - pm (deg)
     - 70.7
     - 74.9
     - 63.4
     - 62.5
   * - idd (uA)
     - 139.8
     - 136.7
     - 143.7
     - 140.6

The worst values lie at the ends of the IBIAS range, gain and supply current at 13 uA and 150 mV above VDD/2 and GBW at 7.5 uA and 150 mV below. The least margins are 10.98 dB of gain, 4.54 MHz of GBW (ss_hot), 2.50 degrees of phase margin (ff_hot, 7.5 uA, 150 mV above) and 6.3 uA of supply current (ff_cold). At the crossings the phase margin falls to 61.05 degrees at ff_wcs (doc/crossings.rst).

Faults
~~~~~~

The faults check of the same run plants each fault in a copy of the project, builds it and judges the row named in the configuration.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - Figure
   * - rz_short
     - tests/faults/opamp_fc_rz_short.patch, a Metal2 strap across Rz and both ends of XRZ on n1
     - spec:pm
     - 19.86 deg at ff_cold
   * - cc_half
     - tests/faults/opamp_fc_cc_half.patch, Cc of 21.2 x 10.6 um in the design file
     - spec:pm
     - 37.77 deg at ff_hot
   * - guard_ring_gap
     - tests/faults/guard_ring_gap.patch (shared with opamp), the guard ring of layout/common.py without its right side
     - ``klasize rules``
     - guard_ring: a 38.06 um gap in the right side

Offset over 500 samples
~~~~~~~~~~~~~~~~~~~~~~~

``make mc500`` runs the dc testbench on the extracted netlist at tt and 10 uA over 500 mismatch samples, as for opamp. On the tree of commit 04b11df, with the layout of this section, it gave a sigma of 1.517 mV against 1.468 mV from the offset model, a ratio of 0.968, and passed its bounds of 1.8 mV and 5 percent (doc/crossings.rst). The 40 samples of the sign-off run give 1.576 mV. Before the dummies of the cascodes were drawn, they gave 1.519 mV. The circuit is the same, and the change is within the 11 percent standard error of a 40-sample sigma, because the extracted netlist lists more devices and the seeded draw falls on them in another order.

Model agreement
---------------

``klasize check-model opamp_fc`` (``make check-model-fc``) on the tree of commit e68d970 ended in CHECK-MODEL PASS at every locked corner on both points, with these ratios of model over ngspice:

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - GBW
     - p2
     - z
     - pz
   * - sized
     - tt
     - 1.013
     - 0.980
     - 1.003
     - 0.982 (eigen)
   * - sized
     - ss_hot
     - 1.026
     - 0.976
     - 1.002
     - 0.982 (eigen)
   * - sized
     - ff_cold
     - 1.058
     - 0.983
     - 1.004
     - 0.982 (eigen)
   * - sized
     - ff_hot
     - 1.239
     - 0.986
     - 1.002
     - 0.982 (eigen)
   * - hand
     - tt
     - 0.809
     - 0.993
     - 1.025
     - 0.991 (eigen)
   * - hand
     - ss_hot
     - 0.889
     - 0.999
     - 1.013
     - 0.992 (pz)
   * - hand
     - ff_cold
     - 0.791
     - 0.998
     - 1.027
     - 1.006 (eigen)
   * - hand
     - ff_hot
     - 1.067
     - 1.024
     - 1.029
     - 0.998 (eigen)

ngspice's .pz gives up on the linear copy at most corners of the folded cascode, and the poles then come from the eigenvalues of the copy's nodal matrices (doc/opamp_studies.rst). The model's p2 is the lower of the Miller split and the folding-node pole. tests/cases/opamp_fc_fold_low.toml, with long PMOS cascodes, puts the folding-node pole below the Miller split, and there the model's Miller split alone misses the factor of 1.5 while p2 holds it (tests/test_modelcheck.py).

Hand-over
---------

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - symbol
     - symbols/opamp_fc.sym
     - the pins of symbols/opamp.sym, so the two op-amps are exchanged in a schematic by the cell name
   * - LEF
     - lef/opamp_fc.lef
     - ``make lefs`` (``klasize lef opamp_fc``), held equal to the built one by the sign-off run
   * - macromodel
     - va/opamp_fc.va
     - the model body of va/opamp.va under its own module name
   * - macromodel parameters
     - va/opamp_fc_tt.params, va/opamp_fc_ss_hot.params, va/opamp_fc_ff_cold.params, va/opamp_fc_ff_hot.params and va/opamp_fc_defaults.vams
     - ``klasize va opamp_fc --update``, held to a fresh fit by ``make va``
   * - datasheet
     - doc/datasheet/opamp_fc.md
     - ``klasize datasheet opamp_fc`` from the sign-off run

Each parameter file places the compiled model in the subcircuit opamp_fc with the set fitted at one corner, and the tt set is also the module's default, as for opamp. ``make va`` on commit 41364ff ended in VA PASS for both op-amps. The gain of the opamp_fc model equals the extracted gain at every corner, and its GBW is 0.903 (tt), 0.917 (ss_hot), 0.922 (ff_cold) and 1.019 (ff_hot) times the extracted GBW, inside the 20 percent bound.

Comparison with opamp
---------------------

Both op-amps are sized by the same search for the same specification, the same seven points, IBIAS range and window. The figures below come from the two sign-off runs on the tree of commit c0af6a5, both after extraction and both ending in SIGNOFF PASS: ``signoff run signoff/opamp.toml`` and ``signoff run signoff/opamp_fc.toml``. Each is the worst over the four locked corners, IBIAS of 7.5 to 13 uA and the input at VDD/2 and 150 mV below and above it. The input range is the narrowest over the corners of the datasheets' sweep (25 mV steps at 10 uA on the extracted netlist), and the 500-sample sigma is from ``make mc500``. doc/datasheet/opamp_fc.md sets every row of the two runs side by side.

.. list-table::
   :header-rows: 1

   * - Figure
     - opamp
     - opamp_fc
     - At
   * - drawn area (um2)
     - 391.1
     - 993.2
     -
   * - bounding box (um2)
     - 1959
     - 3139
     -
   * - gain (dB)
     - 57.02
     - 66.98
     - ff_hot, 13 uA, 150 mV above VDD/2
   * - GBW (MHz)
     - 11.95
     - 14.54
     - ss_hot, 7.5 uA, 150 mV below VDD/2
   * - phase margin (deg)
     - 62.95
     - 62.50
     - ff_hot, 7.5 uA (opamp at VDD/2, opamp_fc 150 mV above)
   * - supply current (uA)
     - 79.8
     - 143.7
     - ff_cold, 13 uA, 150 mV above VDD/2
   * - offset sigma, 500 samples (mV)
     - 1.477
     - 1.517
     - tt, 10 uA
   * - slew (V/us)
     - 14.52
     - 10.76
     - ss_hot
   * - psrr (dB)
     - 49.46
     - 48.17
     - ff_hot (opamp), ss_hot (opamp_fc)
   * - noise (nV/rtHz)
     - 42.92
     - 37.13
     - ss_hot
   * - input range (V)
     - 0.370 to 0.770
     - 0.220 to 0.920
     - ss_hot and ff_hot (opamp), ff_hot (opamp_fc)

The folded cascode buys 10 dB of gain at its worst point and meets gain_high after extraction, which opamp misses at every corner. It also meets the noise row, which opamp misses. It pays with 2.5 times the drawn area, 1.6 times the bounding box and 1.8 times the supply current, which comes within 4.2 percent of the 150 uA row at ff_cold and 13 uA. Its input range is 300 mV wider, as the pair's drains sit near VDD; which device ends the range at each end was not examined. Neither op-amp meets the stretch row psrr.
