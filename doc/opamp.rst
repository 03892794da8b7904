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

Every NMOS body is on VSS and every PMOS body on VDD. A device split into units is drawn as that many PCell instances with the width given, and the schematic repeats the instance. The hand point is designs/opamp.hand.toml and the sized point, which is built and signed off, is designs/opamp.toml. Widths and lengths are in um, and Rz and Cc are given at the typical corner.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Hand point W/L, fingers x units
     - Sized point W/L, fingers x units
     - Role
   * - M1, M2
     - sg13_lv_nmos
     - 9.71/3, 1 x 2
     - 3.63/2.55, 1 x 2
     - input pair, common-centroid (ABBA)
   * - M3, M4
     - sg13_lv_pmos
     - 2.93/1, 1 x 2
     - 5.7/1.15, 1 x 2
     - mirror load, interdigitated, M3 diode-connected
   * - M5
     - sg13_lv_nmos
     - 3.06/3, 1 x 1
     - 1.68/3.95, 1 x 1
     - tail current source
   * - M8
     - sg13_lv_nmos
     - 3.06/3, 1 x 1
     - 1.68/3.95, 1 x 1
     - bias diode on IBIAS
   * - M6
     - sg13_lv_pmos
     - 54.78/0.5, 11 x 1
     - 53.76/0.19, 8 x 1
     - second stage
   * - M7
     - sg13_lv_nmos
     - 18.36/3, 6 x 1
     - 11.76/3.95, 7 x 1
     - second-stage load, fingers of M8's width
   * - Rz
     - rppd
     - 0.5/14.2 (7.38 kohm)
     - 0.5/14.1 (7.33 kohm)
     - nulling resistor
   * - Cc
     - cap_cmim
     - 23.2/23.2 (0.81 pF)
     - 15.6/15.6 (0.37 pF)
     - Miller capacitor, top plate on nz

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

Sized point
-----------

The sized point in designs/opamp.toml is the result of ``make size`` (``klasize size opamp --trials 400 --batch 16 --seed 1``), an Optuna study that starts from the hand point. The objective is the drawn area, which is the Activ of every MOS PCell (the four dummies included), the MIM area of Cc and the rppd body. A trial counts as feasible when the loop and dc benches on the schematic meet the gain, GBW, phase margin and supply-current rows at all seven points and at IBIAS of 9, 10 and 12 uA, with 1 dB of gain and 3 degrees of phase margin kept for extraction. The offset model must stay at or below 1.6 mV and the floorplan estimate at or below 5100 um2. Sizes are snapped to the PCell grid. The study is kept in Optuna's journal under build/size/opamp/, so an interrupted run resumes where it stopped. doc/sizer.rst describes the runner.

The committed sizes are those of trial 381, the least feasible area of the 400 trials.

.. list-table::
   :header-rows: 1

   * - Area (um2)
     - Hand point
     - Sized point
   * - drawn area (objective)
     - 924.5
     - 483.0
   * - floorplan estimate
     - 1947
     - 1829
   * - layout bounding box
     - 1950
     - 1829

The drawn area halves, but the bounding box shrinks by only 6 percent, because the wells, the two tap rings, the guard ring and the clearances around Rz and Cc do not shrink with the devices. The floorplan estimate now follows the placement of layout/opamp.py. The study that found the sized point held an earlier estimate, which gave 2983 and 2244 um2, 23 percent above the drawn box. The area row bound on no trial under either estimate.

Two constraints bind on the sized point. In the study's report the loop bench on the schematic gives 57.55 dB of gain at ss_hot and 12 uA against the 57 dB held, and the offset model gives 1.575 mV at ss_hot against 1.6 mV. One of the two is the least margin at every point. The optimiser cut Cc to 0.37 pF and shortened M6 to 0.19 um, so GBW at tt rose from 19.7 to 27.3 MHz and the phase margin fell by about 10 degrees. The stretch rows psrr and noise, which are not constraints of the study, were met on the hand point and are missed on the sized point (see Results).

The run was repeated from an empty journal (``klasize size opamp --trials 400 --batch 16 --seed 1 --work build/size/repro --workers 4`` on the tree of commit 1fac8e7) and gave the same trial and the same sizes. Of the 400 trials, 168 met every constraint and one had a failed simulation, and the run took 556 s with four workers. That study used Optuna's TPE sampler, which is ``klasize size opamp --search tpe`` today.

The sized point has not converged. The same search with seed 2 and the same 400 trials reaches 554.8 um2, 15 percent more. A longer TPE study (1600 trials, seed 2) reaches 370.9 um2, and the model-led search of doc/sizer.rst reaches 310.5 um2 in 800 candidates, 36 percent less than the sized point (``klasize bench-search opamp`` at commit cb0690f). The sized point stays committed because it is signed off, and the op-amp is sized again with its operating window.

Model agreement
---------------

``klasize check-model opamp`` holds the equation model to ngspice on every sized point, the hand point and the optimiser's result. At each locked corner it runs the open-loop response (loop broken at DC) and fits a rational function to it. GBW is read off the response, and p2 and the zero of Rz and Cc come from the fit. The zero is taken from a second run with Rz shorted, where the model gives z = gm6/Cc. The sized point has a second right-half-plane zero that does not depend on Cc (268 MHz at ff_hot, below gm6/Cc at 516 MHz), so a third run with the Cc area scaled by 1.1 picks out the zero of Cc as the one that moves down by about that factor.

The ratios below are model over ngspice from ``klasize check-model opamp`` at commit 1fac8e7. Every ratio lies within the factor of 1.5 that the check allows. p2 is 1.40 to 1.44 times ngspice on the sized point. The equation model takes C1 from the PSP values cgg and cdd plus cjd, which leave out the gate overlap capacitances, and for M6 at tt these are 22.8 and 20.6 fF against a cgg of 38.1 fF. The missing overlap is the likely cause of that ratio, and the model has not been changed to include it.

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - GBW
     - p2
     - z
   * - sized
     - tt
     - 1.163
     - 1.442
     - 1.018
   * - sized
     - ss_hot
     - 1.153
     - 1.433
     - 0.894
   * - sized
     - ff_cold
     - 1.197
     - 1.443
     - 1.105
   * - sized
     - ff_hot
     - 1.234
     - 1.401
     - 0.954
   * - hand
     - tt
     - 0.983
     - 1.043
     - 1.002
   * - hand
     - ss_hot
     - 1.028
     - 1.041
     - 0.974
   * - hand
     - ff_cold
     - 0.955
     - 1.046
     - 1.030
   * - hand
     - ff_hot
     - 1.100
     - 1.041
     - 1.104

The simple estimate p2 = gm6/(2 pi CL), printed beside each line, is 1.61 to 1.68 times above ngspice on the sized point. tests/cases/opamp_m6_1um.toml (M6 at 1 um) is the case where the simple estimate falls outside 1.5 and the model with C1 stays inside.

The second simulation is ngspice .pz, alone and last in its own deck, on the closed unity follower with Rz shorted. It must find a pole between GBW and 10 GBW, with no give-up warning and no pole in the right half plane, and the pole nearest the lowest closed-loop pole of the fitted loop in that band must lie within 20 percent of it.

On the kit's PSP devices, loaded through OSDI, .pz does not complete at any locked corner on either point. It stops at its iteration limit or returns dozens of poles in the right half plane. None of tighter reltol and abstol, other pivot thresholds, gmin raised or lowered, a current input, poles and zeros together, or the input moved to OUT made it complete at any of the eight design and corner pairs, and ngspice refuses .pz with KLU. The .pz is therefore run on a linear copy of the follower, and the command says so in its printout. Each MOS instance is replaced by its small-signal equivalent at the operating point that .ac linearises about: gm, gmb and gds as voltage-controlled current sources, the intrinsic capacitance matrix of PSP, and the overlap and junction capacitances. The intrinsic matrix is not reciprocal (cdg is far from cgd in saturation), so its symmetric part is drawn as capacitors and the remainder as current-controlled sources fed from a capacitance sensor on each node. Cc is the kit's series resistance and capacitance at the corner. With five reciprocal capacitances per device instead, the linear GBW came out 1.0 to 2.3 percent low and the loop gain was up to 81 percent off below 10 GBW, so the whole matrix is needed.

Before its poles are used, the linear copy is run through the same open-loop deck as the real devices. Its GBW, and its loop gain at every point of the sweep up to 10 GBW, must lie within 2 percent of theirs, or the pz step fails.

The table gives the .pz figures from ``klasize check-model opamp`` on the working tree on top of commit 22e56ea, which ended in CHECK-MODEL PASS (the GBW, p2 and z ratios above were unchanged in that run). GBW is the crossing of the Rz-shorted loop, which sets the band. The fitted pole is the lowest closed-loop pole of the fitted loop between GBW and 10 GBW, and the .pz pole is the one nearest to it.

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - GBW real (MHz)
     - GBW linear (MHz)
     - Largest loop-gain difference
     - Fitted pole (MHz)
     - .pz pole (MHz)
     - Ratio
   * - sized
     - tt
     - 25.28
     - 25.28
     - 0.03 %
     - 37.51
     - 37.29
     - 0.994
   * - sized
     - ss_hot
     - 16.25
     - 16.25
     - 0.03 %
     - 26.77
     - 26.58
     - 0.993
   * - sized
     - ff_cold
     - 34.76
     - 34.76
     - 0.05 %
     - 47.87
     - 47.48
     - 0.992
   * - sized
     - ff_hot
     - 20.94
     - 20.94
     - 0.19 %
     - 30.96
     - 30.74
     - 0.993
   * - hand
     - tt
     - 16.62
     - 16.62
     - 0.05 %
     - 27.50
     - 26.55
     - 0.965
   * - hand
     - ss_hot
     - 11.33
     - 11.33
     - 0.05 %
     - 20.71
     - 19.94
     - 0.963
   * - hand
     - ff_cold
     - 23.14
     - 23.14
     - 0.06 %
     - 34.93
     - 33.72
     - 0.966
   * - hand
     - ff_hot
     - 14.08
     - 14.08
     - 0.18 %
     - 23.17
     - 22.35
     - 0.964

Sizer speed
-----------

The committed sizes were found by a runner that put 16 candidates in one deck a corner. On the tree of commit 1fac8e7 that was 0.67 times the speed of one deck a candidate. The runner now reads the kit's corner sections once a run into flat model files and runs one candidate, point and current a deck, which ``make bench-sizer`` measures at 3.82 times the plain decks on the kit's subcircuits with every figure within 0.03 percent (doc/sizer.rst).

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

.. image:: opamp_layout.png
   :alt: layout of the op-amp on the sized point

The picture is written by ``make picture`` (layout/snapshot.py) from build/gds/opamp.gds.

On the sized point the bounding box is 66.57 x 27.48 um (1829 um2), and extraction adds 65.6 fF of wiring capacitance. The hand point's layout was 66.0 x 29.6 um (1950 um2) with 80.4 fF.

Results
-------

The table gives every row of the sized point at every corner after extraction ("rc"), from ``signoff run signoff/opamp.toml`` on a clean clone of commit 1fac8e7, which ended in SIGNOFF PASS. The offset sigma is taken over 40 Monte Carlo samples at tt. Rows gain_high, slew, psrr and noise are stretch rows.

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
     - 59.96
     - 58.03
     - 61.28
     - 58.12
   * - gbw (MHz)
     - at least 10
     - 27.34
     - 17.03
     - 38.29
     - 21.67
   * - pm (deg)
     - at least 60
     - 73.0
     - 75.9
     - 68.6
     - 66.3
   * - idd (uA)
     - at most 150
     - 89.4
     - 87.3
     - 90.7
     - 89.0
   * - offset_sigma (mV)
     - at most 2
     - 1.19
     -
     -
     -
   * - area (um2)
     - at most 6000
     - 1829
     -
     -
     -
   * - gain_high (dB), stretch
     - at least 66
     - 59.96
     - 58.03
     - 61.28
     - 58.12
   * - slew (V/us), stretch
     - at least 5
     - 20.54
     - 16.60
     - 23.40
     - 20.93
   * - psrr (dB), stretch
     - at least 60
     - 60.4
     - 57.4
     - 60.6
     - 64.9
   * - noise (nV/rtHz), stretch
     - at most 40
     - 32.3
     - 46.0
     - 24.6
     - 43.6

The stretch row gain_high is missed at every corner, by 8.0 dB at ss_hot. The NMOS devices near 3 um set the gain, and more would need longer or cascoded devices. The stretch rows psrr (57.4 dB at ss_hot) and noise (46.0 nV/rtHz at ss_hot and 43.6 at ff_hot) are missed as well. The smaller input pair of the sized point raises the noise, and the study holds neither row. The offset model gives 1.53 mV at tt against the 1.19 mV sigma of the 40 samples.

The project's rows at the ends of the IBIAS range were met in the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at 9 uA
     - Worst at 12 uA
   * - gain_ibias (dB)
     - at least 56
     - 58.25 (ss_hot)
     - 57.52 (ss_hot)
   * - gbw_ibias (MHz)
     - at least 10
     - 16.15 (ss_hot)
     - 18.55 (ss_hot)
   * - pm_ibias (deg)
     - at least 60
     - 65.6 (ff_hot)
     - 67.5 (ff_hot)
   * - idd_ibias (uA)
     - at most 150
     - 81.9 (ff_cold)
     - 108.4 (ff_cold)

The hand point, signed off at commit 8d0834c, is compared below by the worst value of each binding row over the four corners and the least margin to its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Hand point (8d0834c)
     - Sized point (1fac8e7)
   * - gain (dB)
     - at least 56
     - 60.45 (ss_hot), margin 4.45
     - 58.03 (ss_hot), margin 2.03
   * - gbw (MHz)
     - at least 10
     - 12.61 (ss_hot), margin 2.61
     - 17.03 (ss_hot), margin 7.03
   * - pm (deg)
     - at least 60
     - 75.5 (ff_hot), margin 15.5
     - 66.3 (ff_hot), margin 6.3
   * - idd (uA)
     - at most 150
     - 82.9 (ff_cold), margin 67.1
     - 90.7 (ff_cold), margin 59.3
   * - offset_sigma (mV)
     - at most 2
     - 1.00 (tt), margin 1.00
     - 1.19 (tt), margin 0.81
   * - area (um2)
     - at most 6000
     - 1950, margin 4050
     - 1829, margin 4171

Offset over 500 samples
-----------------------

``make mc500`` extracts the layout (``signoff extract signoff/opamp.toml``) and runs the dc testbench at tt over 500 mismatch samples, as five decks of 100 with seeds 1000 to 1004. It fails when the sigma exceeds 1.8 mV or when the offset model at tt and 10 uA is more than 5 percent away from it. On the tree of commit 1fac8e7 it passed.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Sigma (mV)
     - Standard error (mV)
     - Model (mV)
     - Model/sigma
   * - extracted
     - 1.497
     - 0.047
     - 1.530
     - 1.022
   * - schematic
     - 1.529
     - 0.048
     - 1.530
     - 1.001

The 40 samples of the sign-off row give 1.185 mV, which is 2.7 standard errors of a 40-sample sigma below the 500-sample figure. ``signoff sim signoff/opamp.toml dc --corner tt --samples 500`` gave 1.512 mV, so the low figure is the spread of a 40-sample draw. A 500-sample sigma has a standard error of 3.2 percent, so a correct model misses the 5 percent window about one run in eight.

Faults
------

signoff/opamp.toml plants three faults in a copy of the project, and the faults check of ``signoff run signoff/opamp.toml`` must see each one caught. Each patch is under tests/faults/.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change in layout and schematic
     - Caught by
     - Figure with the fault
   * - rz_short
     - Rz shorted by a Metal2 strap, both ends on n1
     - spec:pm
     - 46.99 deg at ff_cold (52.50 at tt)
   * - cc_half
     - Cc drawn 15.6 x 7.8 um
     - spec:pm
     - 40.95 deg at ff_cold (46.56 at tt)
   * - guard_ring_gap
     - right side of the substrate guard ring left out
     - ``make rules`` (guard_ring)
     - a 25.86 um gap in the right side

The figures come from ``signoff run signoff/opamp.toml --only faults`` on the tree of commit 1fac8e7 with the three entries added. The clean design keeps 66.3 degrees at ff_hot. Halving Cc raises GBW, to 42.3 MHz at tt, so no GBW row can catch it.

Own layout rules
----------------

``make rules`` runs ``klasize rules`` on every built GDS. It checks LU.b (every N+ area outside NWell within 20 um of a substrate tie), the wide-line spacing rules on Metal1 to Metal5 and TopMetal2, and that the substrate guard ring is one closed loop around every device. On the sized op-amp it found nothing. A one-off script on the same functions, not the command, put the farthest N+ point 3.9 um from a tie and the least Metal1 space beside a wide line at 0.37 um against 0.22 um.

Crossings
---------

doc/crossings.rst gives the loop and dc testbenches at the crossings ss_cold, ss_bcs and ff_wcs on the extracted netlist. Every binding row holds there, with 57.52 dB of gain at ss_bcs and 12 uA as the least margin.
