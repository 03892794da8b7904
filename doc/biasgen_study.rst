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
