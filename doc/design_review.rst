Design review
=============

The plan comes with a design review whose findings R1 to R8 are folded into it. A second review of the plan and the specification raised three more cases, a review of the parts added for the second release raised R9 to R12, and a test of the hand-over raised H1. This table keeps each finding with the fix in the project and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so, and signoff/pending holds the part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A beta multiplier without its start-up branch starts by itself on leakage when hot, so the start-up fault can only be caught at the -40 C items, where a plain PTAT core also failed the startup row.
     - blocks sign-off
     - The reference sums a PTAT and a CTAT current, the startup bench reads the outputs 5 us after release, and the fault is expected at the -40 C items.
     - The startup table of doc/biasgen.rst, with and without MS3 on the extracted netlist at commit e731bdc, where the core stays at 0.10 uA at ss_hot, -40 C and 1.14 V without it. The faults check of ``signoff run signoff/biasgen.toml`` catches startup_removed in every CI run (at commit 43b5857 among others).
   * - R2
     - The cmim PCell has its plates on Metal5 and TopMetal1, so routing on Metal1 to Metal3 leaves Cc floating and LVS fails.
     - blocks sign-off
     - layout/opamp.py reaches the Metal5 plate (OUT) and the TopMetal1 plate (nz) through via stacks, counted in the floorplan estimate.
     - The drc and lvs checks of ``signoff run signoff/opamp.toml`` (cap_cmim between nz and OUT), and its lef check on lef/opamp.lef with obstructions on Metal1 to TopMetal1, in every CI run.
   * - R3
     - Halving Cc raises GBW, so a fault named on the GBW row can never be caught.
     - blocks sign-off
     - The cc_half fault names the pm row only.
     - The faults check of ``signoff run signoff/opamp.toml`` catches cc_half on spec:pm (35.96 deg at ff_cold at commit f214400; 40.95 deg on the sized point of commit 1fac8e7), in every CI run.
   * - R4
     - With the zero far above the crossing, shorting Rz costs only 2 to 3 degrees.
     - blocks sign-off
     - Rz is set at pole-zero cancellation with C1 counted, 1/gm6 + 1/(2 pi Cc p2), taken as the largest value over the seven points (``klasize size opamp --hand``).
     - The faults check of ``signoff run signoff/opamp.toml`` catches rz_short on spec:pm (37.60 deg at ff_cold at commit f214400; 46.99 deg on the sized point of commit 1fac8e7), in every CI run. The cancellation value is compared with a hand calculation in tests/test_model.py.
   * - R5
     - The mismatch library gives one device's sigma, so a pair's difference is sqrt(2) larger, and a 40-sample sigma is too noisy to size on.
     - blocks sign-off
     - The offset model counts both pairs with sqrt(2) and the current-factor term, and the hand point holds it at or below 1.6 mV at every point.
     - tests/test_model.py (offset model against a hand calculation), ``klasize budget opamp``, and the offset_sigma row of the sign-off run (40 samples). ``make mc500`` on the extracted netlist at commit f214400 gave a sigma of 1.476 mV over 500 samples against 1.517 mV from the model, a ratio of 1.028 (1.497 against 1.530 mV at commit 1fac8e7).
   * - R6
     - Leaving C1 out of the second pole puts p2 off by a factor of 2 once M6 is longer than about 1 um.
     - wrong result
     - The model uses p2 = gm6 Cc/(2 pi (C1 C2 + Cc (C1 + C2))) with C1 from the operating point, and keeps the PMOS devices short.
     - tests/test_model.py (p2 with C1 against a hand calculation), and ``klasize check-model opamp`` at commit 1fac8e7, where p2 of the model lies 1.40 to 1.44 times the fit of ngspice .ac on the sized point and inside the factor of 1.5 at every locked corner (doc/opamp_studies.rst). tests/cases/opamp_m6_1um.toml is the 1 um M6 case.
   * - R7
     - ngspice exits 0 after a failed measure and after a .pz that gives up.
     - wrong result
     - The reader holds every expected figure and treats a failed measure, a give-up warning, an unparsed value or a non-finite figure as a failed run.
     - tests/test_ngspice.py and tests/test_modelcheck.py (a give-up output, right-half-plane poles and no pole in band each fail). On the kit's PSP devices .pz gives up or returns right-half-plane poles at every locked corner, so ``klasize check-model opamp`` runs it on the closed follower linearised at the operating point, whose open-loop response must lie within 2 percent of the real one up to 10 GBW. On the working tree on top of commit 22e56ea the command passes at every locked corner on both points.
   * - R8
     - The gain at ff, 125 C, 1.14 V was up to 1.1 dB below ss_hot.
     - costly
     - ff_hot is a locked corner, and the hand point holds every binding row on paper at all seven points with 1 dB of gain and 3 degrees of phase margin kept for extraction.
     - ``klasize budget opamp`` and tests/test_tables.py. doc/crossings.rst holds the loop and dc testbenches at ss_cold, ss_bcs and ff_wcs on the extracted netlist, where every binding row holds.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Resolution
     - Test or run
   * - 1
     - Least-area sizing of the reference has no mismatch constraint, so small core and mirror devices can put about one output in ten below 9 uA while both rows pass without samples.
     - Fixed. The optimiser holds both outputs, moved by three sigma of an operating-point mismatch model, inside 9 to 11 uA at all 27 points, and a Monte Carlo run checks the model and the window at the points nearest the window's ends.
     - ``make mismatch-biasgen`` at commit e731bdc with the sized design: 200 samples a point on the extracted netlist gave 1.19 to 1.33 percent against 1.22 to 1.28 percent from the model, and 9.07 to 10.97 uA at three sigma.
   * - 2
     - A 9.5 uA floor on the lowest current leaves a highest-to-lowest ratio of 1.158 where the window allows 1.222, so a design that could meet the iout row would be recorded as out of reach.
     - Fixed. The reference sums a PTAT and a CTAT current and is sized with no raised floor, centred by the window and the mismatch spread alone.
     - ``signoff run signoff/biasgen.toml`` at commit e731bdc with the sized design: 9.40 to 10.55 uA over every corner, temperature and supply, and at least 9.35 uA in the startup row.
   * - 3
     - The op-amp was to be sized and signed off at exactly 10 uA, while its reference can supply from about 9 to 11.6 uA, and the gain falls as the bias current rises.
     - Fixed. The hand point holds every binding row on paper at IBIAS of 9, 10 and 12 uA, and signoff/opamp.toml has rows gain_ibias, gbw_ibias, pm_ibias and idd_ibias at 9 and 12 uA.
     - ``signoff sim signoff/opamp.toml loop --schematic --corner ff_hot`` at commit 82dbf1b gave 60.76 dB at 10 uA and 60.48 dB at 12 uA, a fall of 0.28 dB against the 0.6 dB that the case estimated.

Review of the second release
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R9
     - At ss_bcs the op-amp and its reference draw 138.8 uA together, and a full feed tap for the second tree takes the block past 150 uA. The reference's 12.4 uA there leaves the op-amp below 56 dB at the ends of its window.
     - wrong result
     - Op-amp part fixed: the op-amp is sized for IBIAS of 7.5 to 13 uA and VDD/2 +- 150 mV, and signoff/opamp.toml holds gain, GBW, phase margin and supply current at IBIAS of 7.5, 9, 12 and 13 uA and over the window. The combined block opamp_biased is built and signed off. Not built yet: the second tree's feed tap, which is to be scaled down.
     - Op-amp part: ``signoff run signoff/opamp.toml`` at commit f214400 ended in SIGNOFF PASS with the rows at 7.5 and 13 uA (least gain 57.02 dB at ff_hot, 13 uA, 150 mV above VDD/2), and the crossings run of doc/crossings.rst at the same commit gave 57.11 dB at ss_bcs, 13 uA. Combined block: ``signoff run signoff/opamp_biased.toml`` at commit b209775 ended in SIGNOFF PASS, and the crossings run of doc/crossings.rst (commit f1a6073, the same design) gave 102.9 uA of supply current and 57.53 dB of gain at ss_bcs, with every op-amp row met at ss_cold, ss_bcs and ff_wcs. The second tree's feed tap is not built, so its share of the supply current at ss_bcs is not run yet (pending: review:R9).
   * - R10
     - A plain NMOS mirror for the sinks leaves no room for mismatch, because the diode's VGS runs from 0.55 to 0.70 V against the sinks' 0.65 V.
     - costly
     - Not built yet. The diode's drain is to be held at the sinks' voltage.
     - Not written yet (pending: review:R10, release:bias_tap_tree).
   * - R11
     - Node seeds that a runner can make do not give the batching gain, and the kit evaluates its model cards once for every transistor.
     - costly
     - The runner reads each corner's sections once a run into flat model files and runs one candidate, point and current a deck, with no seeds (doc/sizer.rst).
     - tests/test_flat.py::test_the_flat_path_equals_the_kit_on_every_bench_at_every_point (160 pairs of runs, every figure within 0.1 percent), and ``make bench-sizer`` on a clean clone of commit 8753273, which gave a speedup of 3.82 with every figure within 0.027 percent.
   * - R12
     - The plan's CI budget added up to 88 minutes on 2 cores.
     - costly
     - The budget is set from measured 2-core times, 27 minutes in all.
     - ``taskset -c 0,1 bash .ci/run`` with an empty HOME on a clean clone of commit aee8622, with all four blocks: green in 527 s, every part within its budget (the table in the README, section CI).
   * - H1
     - The macromodels shipped unfitted and missed the extracted GBW by up to 68 percent.
     - wrong result
     - Fitted sets committed in va/ and held to a fresh fit.
     - tests/test_va.py at every corner, and ``make va`` on commit 41364ff.
