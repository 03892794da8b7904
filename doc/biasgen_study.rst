Reference output-current study (biasgen)
========================================

The reference must hold each output at 9 to 11 uA into 0.55 V at the three locked corners, each at -40, 27 and 125 C and at 1.14, 1.2 and 1.26 V, which makes 27 points. The corners pair the MOS and resistor corners as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - rppd and cap_cmim
     - rppd sheet resistance
   * - tt
     - tt
     - typ
     - 260 ohm/sq
   * - ss_hot
     - ss
     - wcs
     - 286 ohm/sq
   * - ff_cold
     - ff
     - bcs
     - 234 ohm/sq

A window of 9 to 11 uA allows a ratio of highest to lowest current of 11/9 = 1.222 over the 27 points, however the current is centred. The rppd sheet resistance at wcs over bcs is 286/234, which is also exactly 11/9. A current that goes as 1/R, such as the core current of a beta multiplier, therefore uses the whole window on the resistor corners alone and leaves nothing for temperature, supply or the MOS corners. The rppd temperature coefficient of 170 ppm/K adds about 2.8 % between -40 and 125 C. In weak inversion the core current is n UT ln(K)/Rs, and UT grows by 1.71 times between -40 and 125 C. In strong inversion the current is 2 (1 - 1/sqrt(K))^2/(beta Rs^2), which goes as the square of the resistor spread (1.49) and rises with temperature as the mobility falls.

Three circuits were tried, each centred in the window before its figures were taken. Attempts 1 and 2 are plain beta multipliers simulated by the study command below. Attempt 3 is the committed design, a beta-multiplier core whose PTAT output is summed with a VGS/R (CTAT) current.

Results
-------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Circuit
     - Lowest
     - Highest
     - Ratio
     - Row 9 to 11 uA
   * - 1
     - weak inversion, K = 8
     - 5.90 uA (ss_hot, -40 C, 1.14 V)
     - 14.11 uA (ff_cold, 125 C, 1.26 V)
     - 2.393
     - not met
   * - 2
     - strong inversion, K = 64 (least ratio of the scan)
     - 5.40 uA (ss_hot, -40 C, 1.14 V)
     - 14.61 uA (ff_cold, 125 C, 1.26 V)
     - 2.707
     - not met
   * - 3
     - summed PTAT and CTAT currents (committed design)
     - sign-off run
     - sign-off run
     - sign-off run
     - sign-off run

The figures of attempt 3 are those of the sign-off run given in doc/biasgen.rst, and they are not repeated here.

Both plain cores miss the row on both limits by a wide margin. In every case the lowest current is at ss_hot, -40 C and 1.14 V and the highest at ff_cold, 125 C and 1.26 V, where the cold, high-resistance corner meets the low supply and the hot, low-resistance corner meets the high supply. The weak-inversion core comes closest, and its ratio of 2.39 is about 1.22 (resistor) times 1.70 (temperature at tt) times the supply and MOS spread. Only a current with a flatter temperature slope, as in attempt 3, can fit the 11/9 window.

Figures come from ``make study-biasgen`` (which runs ``klasize study biasgen --work build/study-biasgen``) on the working tree on top of commit 1fac8e7. The run takes about 75 s with two single-thread ngspice runs at a time, and it writes every step to build/study-biasgen/report.txt.

Circuits and testbench
----------------------

Each core is a diode-connected NMOS M1, an NMOS M2 made of K repeated units of M1 with Rs in its source, and a PMOS mirror M3, M4. A third PMOS M5, equal to M3, sources the output into 0.55 V. Every NMOS body is on VSS and every PMOS body on VDD.

.. list-table::
   :header-rows: 1

   * - Device
     - Attempt 1 W/L (um)
     - Attempt 2 W/L (um)
   * - M1
     - 40/1
     - 0.5/2
   * - M2
     - K = 8 units of 40/1
     - K units of 0.5/2
   * - M3, M4, M5
     - 8/2
     - 8/2
   * - Rs
     - rppd, W = 0.5
     - rppd, W = 0.5

The testbench loads the corner's MOS, resistor and capacitor libraries, sets the temperature and supply, and prints the current into the 0.55 V source after an operating point. A nodeset places the start near the running state, because an operating point alone can settle in the zero-current state. A run that prints no current, prints it twice, prints a value that cannot be read, reports an error or gives less than 1 uA (the zero state prints picoamps) fails the study. Each run has its own folder under build/study-biasgen/ with the kit's .spiceinit and one thread.

Centring
--------

Rs is centred by scaling its length until the middle of the lowest and highest currents over the 27 points is within 0.02 uA of 10 uA. The next length is the present one times (middle/10 uA)^(1/e), snapped to the 5 nm grid. The exponent e is 1 for the weak core and 2 for the strong core on the first step and the one measured between the last two steps after that. The study fails if a core is not centred within 8 steps. Resistances below are the sheet resistance at typ times the squares, without the contact heads.

.. list-table:: Centring of attempt 1
   :header-rows: 1

   * - Step
     - Rs length
     - Rs at typ sheet
     - Lowest
     - Highest
     - Middle
   * - 0
     - 13 um
     - 6.760 kohm
     - 7.504 uA
     - 17.841 uA
     - 12.672 uA
   * - 1
     - 16.475 um
     - 8.567 kohm
     - 5.917 uA
     - 14.156 uA
     - 10.036 uA
   * - 2
     - 16.535 um
     - 8.598 kohm
     - 5.895 uA
     - 14.106 uA
     - 10.001 uA

Strong-inversion scan
---------------------

K was scanned over 2, 4, 8, 16, 32 and 64, each with Rs centred as above, and the K with the least ratio of highest to lowest current was kept. The last column is the current at 125 C over that at -40 C at tt and 1.2 V, which measures the temperature slope alone.

.. list-table::
   :header-rows: 1

   * - K
     - Rs length
     - Rs at typ sheet
     - Steps
     - Lowest
     - Highest
     - Ratio
     - tt, 125 C over -40 C
   * - 2
     - 26.895 um
     - 13.985 kohm
     - 2
     - 5.03 uA
     - 14.95 uA
     - 2.973
     - 1.907
   * - 4
     - 47.435 um
     - 24.666 kohm
     - 3
     - 5.04 uA
     - 14.96 uA
     - 2.966
     - 1.993
   * - 8
     - 62.55 um
     - 32.526 kohm
     - 3
     - 5.11 uA
     - 14.87 uA
     - 2.912
     - 1.988
   * - 16
     - 73.82 um
     - 38.386 kohm
     - 3
     - 5.19 uA
     - 14.78 uA
     - 2.849
     - 1.960
   * - 32
     - 82.245 um
     - 42.767 kohm
     - 4
     - 5.29 uA
     - 14.71 uA
     - 2.783
     - 1.921
   * - 64
     - 88.77 um
     - 46.160 kohm
     - 4
     - 5.40 uA
     - 14.61 uA
     - 2.707
     - 1.874

The ratio falls as K grows, so the least is at the end of the scan. This is because M2 leaves strong inversion. By the square law, I Rs = Vov1 (1 - 1/sqrt(K)), and with the tt currents at 27 C and 1.2 V (8.29 uA at K = 2, 8.44 uA at K = 64) this gives a gate overdrive of about 0.40 V on M1 and 0.28 V on M2 at K = 2, but 0.45 V on M1 and only about 0.06 V on M2 at K = 64. A larger K moves M2 towards weak inversion and the core towards attempt 1, whose ratio is 2.39. The temperature slope alone is least at K = 2 (1.91), and it is steeper than that of the weak core (1.70) at every K.

Crossings
---------

The crossings pair the MOS and resistor corners the other way from the locked corners. ss_bcs takes the ss MOS models with the bcs rppd and cap_cmim models, and ff_wcs takes the ff MOS models with the wcs ones. Each is run at the nine temperatures and supplies of the iout row, which makes 18 crossing points and 45 points with the locked ones. A current set by one rppd goes as 1/R, and the bcs and wcs sheet resistances alone span 286/234 = 11/9, the whole window. A current with no temperature, supply or MOS dependence would already use the whole window on the resistor corners, so any such dependence takes it out of the window at some point. The summed design meets the locked corners only because the slow NMOS raises its CTAT term where the resistance is high, which cancels part of the resistor spread (Constant-gm reference, section Operation). At the crossings its MOS corner moves the current the same way as the resistor.

Each attempt was run at all 45 points. Attempts 1 and 2 are the cores of Circuits and testbench, centred as in Centring but over the 45 points, and attempt 2 scans K over the same six values and keeps the K with the least ratio over the 45 points. Attempt 3 is the committed schematic in the study's testbench, with both outputs held at 0.55 V and read. It was run as committed and with the R2 segments scanned at 0.8, 0.9, 1.0, 1.1, 1.2, 1.3 and 1.5 times their committed length of 16.25 um, with RS unchanged, and the R2 length with the least ratio over the 45 points is given beside the committed one. The locked points are given for every design, because a design that gains at the crossings can lose at the locked corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Circuit
     - Lowest at the crossings
     - Highest at the crossings
     - Ratio over 45 points
     - Locked points
   * - 1
     - weak inversion, K = 8, Rs 16.535 um
     - 6.37 uA (ff_wcs, -40 C, 1.14 V)
     - 12.78 uA (ss_bcs, 125 C, 1.26 V)
     - 2.393
     - 5.90 to 14.11 uA
   * - 2
     - strong inversion, K = 64, Rs 88.575 um (least ratio of the scan)
     - 5.36 uA (ff_wcs, -40 C, 1.14 V)
     - 13.34 uA (ss_bcs, 125 C, 1.26 V)
     - 2.734
     - 5.41 to 14.65 uA
   * - 3
     - summed PTAT and CTAT, committed (R2 16.25 um)
     - 7.70 uA (ff_wcs, 125 C, 1.14 V)
     - 12.78 uA (ss_bcs, -40 C, 1.26 V)
     - 1.658
     - 9.42 to 10.57 uA
   * - 3
     - summed PTAT and CTAT, R2 19.5 um (least ratio of the scan)
     - 6.99 uA (ff_wcs, 27 C, 1.14 V)
     - 11.42 uA (ss_bcs, 125 C, 1.26 V)
     - 1.633
     - 8.44 to 9.63 uA

No attempt holds 9 to 11 uA at the 45 points, and the least ratio found (1.633) is well above the 1.222 that the window allows. Centred on 10 uA, a current with that ratio would still span 7.60 to 12.40 uA. The case therefore stays listed in signoff/pending (crossings:biasgen).

In the plain cores the MOS corner moves the current little. ss_hot and ff_wcs share the wcs resistor, and at -40 C and 1.14 V attempt 1 gives 5.90 and 6.37 uA there, so the ff MOS corner raises its current by about 8 percent and works slightly against the resistor at the crossings. The crossing points of attempt 1 lie inside the span of its locked points, and its ratio over the 45 points is that of the locked points. In the strong-inversion cores from K = 16 up, ff_wcs at -40 C and 1.14 V gives the lowest current, a little below ss_hot, and at K = 64 the ratio is 2.734 over the 45 points against 2.705 over the locked points. The scan keeps the order it has at the locked points, with the least ratio at K = 64. Centred over the 45 points, that core's Rs is 88.575 um against 88.77 um when centred over the locked points.

The committed design in this testbench gives 9.42 to 10.57 uA at the locked points, as the schematic range in the reference's own page (Constant-gm reference, section Sizing), and 7.70 to 12.78 uA at the crossings, close to the extracted 7.69 to 12.76 uA of the crossings page (Op-amp crossing points, section Reference crossing points). The R2 scan trades one residue for another. A shorter R2 gives more of the CTAT term, whose VGS follows the MOS corner, and a longer R2 leaves more of the PTAT slope uncorrected.

.. list-table:: R2 scan of attempt 3
   :header-rows: 1

   * - R2 segment length
     - Locked points
     - Crossings
     - Ratio over 45 points
     - Middle over 45 points
   * - 13 um
     - 10.86 to 12.50 uA
     - 8.71 to 15.27 uA
     - 1.752
     - 11.991 uA
   * - 14.625 um
     - 10.06 to 11.43 uA
     - 8.15 to 13.89 uA
     - 1.703
     - 11.021 uA
   * - 16.25 um (committed)
     - 9.42 to 10.57 uA
     - 7.70 to 12.78 uA
     - 1.658
     - 10.240 uA
   * - 17.875 um
     - 8.89 to 10.06 uA
     - 7.33 to 12.01 uA
     - 1.638
     - 9.673 uA
   * - 19.5 um
     - 8.44 to 9.63 uA
     - 6.99 to 11.42 uA
     - 1.633
     - 9.208 uA
   * - 21.125 um
     - 7.99 to 9.27 uA
     - 6.65 to 10.92 uA
     - 1.641
     - 8.785 uA
   * - 24.375 um
     - 7.26 to 8.68 uA
     - 6.10 to 10.11 uA
     - 1.658
     - 8.102 uA

The least ratio is 1.5 percent below that of the committed length, but it puts the locked points at 8.44 to 9.63 uA, below the row's 9 uA at the low end, so the committed R2 stays.

The figures come from ``klasize study biasgen --crossings --netlist build/study-biasgen-crossings/biasgen_aee8622.spice --work build/study-biasgen-crossings`` on the working tree on top of commit aee8622. The netlist is that commit's cells/biasgen.spice (``git show aee8622:cells/biasgen.spice``), because the testbench holds only the IOUT ports, VDD and VSS, and the study stops on a netlist with other ports. The run took 106 s with two single-thread ngspice runs at a time, and it writes every step to build/study-biasgen-crossings/report.txt.
