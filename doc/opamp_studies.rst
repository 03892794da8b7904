Op-amp studies
==============

These studies support the sizing of the op-amp (doc/opamp.rst) and are not part of its sign-off.

Model agreement
---------------

``klasize check-model opamp`` holds the equation model to ngspice on every sized point, the hand point and the optimiser's result. At each locked corner it runs the open-loop response (loop broken at DC) and fits a rational function to it. GBW is read off the response, and p2 and the zero of Rz and Cc come from the fit. The zero is taken from a second run with Rz shorted, where the model gives z = gm6/Cc. The sized point of commit 1fac8e7 had a second right-half-plane zero that does not depend on Cc (268 MHz at ff_hot, below gm6/Cc at 516 MHz), so a third run with the Cc area scaled by 1.1 picks out the zero of Cc as the one that moves down by about that factor.

The ratios below are model over ngspice from ``klasize check-model opamp``: on the sized point with the window and the hand point at commit 03887d2, which ended in CHECK-MODEL PASS, and on the sized point of commit 1fac8e7 at that commit. The hand point's ratios were the same in both runs. Every ratio lies within the factor of 1.5 that the check allows. p2 is 0.90 to 1.02 times ngspice on the sized point with the window and was 1.40 to 1.44 times on the sized point of commit 1fac8e7, whose M6 was 0.19 um long against 0.27 um. The equation model takes C1 from the PSP values cgg and cdd plus cjd, which leave out the gate overlap capacitances, and for M6 of the sized point of commit 1fac8e7 at tt these were 22.8 and 20.6 fF against a cgg of 38.1 fF. The missing overlap is the likely cause of the high p2 ratio on that point, whose short M6 makes the overlap a larger share, and the model has not been changed to include it.

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - GBW
     - p2
     - z
   * - sized, window
     - tt
     - 1.048
     - 1.003
     - 1.048
   * - sized, window
     - ss_hot
     - 1.081
     - 0.896
     - 1.063
   * - sized, window
     - ff_cold
     - 1.065
     - 1.023
     - 1.094
   * - sized, window
     - ff_hot
     - 1.218
     - 0.985
     - 1.166
   * - sized, 1fac8e7
     - tt
     - 1.163
     - 1.442
     - 1.018
   * - sized, 1fac8e7
     - ss_hot
     - 1.153
     - 1.433
     - 0.894
   * - sized, 1fac8e7
     - ff_cold
     - 1.197
     - 1.443
     - 1.105
   * - sized, 1fac8e7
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

The simple estimate p2 = gm6/(2 pi CL), printed beside each line, is 1.02 to 1.21 times ngspice on the sized point with the window and was 1.61 to 1.68 times on the sized point of commit 1fac8e7. tests/cases/opamp_m6_1um.toml (M6 at 1 um) is the case where the simple estimate falls outside 1.5 and the model with C1 stays inside.

The second simulation is ngspice .pz, alone and last in its own deck, on the closed unity follower with Rz shorted. It must find a pole between GBW and 10 GBW, with no give-up warning and no pole in the right half plane, and the pole nearest the lowest closed-loop pole of the fitted loop in that band must lie within 20 percent of it.

On the kit's PSP devices, loaded through OSDI, .pz does not complete at any locked corner on either point. It stops at its iteration limit or returns dozens of poles in the right half plane. None of tighter reltol and abstol, other pivot thresholds, gmin raised or lowered, a current input, poles and zeros together, or the input moved to OUT made it complete at any of the eight design and corner pairs, and ngspice refuses .pz with KLU. The .pz is therefore run on a linear copy of the follower, and the command says so in its printout. Each MOS instance is replaced by its small-signal equivalent at the operating point that .ac linearises about: gm, gmb and gds as voltage-controlled current sources, the intrinsic capacitance matrix of PSP, and the overlap and junction capacitances. The intrinsic matrix is not reciprocal (cdg is far from cgd in saturation), so its symmetric part is drawn as capacitors and the remainder as current-controlled sources fed from a capacitance sensor on each node. Cc is the kit's series resistance and capacitance at the corner. With five reciprocal capacitances per device instead, the linear GBW came out 1.0 to 2.3 percent low and the loop gain was up to 81 percent off below 10 GBW, so the whole matrix is needed.

Before its poles are used, the linear copy is run through the same open-loop deck as the real devices. Its GBW, and its loop gain at every point of the sweep up to 10 GBW, must lie within 2 percent of theirs, or the pz step fails. Where ngspice's .pz gives up on the linear copy as well (its iteration-limit message, or no usable pole in the band), the poles are taken from the generalised eigenvalues of the copy's nodal matrices, which the project builds from the same deck, and the printout names the method of each line ("by pz" or "by eigen"). On the op-amp at tt, where .pz completes, the two agree within 4e-6 on every pole up to 1000 GBW (tests/test_modelcheck.py). On the folded-cascode option's hand point .pz gives up at tt, ff_cold and ff_hot, and the eigenvalues are used there (doc/opamp_fc.rst).

The table gives the .pz figures from ``klasize check-model opamp`` on the working tree on top of commit 22e56ea, on the sized point of commit 1fac8e7 and the hand point, which ended in CHECK-MODEL PASS. The run of commit 03887d2 gave pz ratios of 0.978 to 0.986 on the sized point with the window; its poles are not tabled here. GBW is the crossing of the Rz-shorted loop, which sets the band. The fitted pole is the lowest closed-loop pole of the fitted loop between GBW and 10 GBW, and the .pz pole is the one nearest to it.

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
   * - sized, 1fac8e7
     - tt
     - 25.28
     - 25.28
     - 0.03 %
     - 37.51
     - 37.29
     - 0.994
   * - sized, 1fac8e7
     - ss_hot
     - 16.25
     - 16.25
     - 0.03 %
     - 26.77
     - 26.58
     - 0.993
   * - sized, 1fac8e7
     - ff_cold
     - 34.76
     - 34.76
     - 0.05 %
     - 47.87
     - 47.48
     - 0.992
   * - sized, 1fac8e7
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
