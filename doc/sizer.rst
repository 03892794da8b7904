Sizing tool
===========

``klasize size BLOCK`` runs an Optuna study whose objective is the drawn area of the block. Each trial is one candidate, and its figures come from ngspice runs of the block's own bench decks at every point of its study. A candidate of the op-amp costs 42 runs (the loop and dc benches at seven points and IBIAS of 9, 10 and 12 uA), and a candidate of the reference costs 27 (its operating-point deck at every corner, temperature and supply of the iout row). Every run is one deck with one candidate at one point and one current. It runs in its own folder with a copy of the kit's .spiceinit and one ngspice thread. The folder of a run that succeeds is removed, and a failed run's folder is kept under build/size/BLOCK/runs/ with its deck and log.

Search
------

The search is led by the equation model, which costs no simulation (klasize/search.py). Each device's operating point is read from device grids instead of a simulator. The grids hold ids, gm, gds, cgg, cdd and cjd of one finger over 11 lengths from 0.13 to 4 um, 7 finger widths from 0.3 to 20 um, VSB from 0 to 0.6 V, VDS from 0.05 to 1.3 V and VGS from 0 to 1.3 V, for each process and temperature of the block's points. They are swept once on the flat models and kept in build/tables/. Lookups interpolate log ids, gm/ID, log gds and the capacitances multilinearly in log L, log W and the three voltages. The node voltages come from a few passes through the bias chain. For the op-amp these are the M8 diode, the tail, the pair, the mirror and M6 at IBIAS, with the follower's output at its input. For the reference the core current is the root of VGS1(I) = VGS2(I/K) + I Rs above the zero state, and the CTAT branch follows. The equation model of each block then gives its figures for arrays of candidates at once.

The search runs in two stages.

1. The model is searched over the whole space by the cross-entropy method (three restarts of 24 passes of 1024 candidates). The first batch is the model's least-area candidates at margins of 0 to 20 percent on every constraint, because the model's error is not known yet.
2. Every later batch is taken inside a trust region around the least-area candidate that met every constraint in simulation. The model is corrected there by the simulations already run: each column of violations (a row at a point and IBIAS current) moves by its error at the nearest simulated candidate. The cross-entropy method finds the corrected model's least area in the region (20 passes of 512), and the batch holds that point at a ladder of margins, in multiples of the corrected model's error on the last batch. The region grows by 1.5 after a batch that lowered the least area and shrinks by 0.6 after one that did not, between 0.02 and 0.4 of each parameter's range.

The proposals enter the Optuna study as queued trials, so the journal, resumption and shared storage work as they do for TPE. The history that the correction reads is the study's completed trials, with each trial's violations kept in its attributes. ``klasize size BLOCK --search tpe`` runs Optuna's TPE sampler alone, as before.

The two searches were measured against each other with ``make bench-search`` (``klasize bench-search opamp``) and ``klasize bench-search biasgen``, which run each search at seeds 1 and 2 for 800 trials in batches of 16 and read the least feasible drawn area after 100, 200, 400 and 800 simulated candidates. The studies ran on the working tree that became commit cb0690f, and the tables were read on that commit (build/perf/search.txt and build/perf/search-biasgen.txt).

.. list-table:: Op-amp, least feasible drawn area (um2)
   :header-rows: 1

   * - Search, seed
     - 100
     - 200
     - 400
     - 800
   * - TPE, 1
     - 563.4
     - 530.4
     - 483.0
     - 442.7
   * - TPE, 2
     - 665.8
     - 613.0
     - 554.8
     - 451.8
   * - model, 1
     - 334.9
     - 328.0
     - 327.5
     - 310.5
   * - model, 2
     - 344.6
     - 328.2
     - 316.9
     - 314.7

.. list-table:: Reference, least feasible drawn area (um2)
   :header-rows: 1

   * - Search, seed
     - 100
     - 200
     - 400
     - 800
   * - TPE, 1
     - none
     - none
     - none
     - 315.8
   * - TPE, 2
     - none
     - none
     - none
     - none
   * - model, 1
     - 213.8
     - 203.5
     - 194.9
     - 189.1
   * - model, 2
     - 201.8
     - 201.8
     - 193.8
     - 193.6

The model search was kept as the default. On the op-amp it reaches in 100 candidates less area than TPE in 800, and below the 370.9 um2 that TPE found in 1600 trials with seed 2. On the reference, TPE found 12 feasible candidates in 800 trials with seed 1 and none with seed 2, because the window with three sigma of mismatch leaves a thin feasible region, while the model search found feasible points within its first 100 candidates with both seeds. The best area now known for the op-amp's committed specification is 310.5 um2 (model, seed 1, 800 candidates). At 400 candidates the model search is 2.1 percent above it with seed 2 and 5.5 percent with seed 1, so the target of 2 percent at 400 candidates is missed by both seeds (signoff/pending, sizing:search_target). With seed 1 the least area stayed at 327.5 to 328.0 um2 from candidate 140 to 500, while the trust region worked along one stretch of the gain, phase-margin and offset boundary, and it fell to 310.5 um2 after the region moved.

The floorplan estimate follows the placement of layout/opamp.py, and on 24 designs laid out by that script (tests/cases/opamp_boxes.toml, checked by tests/test_floorplan.py) it lies within 0.25 percent of the drawn box. The reference has no floorplan estimate.

Convergence
-----------

``klasize size`` runs a second study with the next seed and the same budget after the first, in the work folder's second/ (or as study BLOCK-seedN in a shared database), and ends its report with both least areas and the gap between them, relative to the smaller. A gap of at most 2 percent prints CONVERGENCE PASS. A larger gap, or a second run that found no feasible trial, prints CONVERGENCE FAIL and the command exits 1 after it has written the design. ``--second-seed none`` skips the second run, which fails the check. Among feasible trials whose drawn areas lie within 1 percent of the least, the one with the smallest floorplan estimate is taken.

The default budgets were set by that rule. A run with seed 2 and four times the candidates was continued from the seed-2 study of ``klasize bench-search`` (``klasize size BLOCK --trials 3200 --seed 2 --second-seed none --work build/perf/search/BLOCK/model-seed2`` with the search of commit cb0690f, stopped after 2600 candidates for the reference).

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
     - Seed 1 at the budget (um2)
     - Seed 2 at four times the budget (um2)
     - Less area with seed 2
   * - opamp
     - 400
     - 327.5
     - 306.9
     - 6.3 percent
   * - opamp
     - 800
     - 310.5
     - 303.1
     - 2.4 percent
   * - biasgen
     - 200
     - 203.5
     - 193.6
     - 4.9 percent
   * - biasgen
     - 400
     - 194.9
     - 192.7
     - 1.1 percent

``make size-biasgen`` runs 400 candidates, which meets the rule. ``make size`` runs 800, the largest budget that was measured, and misses the rule by 0.4 percent (signoff/pending, sizing:budget). A larger budget was not measured, because its check needs 6400 candidates with the second seed.

Runs
----

The decks are those that signoff runs, the committed bench text with the candidate's netlist. The dc benches print a few more operating-point values, for the op-amp's offset model and the reference's mismatch model. What differs is the model lines. In the kit, each sg13_lv_nmos and sg13_lv_pmos instance includes the PSP parameter file inside the device subcircuit, so every instance evaluates six model cards of about 370 parameters each. The second design review (R11) measured that a deck of N transistors parses in about 0.15 s plus 2.7 ms an instance.

The runner reads the kit's corner sections once a run instead (klasize/flat.py). For each corner it parses the section that the corner names in cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib, with the files they include, and evaluates every parameter expression in Python. Each distinct device geometry of a candidate then gets one numeric model card and one small wrapper subcircuit at the top level of a flat model file:

.. code-block:: spice

   .subckt sg13_lv_nmos_w3630n_l2550n_ng1 d g s b
   Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp_w3630n_l2550n_ng1 w=3.63e-06 l=2.55e-06 nf=1 mult=1 as=1.23e-12 ...
   .ends sg13_lv_nmos_w3630n_l2550n_ng1

The card cannot be shared between geometries, because the kit's card holds w and l in iginvlw, ng in cfrw, and pre_layout in dlq and lov. The wrapper applies the kit's own as, ad, ps and pd formulas, taken from the branch of the kit's subcircuit that ng selects, and keeps the inner name Nsg13_lv_nmos, so a probe such as ``@n.xdut.xm1a.nsg13_lv_nmos[gm]`` reads the same value on both paths. rppd and cap_cmim are flattened the same way. The committed op-amp has seven geometries, counting Rz and Cc.

The file is written once for each corner and geometry set under the work folder's models/, and is removed after each batch. Its first lines name its generator, the kit sections and files it came from and their sha256. It is never committed. A kit line that the generator does not know, a missing kit file, a corner section that the kit does not have and a device other than the four above each stop the run with the reason.

The flat path serves the optimiser runs of both blocks and ``klasize bench-sizer``. signoff always runs the kit's own subcircuits. The hand point, ``klasize budget``, ``klasize check-model``, the reference study and every Monte Carlo run also keep the kit's subcircuits, which costs them a few seconds each.

Proof of equality
-----------------

``make prove-flat`` (``klasize prove-flat``) runs every bench of both blocks on the kit's subcircuits and on the flat path and compares every figure that each run prints. It covers each locked corner at every temperature and supply that a row of the bench names, and the crossings ss_cold, ss_bcs and ff_wcs, on the committed design and on one candidate drawn from the search space with seed 1. That is 160 pairs of runs. It writes klasize/flat_proof.toml with the sha256 of the seven kit files and the largest difference of each bench.

The runner uses the flat path only on a kit whose sha256 that file lists with a largest difference of at most 0.1 percent. On any other kit it prints a note and runs the kit's subcircuits. tests/test_flat.py repeats the whole comparison in CI and fails past 0.1 percent, and also holds the committed file to the installed kit.

The table is from ``klasize prove-flat`` on a clean clone of commit 8753273.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Runs
     - Largest difference
     - Where
   * - opamp
     - loop, slew, psrr, noise
     - 14 each
     - 0
     - every figure equal
   * - opamp
     - dc
     - 14
     - 1.8e-5 percent
     - vos_mv, committed design at ff_hot
   * - biasgen
     - dc
     - 60
     - 5.0e-5 percent
     - iout_ua, committed design at ss_hot, -40 C, 1.14 V
   * - biasgen
     - startup
     - 30
     - 8.7e-4 percent
     - iout_ua, drawn candidate at ss_hot, -40 C, 1.14 V

Throughput
----------

``make bench-sizer`` (``klasize bench-sizer opamp --candidates 16 --seed 1``) runs the same 16 op-amp candidates (the hand point and 15 drawn from the search space) twice with one worker. The baseline is the plain deck a designer would write, which is the same decks on the kit's own subcircuits with no node seeds. The production runner is the flat path. The benchmark fails if any figure of any candidate differs by more than 0.1 percent, and writes build/perf/sizer.txt. Its times are CPU-seconds of klasize and ngspice together, and the stepping share is the fraction of decks whose operating point needed dynamic gmin stepping.

.. list-table::
   :header-rows: 1

   * - Runner
     - CPU-seconds
     - Per candidate
     - Decks
     - Gmin stepping
   * - baseline, kit subcircuits
     - 130.5
     - 8.16 s
     - 672
     - 71.7 percent
   * - production, flat models
     - 34.2
     - 2.14 s
     - 672
     - 71.4 percent

The speedup is 3.82, and the largest figure difference is 0.027 percent (vos_mv of candidate 1 at ff_wcs and 12 uA), from the run on a clean clone of commit 8753273.

Before the batched decks were removed, the layouts of a deck were measured on the flat models with the same 16 candidates and one worker, by a script on the working tree that was not committed. The times below are ngspice CPU-seconds only.

.. list-table::
   :header-rows: 1

   * - Deck layout
     - ngspice CPU-seconds
     - Largest difference against the baseline
   * - 16 candidates and three currents a deck (the former runner)
     - 113.4
     - 0.008 percent
   * - one candidate, three currents a deck
     - 26.8
     - 0.28 percent (vos_mv)
   * - one candidate, one current a deck (kept)
     - 30.3
     - 0.027 percent (vos_mv)

A deck of many copies must converge for all of them at once, so it needs gmin stepping on a large matrix, and with the per-instance cost gone that dominates. Three currents in one deck were 12 percent faster than one current a deck, but the follower's offset moved by up to 0.28 percent, because the larger deck converges along another path and the offset of a few hundred microvolts sits near the solver's tolerance. One current a deck follows the baseline's path and was kept.

Node seeds were tried on one candidate's dc deck at tt. With .nodeset on every net within 0.1 V of the solution, the deck ran in 19 ms against 75 ms, because the operating point no longer needed gmin stepping. The offset moved from 5.990 to 5.829 mV with seeds within 30 mV, which is 2.7 percent. Only reltol of 1e-6 with vntol of 1e-9 brought it back to 5.990 mV. The runner therefore sets no seeds and no options of its own, and about 71 percent of its decks still step.

Shared studies
--------------

A study is kept in Optuna's journal file under the work folder by default, and ``klasize size`` resumes it where it stopped. The journal serves one process, so trials that it holds as running when a process opens it were left by an interrupted run and are marked failed.

``klasize size BLOCK --storage URL`` keeps the study in a database instead, so that several processes work on it together. Each process asks for at most a batch of trials at a time and only as many as the trial count still allows, so the processes complete exactly that count between them, and trial numbers are given out by the database. A process records a heartbeat for the trials it holds every 30 s, and a trial with no heartbeat for 300 s is marked failed and asked again by another process. A process that finds the remaining trials running elsewhere waits for them, then writes the same report and design as the others. Give each process its own ``--seed``, because two samplers with one seed draw the same start-up candidates. The batch size and start point must be the same in every process, and the study refuses a process that differs.

On one machine, SQLite serves:

.. code-block:: sh

   klasize size opamp --storage sqlite:///build/size/opamp.db --seed 1 &
   klasize size opamp --storage sqlite:///build/size/opamp.db --seed 2 &

Across machines, every machine needs a checkout of the same commit, the same kit under PDK_ROOT and a database driver (``pip install psycopg2-binary`` for PostgreSQL, which the project does not install). Each then runs ``klasize size opamp --storage postgresql://USER@HOST/klasize --seed N`` with its own N. The run folders stay on each machine. A URL that cannot be read stops the command before anything is written. tests/test_storage.py runs two processes on one SQLite study. No run has used PostgreSQL or MySQL.
