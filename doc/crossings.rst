Op-amp crossing points
======================

The locked corners of the op-amp move process, supply, temperature and the passives together. Three other combinations, the crossings, are simulated once outside CI on the extracted netlist with the loop and dc testbenches of the sign-off configuration. The optimiser holds the same three points on paper (``CROSSINGS`` in klasize/spec.py), so these runs check that the sized design keeps its margins after layout.

Crossing points
---------------

Each crossing changes one setting of the nearest locked corner and keeps the others. Both ff corners are equally near to ff_wcs. It follows ff_cold, as the optimiser does, and was also run at the supply and temperature of ff_hot (ff_wcs_hot).

.. list-table::
   :header-rows: 1

   * - Point
     - MOS
     - res, cap
     - Temperature (C)
     - VDD (V)
     - Derived from
   * - ss_cold
     - ss
     - wcs
     - -40
     - 1.14
     - ss_hot at -40 C
   * - ss_bcs
     - ss
     - bcs
     - 125
     - 1.14
     - ss_hot with bcs passives
   * - ff_wcs
     - ff
     - wcs
     - -40
     - 1.26
     - ff_cold with wcs passives
   * - ff_wcs_hot
     - ff
     - wcs
     - 125
     - 1.14
     - ff_hot with wcs passives

Results
-------

The sized point with the window (commit f214400) holds every binding row at every crossing, over IBIAS of 7.5 to 13 uA and with the input at VDD/2 and 150 mV below and above it. Each cell gives the worst value at that point over the IBIAS and window settings of the gain, GBW, phase-margin and supply-current rows, and the IBIAS and the input's offset from VDD/2 where it lies. The locked corners and ff_wcs_hot come from a second run of the same configuration with no mismatch samples, so the offset sigma is given at the crossings only, over the 40 samples of the offset_sigma row at 10 uA and VDD/2.

.. list-table::
   :header-rows: 1

   * - Point
     - gain_db
     - gbw_mhz
     - pm_deg
     - idd_ua
     - offset sigma (mV)
   * - bound
     - >= 56
     - >= 10
     - >= 60
     - <= 150
     - <= 2
   * - ss_cold
     - 59.64 (13 uA, +150 mV)
     - 19.50 (7.5 uA, -150 mV)
     - 69.46 (13 uA, +150 mV)
     - 77.75 (13 uA, +150 mV)
     - 1.801
   * - ss_bcs
     - 57.11 (13 uA, -150 mV)
     - 13.55 (7.5 uA, -150 mV)
     - 63.38 (7.5 uA, +0 mV)
     - 77.04 (13 uA, +150 mV)
     - 1.976
   * - ff_wcs
     - 61.23 (13 uA, +150 mV)
     - 29.95 (7.5 uA, -150 mV)
     - 64.50 (13 uA, +150 mV)
     - 79.82 (13 uA, +150 mV)
     - 1.776
   * - tt
     - 59.73 (13 uA, +150 mV)
     - 19.92 (7.5 uA, -150 mV)
     - 70.54 (7.5 uA, -150 mV)
     - 78.52 (13 uA, +150 mV)
     - not run
   * - ss_hot
     - 57.11 (13 uA, -150 mV)
     - 11.95 (7.5 uA, -150 mV)
     - 74.28 (7.5 uA, +0 mV)
     - 77.04 (13 uA, +150 mV)
     - not run
   * - ff_cold
     - 61.23 (13 uA, +150 mV)
     - 29.87 (7.5 uA, -150 mV)
     - 64.67 (13 uA, +150 mV)
     - 79.82 (13 uA, +150 mV)
     - not run
   * - ff_hot
     - 57.02 (13 uA, +150 mV)
     - 15.76 (7.5 uA, -150 mV)
     - 62.95 (7.5 uA, +0 mV)
     - 78.42 (13 uA, +150 mV)
     - not run
   * - ff_wcs_hot
     - 57.02 (13 uA, +150 mV)
     - 14.14 (7.5 uA, -150 mV)
     - 73.85 (7.5 uA, -150 mV)
     - 78.42 (13 uA, +150 mV)
     - not run

The least margins at the crossings are 1.11 dB of gain (ss_bcs, 13 uA, 150 mV below VDD/2), 3.38 degrees of phase margin (ss_bcs, 7.5 uA) and 0.024 mV of offset sigma (1.976 mV at ss_bcs). The least GBW is 13.55 MHz (ss_bcs, 7.5 uA, 150 mV below VDD/2). Among all eight points, ff_hot keeps the least gain (57.02 dB) and phase margin (62.95 degrees) and ss_hot the least GBW (11.95 MHz); the sign-off run judges those. DC gain and the dc testbench do not depend on the passives, so ss_bcs repeats the gain and idd_ua of ss_hot, and ff_wcs those of ff_cold.

The offset sigma at ss_bcs, 1.976 mV against the limit of 2 mV, is one fixed draw of 40 samples; a 40-sample sigma has a relative standard error near 11 percent, and no larger run was made at the crossings. The offset model that the sizer holds gives its largest value at ss_hot (1.60 mV at 7.5 uA and 150 mV below VDD/2, the bound it binds on).

On the sized point of commit 1fac8e7, without the window and with IBIAS of 9 to 12 uA, the least margins were 1.52 dB of gain (57.52 dB at ss_bcs, 12 uA) and 6.38 degrees of phase margin (66.38 degrees at ss_bcs, 9 uA), and the offset sigma was 1.155, 1.248 and 1.144 mV at ss_cold, ss_bcs and ff_wcs.

Running
-------

The figures come from ``signoff sim`` on a scratch configuration that includes signoff/opamp.toml and adds the crossings as corners. Its netlists are the ones that signoff extracts from build/gds/opamp.gds, with rc parasitics. ``signoff sim`` marks its output as not a sign-off. The runs were made on the tree of commit f214400.

.. code-block:: toml

   include = "signoff/opamp.toml"
   name = "opamp"

   [[corner]]
   name = "ss_cold"
   process = "ss"
   vdd = 1.14
   temp = -40
   res = "wcs"
   cap = "wcs"

   [[corner]]
   name = "ss_bcs"
   process = "ss"
   vdd = 1.14
   temp = 125
   res = "bcs"
   cap = "bcs"

   [[corner]]
   name = "ff_wcs"
   process = "ff"
   vdd = 1.26
   temp = -40
   res = "wcs"
   cap = "wcs"

   [[corner]]
   name = "ff_wcs_hot"
   process = "ff"
   vdd = 1.14
   temp = 125
   res = "wcs"
   cap = "wcs"

With that file saved outside the repository as CONFIG, the two runs were:

.. code-block:: sh

   signoff sim CONFIG loop dc --corner ss_cold,ss_bcs,ff_wcs -j 2 --out build/crossings/crossings
   signoff sim CONFIG loop dc --corner tt,ss_hot,ff_cold,ff_hot,ff_wcs_hot --samples 0 -j 2 --out build/crossings/locked

IBIAS of 7.5, 9, 12 and 13 uA and the input 150 mV off VDD/2 come from the ``at`` settings of the ibias and window rows in signoff/opamp.toml. An ``--out`` folder is emptied first, so it must not be build/signoff/opamp, where the sign-off run keeps its report.

Folded-cascode op-amp
---------------------

opamp_fc was run at the same four points on the netlist that signoff extracts from build/gds/opamp_fc.gds, with rc parasitics, and with the loop and dc testbenches of signoff/opamp_fc.toml. Its ibias and window rows set IBIAS to 7.5, 9, 10, 12 and 13 uA, at VDD/2 and with the input 150 mV below and above it. Each cell gives the worst value at that point over those settings, and the IBIAS and the input's offset from VDD/2 where it lies. As for the op-amp, the offset sigma is given at the crossings only, over the 40 samples of the offset_sigma row at 10 uA and VDD/2.

.. list-table::
   :header-rows: 1

   * - Point
     - gain_db
     - gbw_mhz
     - pm_deg
     - idd_ua
     - offset sigma (mV)
   * - bound
     - >= 56
     - >= 10
     - >= 60
     - <= 150
     - <= 2
   * - ss_cold
     - 74.04 (13 uA, -150 mV)
     - 27.17 (7.5 uA, -150 mV)
     - 64.17 (13 uA, +150 mV)
     - 136.16 (13 uA, +150 mV)
     - 1.532
   * - ss_bcs
     - 69.72 (13 uA, +150 mV)
     - 15.59 (7.5 uA, -150 mV)
     - 62.02 (7.5 uA, +150 mV)
     - 136.70 (13 uA, +150 mV)
     - 1.601
   * - ff_wcs
     - 76.07 (13 uA, +150 mV)
     - 31.63 (7.5 uA, -150 mV)
     - 61.05 (13 uA, +150 mV)
     - 143.74 (13 uA, +150 mV)
     - 1.543
   * - tt
     - 73.77 (13 uA, +150 mV)
     - 21.26 (7.5 uA, -150 mV)
     - 70.75 (13 uA, +150 mV)
     - 139.75 (13 uA, +150 mV)
     - not run
   * - ss_hot
     - 69.72 (13 uA, +150 mV)
     - 14.54 (7.5 uA, -150 mV)
     - 74.88 (7.5 uA, +150 mV)
     - 136.70 (13 uA, +150 mV)
     - not run
   * - ff_cold
     - 76.07 (13 uA, +150 mV)
     - 29.32 (7.5 uA, -150 mV)
     - 63.45 (13 uA, +150 mV)
     - 143.74 (13 uA, +150 mV)
     - not run
   * - ff_hot
     - 66.98 (13 uA, +150 mV)
     - 16.42 (7.5 uA, -150 mV)
     - 62.50 (7.5 uA, +150 mV)
     - 140.61 (13 uA, +150 mV)
     - not run
   * - ff_wcs_hot
     - 66.98 (13 uA, +150 mV)
     - 15.47 (7.5 uA, -150 mV)
     - 75.40 (7.5 uA, +150 mV)
     - 140.61 (13 uA, +150 mV)
     - not run

Every row holds at every crossing. The least margins at the crossings are 1.05 degrees of phase margin (61.05 degrees at ff_wcs, 13 uA, 150 mV above VDD/2), 6.26 uA of supply current (143.74 uA at the same setting) and 0.399 mV of offset sigma (1.601 mV at ss_bcs). The least gain is 69.72 dB and the least GBW 15.60 MHz, both at ss_bcs. The phase margin at ff_wcs is the lowest of all eight points and lies below the 62.50 degrees of ff_hot, the lowest of the locked corners, so the sign-off run does not see the block's worst phase margin. ff_hot and ff_wcs_hot keep the least gain (66.98 dB, which also holds the stretch row gain_high at 66 dB) and ss_hot the least GBW (14.54 MHz). As for the op-amp, the gain and idd_ua of ss_bcs, ff_wcs and ff_wcs_hot repeat those of ss_hot, ff_cold and ff_hot.

At tt, 10 uA and VDD/2, 500 mismatch samples of the extracted netlist give an offset sigma of 1.517 mV (standard error 0.048 mV) against 1.468 mV from the offset model, a model-to-sigma ratio of 0.968, and ``klasize mc`` passed its bounds of 1.8 mV and 5 percent. The mean of the samples is 0.718 mV. The model gives 1.431, 1.486 and 1.434 mV at ss_cold, ss_bcs and ff_wcs at 10 uA and VDD/2, and 1.552 mV at most over the crossings at VDD/2 (ss_bcs, 7.5 uA). The nominal offset of the extracted netlist, which no row bounds, reaches 1.90 mV at ff_hot and ff_wcs_hot (7.5 uA, 150 mV below VDD/2).

The phase margin on paper reads higher than in simulation. At VDD/2 and IBIAS of 7.5, 10 and 13 uA, over the seven points that the sizer holds, ``klasize budget opamp_fc`` gives 4.2 to 15.4 degrees more than the schematic, and extraction takes a further 1.0 to 2.3 degrees at the eight points and the five currents. The gap is widest at 13 uA at the cold points with wcs passives, 15.4 degrees at ff_wcs and 13.1 at ss_cold. At ff_wcs and 13 uA the model gives 79.72 degrees, the schematic 64.29 and the extracted netlist 62.03, and the simulated GBW there is 73.9 MHz against 46.5 MHz on paper. The sizer keeps 3 degrees for extraction. The point that binds on paper (ss_bcs, 7.5 uA) has the smallest gap, 4.2 degrees, and elsewhere the paper margin covered the larger gaps, with 1.05 degrees left at ff_wcs.

The configuration is the op-amp's above with ``include = "signoff/opamp_fc.toml"`` and ``name = "opamp_fc"``. With it saved outside the repository as CONFIG, and a scratch folder DIR for the budget (its default folder is the sizer's), the runs were:

.. code-block:: sh

   signoff sim CONFIG loop dc --corner ss_cold,ss_bcs,ff_wcs -j 2 --out build/crossings-fc/crossings
   signoff sim CONFIG loop dc --corner tt,ss_hot,ff_cold,ff_hot,ff_wcs_hot --samples 0 -j 2 --out build/crossings-fc/locked
   signoff sim CONFIG loop --corner tt,ss_hot,ff_cold,ff_hot,ss_cold,ss_bcs,ff_wcs,ff_wcs_hot --samples 0 --schematic -j 2 --out build/crossings-fc/schematic
   klasize budget opamp_fc --work DIR --workers 2

They took 57, 43, 21 and 3 s on two cores. The first two were made on the working tree on top of commit 04b11df, whose layout has the dummies at the ends of the cascode pairs, and in which only the hand-over files (klasize/datasheet.py, klasize/va.py, va/ and their tests) differed from the commit. The configuration reads none of those. The schematic run and the budget were made earlier, on the working tree on top of commit e694b93, before the dummies were drawn. Neither reads the layout, and designs/opamp_fc.toml and cells/opamp_fc.spice are the same in both trees.

The 500-sample figures come from the opamp_fc half of ``make mc500``, which took 538 s on two cores, on the same tree as the first two runs:

.. code-block:: sh

   signoff extract signoff/opamp_fc.toml
   klasize mc opamp_fc --samples 500 --seed 1 --netlist build/extracted/opamp_fc.spice --work build/mc500/opamp_fc

Reference crossing points
-------------------------

The reference's iout row already runs every corner at -40, 27 and 125 C, so ss at -40 C is part of ss_hot. The two other crossings pair ss MOS with bcs passives (ss_bcs) and ff MOS with wcs passives (ff_wcs), each at the supply and temperature combinations of the iout and startup rows. They were run with ``signoff sim build/crossings-biasgen/biasgen_crossings.toml dc startup --corner ss_bcs,ff_wcs`` on the extracted netlist, on the tree of commit e731bdc with the sized reference. The configuration includes signoff/biasgen.toml and adds the two corners (ss_bcs: ss, bcs, 125 C, 1.14 V; ff_wcs: ff, wcs, -40 C, 1.26 V).

.. list-table::
   :header-rows: 1

   * - Point
     - iout (uA), 18 values
     - startup (uA), 8 values
     - Rows 9 to 11 uA and at least 9 uA
   * - ss_bcs
     - 12.343 to 12.758
     - 12.387 to 12.761
     - iout missed
   * - ff_wcs
     - 7.692 to 8.288
     - 7.712 to 8.290
     - iout and startup missed

Both rows fail at both crossings. The summed current is centred by pairing the slow NMOS, whose larger VGS raises the CTAT term, with the high resistance that lowers both terms. With the pairing reversed the two effects add. No sizing of a current referred to one rppd can meet the window at these points, because the resistor spread alone is the 11/9 ratio of the window. The case is listed in signoff/pending (crossings:biasgen).

Op-amp with its reference
-------------------------

opamp_biased was run at the op-amp's crossings ss_cold, ss_bcs and ff_wcs on the extracted netlist, with the loop, dc and startup testbenches of signoff/opamp_biased.toml. The bias current now comes from the reference, so the op-amp sees what the reference gives at each point (about 12.4 uA at ss_bcs and 7.7 to 8.3 uA at ff_wcs, from the reference's crossings above) instead of a source. Each cell gives the worst value over VDD/2 and 150 mV below and above it.

.. list-table::
   :header-rows: 1

   * - Point
     - gain_db
     - gbw_mhz
     - pm_deg
     - idd_ua
     - offset sigma (mV)
     - startup (uA)
   * - bound
     - >= 56
     - >= 10
     - >= 60
     - <= 150
     - <= 2
     - >= 9
   * - ss_cold
     - 60.23 (+150 mV)
     - 22.67 (-150 mV)
     - 76.12 (+150 mV)
     - 83.12 (+150 mV)
     - 1.556
     - 9.35 (125 C, 1.14 V)
   * - ss_bcs
     - 57.53 (+150 mV)
     - 16.62 (-150 mV)
     - 67.87 (VDD/2)
     - 105.64 (+150 mV)
     - 1.613
     - 12.39 (125 C, 1.14 V)
   * - ff_wcs
     - 62.15 (+150 mV)
     - 33.25 (-150 mV)
     - 75.22 (+150 mV)
     - 72.92 (+150 mV)
     - 1.547
     - 7.71 (125 C, 1.14 V)

Every op-amp row holds at every crossing. The supply current at ss_bcs, the row that finding R9 gave the least room, is 102.9 uA at VDD/2 and 105.6 uA at 150 mV above it, against 150 uA; at VDD/2 the block draws 36 uA less than the 139 uA that R9 gave for the earlier op-amp. The gain at ss_bcs, with 12.4 uA from the reference, is 57.53 dB at its worst.

The startup row misses at ff_wcs, at 7.71 to 8.29 uA over its four temperature and supply settings against 9 uA. This is the reference's own miss at that crossing (the table above and crossings:biasgen in signoff/pending), seen at the spare tap, and its cause lies in the reference, so it is mended with the reference and listed as crossings:opamp_biased until then. The startup row sets temperature and supply itself, so ss_cold repeats the values of ss_hot.

The run was ``signoff sim CONFIG loop dc startup --corner ss_cold,ss_bcs,ff_wcs -j 3 --out build/crossings-biased/crossings`` on the tree of commit f1a6073, whose design files and layouts are those of the signed-off block, where CONFIG includes signoff/opamp_biased.toml and adds the corners ss_cold, ss_bcs and ff_wcs as for the op-amp above.
