Constant-gm reference (biasgen)
===============================

The reference supplies two bias currents of 10 uA, sourced from VDD into a load near 0.55 V, and is meant to feed the op-amp's IBIAS. Each output is the sum of two currents. A beta-multiplier core gives a current that rises with temperature (PTAT), and a second branch gives the gate-source voltage of an NMOS divided by an rppd resistor, which falls with temperature (CTAT). The two slopes cancel to first order, so the sum stays in the 9 to 11 uA window of signoff/biasgen.limits.toml over every corner, temperature and supply.

The core is NMOS M1 (diode) and M2 (K units of M1) with RS in M2's source, under the PMOS mirror M3 (diode) and M4. In the CTAT branch, M10 copies half the core current into M7, M8 follows so that VGS7 stands across R2, and the PMOS diode M9 carries VGS7/R2. Each output is one PTAT copy and one CTAT copy in parallel (IOUT1 = M5 + M11, IOUT2 = M6 + M12). A start-up branch (MS1 to MS3) injects current from pbias into nbias while nbias is low and turns off once the core runs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IOUT1
     - output
     - 10 uA sourced from VDD
   * - IOUT2
     - output
     - 10 uA sourced from VDD
   * - VDD
     - supply
     - 1.14 to 1.26 V
   * - VSS
     - supply
     - ground and substrate

The core nets pbias and nbias are labelled in the layout, so the startup testbench reaches them on the extracted netlist.

Devices
-------

Every NMOS body is on VSS and every PMOS body on VDD. A device of several units is drawn as that many PCell instances, and the schematic repeats the instance. RS and R2 are rppd segments in series. The sized point is designs/biasgen.toml and the hand point designs/biasgen.hand.toml. Widths and lengths are in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Hand point
     - Sized point
     - Role
   * - M1
     - sg13_lv_nmos
     - 4/1
     - 2.9/3.9
     - core diode
   * - M2
     - sg13_lv_nmos
     - 4/1 x 8
     - 2.9/3.9 x 7
     - core, K units with RS in the source
   * - M3
     - sg13_lv_pmos
     - 8/2
     - 5.48/1.6
     - mirror diode (pbias)
   * - M4
     - sg13_lv_pmos
     - 8/2
     - 5.48/1.6
     - mirror into M1
   * - M5
     - sg13_lv_pmos
     - 8/2
     - 5.48/1.6
     - IOUT1, PTAT copy
   * - M6
     - sg13_lv_pmos
     - 8/2
     - 5.48/1.6
     - IOUT2, PTAT copy
   * - M7
     - sg13_lv_nmos
     - 10/2 x 2
     - 3.35/3.15 x 2
     - CTAT sense
   * - M8
     - sg13_lv_nmos
     - 8/0.5
     - 8/0.5
     - follower, VGS7 across R2
   * - M9
     - sg13_lv_pmos
     - 8/2
     - 5.48/1.6
     - CTAT diode (pctat)
   * - M10
     - sg13_lv_pmos
     - 4/2
     - 2.74/1.6
     - half copy of the core current into M7
   * - M11
     - sg13_lv_pmos
     - 8/2
     - 5.48/1.6
     - IOUT1, CTAT copy
   * - M12
     - sg13_lv_pmos
     - 8/2
     - 5.48/1.6
     - IOUT2, CTAT copy
   * - MS1
     - sg13_lv_pmos
     - 0.3/10
     - 0.3/10
     - start-up pull-up of st
   * - MS2
     - sg13_lv_nmos
     - 2/1
     - 2/1
     - start-up, pulls st down once nbias rises
   * - MS3
     - sg13_lv_nmos
     - 1/1
     - 1/1
     - start-up injection from pbias into nbias
   * - RS
     - rppd
     - 0.5/9.6 x 4 (20.0 kohm)
     - 0.5/20 x 4 (41.6 kohm)
     - core resistor
   * - R2
     - rppd
     - 0.5/16.6 x 4 (34.5 kohm)
     - 0.5/16.25 x 4 (33.8 kohm)
     - CTAT resistor

Operation
---------

In weak inversion the core current is n UT ln(K)/RS, which rises by 1.71 times from -40 to 125 C and goes as 1/R over the resistor corners. In strong inversion it is 2 (1 - 1/sqrt(K))^2/(beta RS^2). The CTAT current is VGS7/R2. On the sized design at tt, VGS7 falls from 0.268 V at -40 C to 0.199 V at 125 C (about 0.42 mV/K, from the dc testbench with v(nx) printed, on the schematic at commit 5ba9b50). Both terms go as 1/R, and the rppd sheet resistance at wcs over bcs is 286/234, exactly the 11/9 ratio that the window allows. The locked corners pair the slow MOS corner with the high resistance (ss_hot) and the fast one with the low resistance (ff_cold). A slow NMOS has a larger VGS, so the CTAT term moves against the resistor, and the sum fits in the window. klasize/blocks/biasgen.py holds these equations (ptat_weak, ptat_strong, ctat and summed), and tests/test_biasgen.py compares the weak-inversion current with a hand calculation.

doc/biasgen_study.rst records the study of the iout row. Plain beta multipliers, centred in the window, span 5.90 to 14.11 uA in weak inversion and 5.40 to 14.61 uA in strong inversion (``make study-biasgen``), so only the summed current can meet the row.

Sizing
------

``make size-biasgen`` (``klasize size biasgen --trials 800 --batch 16 --seed 1``) runs an Optuna study from the hand point. The objective is the drawn area (the Activ of every MOS PCell and the rppd bodies). The search varies M1 and M2 (one unit size and K), the size of the PMOS row (M3 to M6, M9, M11, M12, with M10 at half width), M7, and the lengths of the RS and R2 segments. At every one of the 27 points of the iout row (three corners, each at -40, 27 and 125 C and at 1.14, 1.2 and 1.26 V) both outputs must stay in 9 to 11 uA after they are moved by three times the sigma of the mismatch model at that point. Each candidate runs one deck a point on flat models (doc/sizer.rst).

The committed sizes are those of trial 645, the least feasible area of the 800 trials (12 feasible, none failed), from the run on the tree of commit e731bdc. That study used Optuna's TPE sampler (``klasize size biasgen --search tpe`` today), and a clean clone of commit 8753273 gave the same trial again.

The sized point has not converged. The same search with seed 2 finds no feasible trial in 800, and the model-led search of doc/sizer.rst reaches 189.1 um2 in 800 candidates with seed 1 and 193.6 um2 with seed 2, 39 percent less than the sized point (``klasize bench-search biasgen`` at commit cb0690f). The sized point stays committed because it is signed off, and the reference is sized again with its second tap tree. The hand point does not meet the mismatch constraint, because its outputs moved by three sigma leave the window at ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand point
     - Sized point
   * - drawn area (um2)
     - 345.0
     - 315.8
   * - output range over the 27 points, schematic (uA)
     - 9.351 to 10.687
     - 9.416 to 10.567
   * - largest output sigma of the model (percent)
     - 1.87
     - 1.33

The hand point's sigma is the largest of tt at 27 C, ss_hot at 125 C and ff_cold at -40 C, and the sized point's the largest over the 27 points in the study's report.

Mismatch
--------

The mismatch model in klasize/blocks/biasgen.py gives the relative sigma of one output from the operating point. A gate error dV between M1 and M2 and a ratio error e of the M3/M4 mirror move the core current by (dV + e I/gm1)/(RS + 1/gm2 - 1/gm1). That error reaches the output through the PTAT copy and, through VGS7, the CTAT copy. The M7 gate error, the M10 copy and the two output mirrors add independently. The threshold and current-factor coefficients are those of the op-amp's model (3.9 mV um and 0.5 percent um for one NMOS, 2.2 mV um and 0.33 percent um for one PMOS).

``make mismatch-biasgen`` extracts the layout and runs ``klasize mismatch biasgen --samples 200 --seed 1`` on the extracted netlist. At tt and at the two points where the sized design is nearest the window's ends it compares the sigma of 200 Monte Carlo samples with the model, which must agree within 20 percent, and checks that the nominal current moved by three sigma stays in 9 to 11 uA.

The table is from ``make mismatch-biasgen`` (200 samples a point, seed 1, on the extracted netlist, with the model's operating point taken from the schematic because extraction renumbers the devices) on the tree of commit e731bdc with the sized design. It passed. The nominal current is that of the dc testbench on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Point
     - Nominal (uA)
     - Sigma (percent)
     - Model (percent)
     - Nominal less 3 sigma (uA)
     - Nominal plus 3 sigma (uA)
   * - tt, 27 C, 1.2 V
     - 9.933
     - 1.26
     - 1.23
     - 9.559
     - 10.307
   * - ss_hot, 125 C, 1.14 V
     - 9.401
     - 1.19
     - 1.22
     - 9.066
     - 9.736
   * - ff_cold, -40 C, 1.26 V
     - 10.546
     - 1.33
     - 1.28
     - 10.123
     - 10.968

The highest point of the sign-off run is ff_cold at 125 C and 1.26 V (10.548 uA), 0.002 uA above the point in the table. A 200-sample sigma has a standard error of 5 percent, so the model agrees with the samples within one standard error at every point. The sign-off's iout_mismatch row adds 40 samples at tt, which gave 9.634 to 10.216 uA in ``signoff run signoff/biasgen.toml`` on the tree of commit 22c0ca0.

Start-up
--------

benches/biasgen/startup.sp ramps VDD from 0 V to the corner's supply in 10 us while bench switches hold pbias at VDD and nbias at VSS, releases the hold at the end of the ramp and reads both outputs 5 us later. The fault startup_removed (tests/faults/startup_removed.patch) removes MS3 from the layout and the schematic. Without MS3 the core still starts on leakage at 125 C but stays in the zero state at -40 C, so the faults check catches it at the cold items.

The table gives both outputs (IOUT1 / IOUT2, uA) on the extracted netlist. The column with MS3 is the spec run of ``signoff run signoff/biasgen.toml``, and the column without MS3 is the faults check's patched copy, both on the tree of commit e731bdc with the sized design. The faults check caught the fault at ss_hot, -40 C and 1.14 V, where the core stays at 0.10 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VDD (V)
     - With MS3
     - Without MS3
   * - tt
     - -40
     - 1.14
     - 10.067 / 10.069
     - 0.428 / 0.428
   * - tt
     - -40
     - 1.26
     - 10.244 / 10.247
     - 0.743 / 0.743
   * - tt
     - 125
     - 1.14
     - 9.781 / 9.782
     - 9.758 / 9.759
   * - tt
     - 125
     - 1.26
     - 9.963 / 9.965
     - 9.972 / 9.973
   * - ss_hot
     - -40
     - 1.14
     - 9.933 / 9.935
     - 0.101 / 0.101
   * - ss_hot
     - -40
     - 1.26
     - 10.105 / 10.104
     - 0.276 / 0.276
   * - ss_hot
     - 125
     - 1.14
     - 9.351 / 9.352
     - 9.401 / 9.402
   * - ss_hot
     - 125
     - 1.26
     - 9.547 / 9.548
     - 9.606 / 9.607
   * - ff_cold
     - -40
     - 1.14
     - 10.354 / 10.358
     - 0.321 / 0.322
   * - ff_cold
     - -40
     - 1.26
     - 10.460 / 10.455
     - 0.418 / 0.418
   * - ff_cold
     - 125
     - 1.14
     - 10.295 / 10.296
     - 10.320 / 10.320
   * - ff_cold
     - 125
     - 1.26
     - 10.575 / 10.576
     - 10.547 / 10.548

At ss_hot, 125 C and 1.14 V the startup reading (9.351 uA) lies 0.05 uA below the dc testbench's 9.401 uA, so the output has not fully settled 5 us after release there.

Results
-------

``signoff run signoff/biasgen.toml`` on the tree of commit e731bdc with the sized design ended in SIGNOFF PASS. DRC and LVS passed (30 devices, 4 ports), extraction added 90.0 fF of wiring, and the faults check caught startup_removed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - iout (uA), 18 values a corner
     - 9 to 11
     - 9.758 to 10.259
     - 9.401 to 10.096
     - 10.196 to 10.548
   * - startup (uA), 8 values a corner
     - at least 9
     - 9.781 to 10.247
     - 9.351 to 10.105
     - 10.295 to 10.576

Layout
------

layout/biasgen.py draws the block from designs/biasgen.toml. The core is a 3 x 3 array of M1 and the seven M2 units with M1 in the centre and a spare dummy in one corner slot, so the M2 centroid lies 0.73 um in x and 0.56 um in y off M1, because K is odd. Every row ends in shorted dummies. The M7 units stand between dummies with M8 beside them, and the four RS and four R2 segments run as parallel lanes below. The PMOS devices form one row in a single NWell with an ntap ring, and the NMOS devices share a ptap ring. A substrate guard ring on VSS surrounds the block. The bounding box is 49.54 x 34.74 um (1721 um2).

.. image:: biasgen_layout.png
   :alt: layout of the reference

lef/biasgen.lef is written by ``klasize lef biasgen`` from the built GDS, and ``klasize rules`` finds nothing on the layout.

Bias range for the op-amp
-------------------------

Over the locked corners, temperatures and supplies the outputs span 9.40 to 10.55 uA after extraction, and 9.07 to 10.97 uA with three sigma of mismatch. The op-amp is signed off with IBIAS from 9 to 12 uA (rows gain_ibias, gbw_ibias, pm_ibias and idd_ibias of signoff/opamp.toml), which covers this range.

At the crossings, where the MOS and resistor corners are not paired as in the locked corners, the reference leaves the window. doc/crossings.rst gives 7.69 uA with ff MOS and wcs passives and 12.76 uA with ss MOS and bcs passives. The compensation relies on the slow NMOS meeting the high resistance, so a process whose MOS and rppd corners move independently would see those currents, and the op-amp would then be biased outside its signed-off range. The case stays in signoff/pending (crossings:biasgen).
