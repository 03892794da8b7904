Two-stage Miller op-amp (opamp)
===============================

The op-amp is a two-stage Miller-compensated amplifier on the 1.2 V devices. An NMOS input pair with a PMOS mirror load forms the first stage, and a PMOS common-source stage with an NMOS current-source load forms the second. Cc and the nulling resistor Rz connect the first-stage output n1 to OUT. The bias current enters at IBIAS into the diode M8, which sets the tail current (M5) and the second-stage current (M7). The block drives 2 pF and is specified over the corners in signoff/opamp.limits.toml.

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
     - drives 2 pF
   * - IBIAS
     - input
     - 10 uA pushed into the M8 diode, 9 to 12 uA allowed
   * - VDD
     - supply
     - 1.14 to 1.26 V
   * - VSS
     - supply
     - ground and substrate

Devices
-------

Every NMOS body is on VSS and every PMOS body on VDD. A device split into units is drawn as that many PCell instances with the width given, and the schematic repeats the instance. The sizes below are those of designs/opamp.toml.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W/L (um)
     - Fingers x units
     - Role
   * - M1, M2
     - sg13_lv_nmos
     - 9.71/3
     - 1 x 2
     - input pair, common-centroid (ABBA)
   * - M3, M4
     - sg13_lv_pmos
     - 2.93/1
     - 1 x 2
     - mirror load, interdigitated, M3 diode-connected
   * - M5
     - sg13_lv_nmos
     - 3.06/3
     - 1 x 1
     - tail current source
   * - M8
     - sg13_lv_nmos
     - 3.06/3
     - 1 x 1
     - bias diode on IBIAS
   * - M6
     - sg13_lv_pmos
     - 54.78/0.5
     - 11 x 1
     - second stage
   * - M7
     - sg13_lv_nmos
     - 18.36/3
     - 6 x 1
     - second-stage load, six fingers of M8's width
   * - Rz
     - rppd
     - 0.5/14.2
     - 1
     - nulling resistor, 7.4 kohm at typ
   * - Cc
     - cap_cmim
     - 23.2/23.2
     - 1
     - Miller capacitor, 0.81 pF at typ, top plate on nz

Hand point
----------

The hand point is written by ``klasize size opamp --hand`` from the kit tables at tt (``klasize tables``). Each device is chosen by its length, gm/ID and drain current, and its width follows from the current density in the table.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - gm/ID (1/V)
     - ID (uA)
   * - M1, M2
     - 3
     - 20
     - 5
   * - M3, M4
     - 1
     - 12
     - 5
   * - M8, M5
     - 3
     - 8
     - 10
   * - M6
     - 0.5
     - 14
     - 60

The input pair sits near weak inversion, where the NMOS gives the most gm for its current. The gain length goes into the NMOS devices, because the kit's NMOS has an intrinsic gain of only 26 to 48 between 0.5 and 3 um while the PMOS reaches 70 to 160 at 0.5 um. The PMOS devices stay short, which keeps C1 small. M7 is six fingers of M8's width at the same length, so it mirrors 60 uA.

Cc is the largest that still gives a GBW of 13 MHz at the slowest point. Rz is set at pole-zero cancellation with C1 counted, 1/gm6 + 1/(2 pi Cc p2), and the largest value over the seven points is taken as a typical resistance, so the zero sits at or below p2 at every point.

The equation model gives A0 = gm1/(gds2 + gds4) x gm6/(gds6 + gds7), GBW = gm1/(2 pi Cc) and p2 = gm6 Cc/(2 pi (C1 C2 + Cc (C1 + C2))). The phase margin comes from the loop gain with these poles, the Rz zero, the pole of Rz with C1 and the mirror's pole-zero doublet, evaluated at its unity crossing. The small-signal values are those of an ngspice operating point at each point, summed over a device's units. The offset sigma is sqrt(2) times the root sum of the threshold and current-factor terms of both pairs, with 3.9 mV um and 2.2 mV um for one NMOS and one PMOS, and 0.5 and 0.33 percent um for the current factors.

On paper the hand point keeps the following worst margins over the seven points (the four locked corners and the crossings ss_cold, ss_bcs and ff_wcs) and IBIAS of 9, 10 and 12 uA, from ``klasize budget opamp`` at commit 82dbf1b.

.. list-table::
   :header-rows: 1

   * - Row
     - Bound held on paper
     - Worst value
     - At
   * - gain
     - at least 57 dB
     - 60.27 dB
     - ss_hot, 12 uA
   * - gbw
     - at least 10 MHz
     - 12.07 MHz
     - ss_hot, 9 uA
   * - pm
     - at least 63 deg
     - 78.3 deg
     - ss_bcs, 9 uA
   * - idd
     - at most 150 uA
     - 98.8 uA
     - ff_cold, 12 uA
   * - offset_sigma
     - at most 1.6 mV
     - 1.14 mV
     - ss_hot, 9 uA
   * - area
     - at most 5100 um2
     - 2983 um2 (estimate)
     - all

At tt and 10 uA the budget is 62.8 dB of gain, 19.4 MHz of GBW, 81.5 uA of supply current (10 uA of IBIAS, 9.7 uA in the tail and 61.7 uA in the second stage), 12.1 V/us of slew and 24.7 nV/rtHz at 1 MHz. The model's phase margin is 3 to 4 degrees above that of the loop bench on the schematic at tt, ss_hot and ff_hot, so the 3 degrees kept for extraction are held on the bench's figure as well.

Benches
-------

The benches in benches/opamp/ are plain ngspice decks generated by ``klasize benches opamp``. Each feeds the block from {vdd}, holds the inputs at VDD/2, loads OUT with 2 pF and pushes IBIAS from a 10 uA source on VDD, so the supply current includes the bias current.

.. list-table::
   :header-rows: 1

   * - Bench
     - Set-up
     - Figures
   * - loop
     - unity follower, voltage and current injection between OUT and INN, two AC runs
     - gain_db at 10 Hz, gbw_mhz, pm_deg
   * - dc
     - unity follower, operating point
     - idd_ua, vos_mv
   * - slew
     - unity follower, 0.4 to 0.8 V step
     - slew_vus (slower edge, 20 to 80 percent)
   * - psrr
     - unity follower, AC on VDD
     - psrr_db at 1 kHz
   * - noise
     - unity follower, .noise
     - vn_nv at 1 MHz

The loop gain is Middlebrook's return ratio from the two injections, T = -s/(1 + s) with s = v(OUT) of the voltage run minus the probe current of the current run. tests/test_loop.py compares it at tt and ss_hot with a second simulation, the open-loop response with the loop closed at DC through 1 GH and driven through 1 F, and requires 1 dB of gain and 5 percent of GBW.

Layout
------

layout/opamp.py places the kit's SG13_dev PCells from designs/opamp.toml and is run by ``make layouts``. The bias row (M8, M5, M7) and the input pair share one ptap ring. The pair is drawn M1 M2 M2 M1 between two shorted dummies. The mirror is drawn M3 M4 M4 M3 between two shorted dummies in an NWell with an ntap ring, and M6 stands beside it in the same well. Rz and Cc are placed to the right of the wells. Cc is reached by a via stack from Metal3 to its Metal5 plate (OUT) and by a TopMetal1 tab from the Rz stack to its top plate (nz). A ptap guard ring on VSS surrounds the whole block. Routing uses Metal1 to Metal3, and every port is a labelled pin in the top cell.

The bounding box is 66.0 x 29.6 um (1950 um2), and extraction adds 80.4 fF of wiring capacitance.

Results
-------

The table gives every row at every corner after extraction ("rc"), from ``signoff run signoff/opamp.toml`` at commit 8d0834c, which ended in SIGNOFF PASS. The offset sigma is taken over 40 Monte Carlo samples at tt. Rows gain_high, slew, psrr and noise are stretch rows.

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
     - 62.73
     - 60.45
     - 64.58
     - 60.75
   * - gbw (MHz)
     - at least 10
     - 19.69
     - 12.61
     - 29.02
     - 15.06
   * - pm (deg)
     - at least 60
     - 83.7
     - 86.0
     - 78.1
     - 75.5
   * - idd (uA)
     - at most 150
     - 81.5
     - 80.4
     - 82.9
     - 81.6
   * - offset_sigma (mV)
     - at most 2
     - 1.00
     -
     -
     -
   * - area (um2)
     - at most 6000
     - 1950
     -
     -
     -
   * - gain_high (dB), stretch
     - at least 66
     - 62.73
     - 60.45
     - 64.58
     - 60.75
   * - slew (V/us), stretch
     - at least 5
     - 10.76
     - 9.29
     - 12.20
     - 11.65
   * - psrr (dB), stretch
     - at least 60
     - 75.8
     - 66.5
     - 87.3
     - 66.6
   * - noise (nV/rtHz), stretch
     - at most 40
     - 24.8
     - 34.2
     - 18.8
     - 33.2

The stretch row gain_high is missed at every corner, by 5.6 dB at ss_hot. The NMOS devices at 3 um set the gain, and more would need longer or cascoded devices. The offset model gives 1.07 mV at tt against the 1.00 mV sigma of the 40 samples, within the 11 percent spread of a 40-sample sigma.

The project's rows at the ends of the IBIAS range were met in the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at 9 uA
     - Worst at 12 uA
   * - gain_ibias (dB)
     - at least 56
     - 60.59 (ss_hot)
     - 60.17 (ss_hot)
   * - gbw_ibias (MHz)
     - at least 10
     - 11.52 (ss_hot)
     - 14.82 (ss_hot)
   * - pm_ibias (deg)
     - at least 60
     - 74.7 (ff_hot)
     - 76.8 (ff_hot)
   * - idd_ibias (uA)
     - at most 150
     - 74.9 (ff_cold)
     - 98.8 (ff_cold)
