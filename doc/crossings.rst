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

Every binding row holds at every crossing and at IBIAS of 9, 10 and 12 uA. The smallest margins are 1.52 dB of gain (57.52 dB at ss_bcs, 12 uA), 6.38 degrees of phase margin (66.38 degrees at ss_bcs, 9 uA) and 7.79 MHz of GBW (17.79 MHz at ff_wcs_hot, 9 uA). Among the three crossings the lowest GBW is 18.63 MHz (ss_bcs, 9 uA). The largest supply current is 108.38 uA (ff_wcs, 12 uA). DC gain and the dc testbench do not depend on the passives, so ss_bcs repeats the gain, idd_ua and vos_mv of ss_hot, and ff_wcs those of ff_cold. vos_mv is the offset without mismatch.

.. list-table::
   :header-rows: 1

   * - Point
     - IBIAS (uA)
     - gain_db
     - gbw_mhz
     - pm_deg
     - idd_ua
     - vos_mv
   * - bound
     -
     - >= 56
     - >= 10
     - >= 60
     - <= 150
     -
   * - ss_cold
     - 9
     - 60.33
     - 29.20
     - 79.12
     - 79.70
     - -0.782
   * - ss_cold
     - 10
     - 60.13
     - 31.31
     - 80.02
     - 88.22
     - -0.798
   * - ss_cold
     - 12
     - 59.76
     - 35.21
     - 81.54
     - 105.10
     - -0.847
   * - ss_bcs
     - 9
     - 58.25
     - 18.62
     - 66.38
     - 79.00
     - -0.267
   * - ss_bcs
     - 10
     - 58.03
     - 19.60
     - 67.04
     - 87.32
     - -0.325
   * - ss_bcs
     - 12
     - 57.52
     - 21.28
     - 68.26
     - 103.78
     - -0.459
   * - ff_wcs
     - 9
     - 61.48
     - 32.48
     - 78.82
     - 81.86
     - -0.351
   * - ff_wcs
     - 10
     - 61.28
     - 35.52
     - 79.85
     - 90.72
     - -0.331
   * - ff_wcs
     - 12
     - 60.93
     - 41.83
     - 81.43
     - 108.38
     - -0.295
   * - ff_wcs_hot
     - 9
     - 58.32
     - 17.79
     - 74.72
     - 80.44
     - 0.577
   * - ff_wcs_hot
     - 10
     - 58.12
     - 18.96
     - 75.60
     - 88.99
     - 0.563
   * - ff_wcs_hot
     - 12
     - 57.67
     - 21.01
     - 77.18
     - 105.86
     - 0.502

The offset_sigma row, run with its 40 mismatch samples at each crossing and IBIAS of 10 uA, gives 1.155 mV at ss_cold, 1.248 mV at ss_bcs and 1.144 mV at ff_wcs (limit 2 mV). It was not run at ff_wcs_hot.

The locked corners from the same runs are listed for comparison. The sign-off run judges them.

.. list-table::
   :header-rows: 1

   * - Point
     - IBIAS (uA)
     - gain_db
     - gbw_mhz
     - pm_deg
     - idd_ua
     - vos_mv
   * - bound
     -
     - >= 56
     - >= 10
     - >= 60
     - <= 150
     -
   * - tt
     - 9
     - 60.14
     - 25.48
     - 72.18
     - 80.69
     - -0.177
   * - tt
     - 10
     - 59.96
     - 27.34
     - 72.99
     - 89.36
     - -0.170
   * - tt
     - 12
     - 59.65
     - 30.71
     - 74.43
     - 106.52
     - -0.180
   * - ss_hot
     - 9
     - 58.25
     - 16.15
     - 75.04
     - 79.00
     - -0.267
   * - ss_hot
     - 10
     - 58.03
     - 17.03
     - 75.86
     - 87.32
     - -0.325
   * - ss_hot
     - 12
     - 57.52
     - 18.55
     - 77.32
     - 103.78
     - -0.459
   * - ff_cold
     - 9
     - 61.48
     - 35.39
     - 67.74
     - 81.86
     - -0.351
   * - ff_cold
     - 10
     - 61.28
     - 38.29
     - 68.56
     - 90.72
     - -0.331
   * - ff_cold
     - 12
     - 60.93
     - 43.97
     - 69.98
     - 108.38
     - -0.295
   * - ff_hot
     - 9
     - 58.32
     - 20.39
     - 65.63
     - 80.44
     - 0.577
   * - ff_hot
     - 10
     - 58.12
     - 21.67
     - 66.29
     - 88.99
     - 0.563
   * - ff_hot
     - 12
     - 57.67
     - 23.88
     - 67.53
     - 105.86
     - 0.502

Running
-------

The figures come from ``signoff sim`` on a scratch configuration that includes signoff/opamp.toml and adds the crossings as corners. Its netlists are the ones that signoff extracts from build/gds/opamp.gds, with rc parasitics. ``signoff sim`` marks its output as not a sign-off. The runs were made on the working tree on top of commit 1fac8e7, whose design files they used unchanged.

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

IBIAS of 9 and 12 uA come from the ``at`` settings of the gain_ibias, gbw_ibias, pm_ibias and idd_ibias rows in signoff/opamp.toml. An ``--out`` folder is emptied first, so it must not be build/signoff/opamp, where the sign-off run keeps its report.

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
