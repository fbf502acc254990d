Design review
=============

The plan of the channel was reviewed before any design work by reading it against the specification, with hand arithmetic and small behavioural models and no circuit simulation. Each finding below was shown with a failing case, and the plan was changed before the blocks were designed. A second reading of the plan later added the cases in the second table, the review of the revised plan the third, and the review of the drawn design the fourth. The last column names the test or run in this project that covers the case, or says plainly that the covering part is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A1's 300 to 400 kOhm output drives the bandpass input directly (about R1/(1 + 2j) at f0). A1 falls to about 27 dB, f0 moves to 120 kHz and the channel gives about 48 dB.
     - Blocks the design
     - An NMOS source follower on each A1 output inside ``first_stage``, with its 1/gm counted in R1.
     - ``channel`` (``gain_db`` at every corner, rows ``gain`` and ``function_typ``), with A1 loaded by the real bandpass in ``snica``. The ``model`` bench's A1 run holds the followers with the bandpass pair as their load, and its gain enters the model that row ``model_gain`` holds to the transistors.
   * - 2
     - R2 in rppd carries about half of Cb to substrate. Simulated as one instance, the kit model hides it. Split into sections, Q rises from 2 to 4.5 and the gain by 6.8 dB.
     - Misses the gain row on silicon
     - Cb near 3 pF and Ca near 4.5 pF, R2 near 0.88 MOhm. Every rppd above 200 kOhm is netlisted as at least ten series units.
     - ``loops`` prints ``bp_q`` at every corner. The ``gain`` row.
   * - 3
     - A plain binary search truncates, so the residual lies between 0 and 20 uV, and with the comparator offset the worst case reaches 31 to 35 uV.
     - Misses ``offset_trimmed``
     - Every trial is made half an LSB low (``half``), released at ``done``, so the code rounds. The comparator is designed for a 2.5 mV sigma.
     - The logic test in ``make test`` and the ``logic`` bench around the model set offsets 0.1 LSB on each side of every code threshold in both signs (row ``logic_bench``). Row ``offset_trimmed``. Project row ``comparator_design`` holds the offset sigma of ``comparator`` to 2.5 mV.
   * - 4
     - A register reset to code 0 saturates the output during the wait, and the MSB trial then overshoots at the slow corner, losing the MSB for offsets of 10 to 19 uV.
     - Misses ``offset_trimmed`` at the slow corner
     - Code 64 is held from reset through a 14-period wait that is the first trial, and ``done`` comes at 108 periods.
     - The logic test checks code 64 and ``half`` through the wait and ``done`` within 111 periods. The ``logic`` bench runs the model at 0.1 LSB from every threshold, and the same cases pass on the slow and fast corners' model parameters outside CI (``doc/notes/voted_trial_settling.md``). The model sweep of the offset in 0.25 uV steps is not built. Row ``offset_trimmed`` at the slow corner.
   * - 5
     - Each strobe sees about 15 uV rms of input noise on silicon, so the last two bits are close to random and about 10 % of parts end outside 30 uV. ngspice transients are noiseless and can't show it.
     - Misses the offset requirement on silicon
     - The last four trials, which the redundant steps can't correct, are each decided by a majority of five strobes, one every 2 periods.
     - ``make cal-noise`` calibrates 1000 fixed-seed parts on the model with seeded noise at each corner and records the share inside 30 uV in ``doc/cal_noise.md``. A stretch row prints the share of 40 parts at typ from the ``logic`` bench.
   * - 6
     - The trim path's own 300 kOhm is inside the IP and gives about 70 nV/rtHz, against the 40 nV/rtHz row.
     - Blocks the noise row
     - The noise figure counts everything but the detector's resistance. The passive trim path is the first attempt, an electronically cooled output resistance the second.
     - ``noise`` prints ``input_nv`` (the row), ``amplifier_nv`` and ``total_nv``.
   * - 7
     - Ripple that enters after the modulator leaves at a beat frequency (190 kHz ripple at 10 kHz). A bench that reads only ``fripple`` passes a failing channel.
     - The bench passes a failing design
     - The measurement reads the output at ``fripple`` and at each difference with the chopper harmonics 1 to 7, over whole 10 kHz cycles, and refers the worst to the input by the run's own gain.
     - ``tests/test_measure.py`` and ``tests/test_channel_post.py``: a record with a 10 kHz line and no 190 kHz line, lines in both orders, and garbled and missing records, which fail.
   * - 8
     - Swapped bandpass capacitors move the gain by only 3.5 dB, and a wrong-sign CMFB voids the run rather than failing a row.
     - The fault check fails
     - Plant R2 at R1's value, caught by a row on the model's gain. The start-up bench prints the run's length when the common mode never settles.
     - The ``faults`` check of ``signoff run`` plants each patch in a copy: ``tests/faults/bandpass_r2.patch`` must fail the project row ``model_gain_range`` (the model's gain fell to 28.3 dB at typ in a scratch run), ``tests/faults/cmfb_sign.patch`` must fail ``startup`` (300 us, the run's length, at typ in a scratch run, with LVS still matching), ``tests/faults/logic_sign.patch`` must fail ``logic_bench``, and in ``signoff/core.toml`` ``tests/faults/crossed_pair_unit.patch`` must fail LVS.
   * - 9
     - The trim path is rppd and cap_cmim while the detector model is fixed, so the match moves from 3 % at the typical corner to about 9 % at the others.
     - Margin
     - Quote the match at the typical corner only, and size the trim range for the untrimmed offset with a 9 % mismatch.
     - ``channel`` prints ``offset_before_uv`` at every corner and sample (row ``offset_untrimmed``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A1 also amplifies its own DC offset by about 70, and at 1.08 V its outputs swing only about +-0.2 V. An input offset of 1.5 mV sigma would clip one side at 3 sigma and cost gain, while the gain row runs without mismatch.
     - Gain on silicon
     - None needed so far. A scratch run of ``first_stage`` over ten mismatch seeds at the typical corner gave 44 mV rms at its outputs (87 mV worst), against a swing of +-0.232 V at the slow, cold corner.
     - Project row ``gain_mismatch`` holds ``channel.gain_db`` of the mismatch runs to 54 to 63 dB at every corner.
   * - 2
     - Only bits 1 and 0 are voted. With 15 uV rms per strobe, a wrong MSB decision near a multiple of four codes ends the search 35 uV off, and later bits can't correct it.
     - Offset on silicon
     - Still open. A voted re-trial two codes below after bit 2, and a gate on the noisy model run, are planned.
     - Listed in ``signoff/pending`` as ``revote-upper-bits``.
   * - 3
     - The cooled trim path's amplifier offset appears at the trim node ahead of the modulator, and 1.44 mV of it uses up the whole trim range.
     - Offset, with the cooled trim path
     - The cooled output's amplifier is designed for an input offset sigma of at most 0.3 mV, so that 3 sigma and the charge injection stay inside +-1.1 mV. It reaches 341 uV at typ, so chopping or auto-zeroing its pair is still open.
     - Project row ``trim_offset`` (``trim`` bench, 20 samples at every corner), listed in ``signoff/pending`` while it misses. The channel's mismatch runs print ``offset_before_uv`` and the trim code.
   * - 4
     - The psrr runs have no mismatch, so matched halves cancel ripple that a real part passes (about 45 dB with 1 % mismatch in A1's sources).
     - The bench passes a failing design
     - The psrr bench finds each sample's trim code in a short run at code 64 before it applies the ripple.
     - Project row ``psrr_mismatch``: two fixed-seed samples at every corner and ripple frequency. ``make psrr-seeds`` records more seeds in ``doc/psrr_seeds.md``.
   * - 5
     - The plan did not say what a falling ``enable`` does. Read as a level, it would drop the trim after every power-up, and a short pulse would never finish.
     - Offset in use
     - A rising edge of ``enable`` starts a calibration from code 64. A falling edge neither stops it nor changes ``code`` or ``done``.
     - The logic test in ``make test`` runs a one-period pulse and an early fall, and checks the code and ``done`` after ``enable`` falls.

Review of the revision
----------------------

The plan was revised after the first transistor-level cut (cooled trim output, two-level trim decoder, drawn core, CPU budget as ratios, a search that corrects one noisy decision) and read again against the specification, the revised plan and the first cut's measured figures, with hand arithmetic and no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - With Rf (4.8 MOhm) and a 15 MOhm DAC resistor in rppd on the trim node, their capacitance to substrate moves the cooled loop's crossover to about 225 kHz. At 200 kHz the node then looks like 402 kOhm, each long line adds its noise, and the channel gives about 57 nV/rtHz.
     - Blocks the noise row
     - Only the amplifier's gate, Rf and the 1 pF capacitor touch the trim node. Rf is rhigh. The DAC drives the amplifier's gain-setting node, so its step and noise are divided by the loop gain. The gain is an rhigh load on an rppd-biased transconductance, so Rf/(1 + A) tracks rhigh.
     - ``noise`` prints ``input_nv`` (row ``noise``) and ``trim_nv_1k``. ``trim`` prints ``rout_kohm`` (project row ``trim_rout``, 270 to 330 kOhm). ``loops`` prints ``trim_pm_deg`` (project row ``trim_loop``). The DAC drives a second input pair of the amplifier rather than a resistor (``doc/notes/trim_injection.md``).
   * - 11
     - The correcting search is paid from 12 spare periods, but ``done`` comes 550 us after ``enable``, so only 10 are spare. Two voted re-trials would shorten the upper trials until the noiseless run reverses a decision itself.
     - Blocks ``cal_time``, misses the offset row on silicon
     - A sub-binary search (steps 32, 16, 8, 4, 4, 2 and 1 codes from code 64, clamped, the second 4-code step voted) that ends at the best code with any one decision flipped, with ``done`` within 600 us.
     - The ``logic`` bench flips each single decision in turn (row ``logic_bench``), and the logic test in ``make test`` does the same with an ideal comparator. The trial before the 2-code step is voted as well as the plan's three, because no later step can undo a wrong decision there either. Row ``cal_time`` holds the search on transistors.
   * - 12
     - The cooled amplifier's gate is the only gate on the trim node, so supply coupling there is chopped and amplified like the detector. A pair in a well at ``vdd`` or a plain tail gives 40 to 50 dB.
     - Blocks the supply-rejection row
     - The pair sits in its own well tied to its sources, the tail is cascoded, and the output stage and the 1 pF are referred to ``vss``.
     - Project row ``psrr_mismatch``: ``psrr`` with two fixed-seed mismatch samples at every corner and ripple frequency, each trimmed first. The bias voltage of the cooled output's tail used to move with the supply and set the channel's 10 kHz line near 60 dB. The cascoded reference of commit 684523f holds ``pb`` to ``vdd`` within 1.1 to 1.4 mV per volt (project row ``bias_supply``), and the cooled output's rejection at 10 kHz is now 80.6 to 83.7 dB in scratch decks (``doc/notes/trim_supply_coupling.md``). Six more seeds are recorded in ``doc/psrr_seeds.md`` on commit 5e54668, at least 70.8 dB on every measured sample, with 23 runs of seeds 7 and 11 not measured and two stopped (``psrr-seeds`` in ``signoff/pending``).
   * - 13
     - In a two-level decoder whose coarse tree carries the fine string's current, four series switches make every eighth step 1.53 LSB, and about one part in eight ends at 31 uV.
     - Misses the offset row for some parts
     - Each segment end is selected by one switch, and the fine string is at least 256 coarse units. Every step within 10 % of an LSB.
     - ``trim`` prints ``step_min_lsb`` and ``step_max_lsb`` over all 128 codes (project rows ``trim_step_min`` and ``trim_step_max``, 0.9 to 1.1 LSB, 20 samples at every corner). Row ``offset_trimmed``.
   * - 14
     - A 0.75 ms channel run of 5 CPU minutes is out of reach, because removing the whole DAC still leaves about 55 % of the first cut's time.
     - CPU budget margin
     - ``enable`` 20 us after the ramp, ``done`` 550 us later, the step 40 us after ``done`` (the released half step must settle first) and a run of 0.70 ms. The budget is a ratio to the first cut (at most 40 %), measured side by side on one machine.
     - The CPU table of the README, measured side by side against the first cut on one machine. Two pairs gave 0.408 and 0.424 for the channel and 0.415 and 0.399 for psrr, at or over the limit, listed in ``signoff/pending`` as ``ci-time``.

Review of the drawn design
--------------------------

The plan was revised again after the core was drawn and the cooled trim output built, and read against the specification, the revised plan, the measured figures, the design notes and the schematics, with hand arithmetic and no circuit simulation. Scratch runs at fixed seeds that the project does not run added findings 20 and 21.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The cooled output's resistance is Rf/(1 + gm RL). Rf and RL are rhigh and gm follows 1/R of rppd, so the resistance follows rppd over corners, a maximum over minimum near 1.25 where 270 to 330 kOhm allows 1.22. The row held the plain run only and printed met, while the trim bench's own mismatch samples reached 267.7 kOhm at typ and 334.5 kOhm at slow.
     - The bench passes a failing design, and the band is out of reach at N = 16 by analysis
     - Project row ``trim_rout`` holds the trim bench's 20 samples at every corner. It misses with 5 of 60 samples outside in the CI run of commit 5e54668 (13 before the cascoded reference changed the draw), so it is listed in ``signoff/pending`` as ``snica:spec:trim_rout`` with the analysis and the attempts of ``doc/notes/trim_rout_spread.md``. A tail biased from ``vlr`` across an rppd resistor held the band but raised the noise at fast, and was not kept. Project row ``offset_before_range`` holds the offset before trim, which the match protects, within -1100 to 1100 uV at every corner with three samples.
     - ``trim`` with 20 samples at every corner (row ``trim_rout``). ``channel`` prints ``offset_before_uv`` at every corner and sample (row ``offset_before_range``). The CI run of commit 5e54668 gives -383 to 233 uV in all nine mismatch runs.
   * - 16
     - CI may land on a 2-core machine. The 201 CPU minutes of a fresh-clone CI run, plus a model bench with a 0.2 ms transistor channel (about 11 CPU minutes over three corners), the bandpass fault that reruns it (11 more), the CMFB fault's start-up runs (4.5) and the flow, logic bench and faults (about 8.5), come to about 236 CPU minutes, 118 minutes on 2 cores with perfect packing. The sparse solver, which carried the stopped run through, costs 1.2 times KLU on the channel.
     - Blocks landing on a 2-core machine
     - The model's transistor run starts from the operating point at code 64, with no supply ramp and no logic, and lasts 0.11 ms. The whole CI is to stay within 200 CPU minutes by ``/usr/bin/time``.
     - ``.ci/run`` pinned to 2 cores on a fresh clone of commit 8ab5628, before the model, logic, flow and three faults were added, took 100.6 minutes and 200.4 CPU minutes. With the new benches timed alone the sum comes to about 215 CPU minutes, so the finding stands, and ``signoff/pending`` lists it as ``ci-time`` (``doc/records.md``, CPU time).
   * - 17
     - The cooled output's 66 dB of rejection is out of reach at 190 kHz and 1.1 MHz. With ``pbf`` and ``pcs`` held ideally to ``vdd``, an untraced path still leaves 62.8 to 66.0 dB at 1.1 MHz, and the supplies of the DAC and the modulator alone give 54 to 55 dB there. Ripple at those frequencies leaves the chopper far from baseband (1.1 MHz lands near 100 kHz, under the low-pass), and the channel rejects 190 kHz by 66 dB or more and 1.1 MHz by over 100 dB.
     - A design-table row that no bias meets, and that blocks nothing at the output
     - The cooled output's rejection is held at 66 dB at 10 kHz, the line that reaches the output at a gain of one, and reported at 190 kHz and 1.1 MHz, which the channel's own psrr rows hold. The 10 kHz figure missed with 59.9 to 63.2 dB while ``pb`` moved with the supply. With the cascoded reference of commit 684523f it is 80.6 to 83.7 dB with three mismatch samples at each corner. The other misses of the cooled output's design table (noise, current and gain) keep it listed in ``signoff/pending`` as ``trim-output-table``. The statement that the channel rejects 190 kHz by 66 dB or more did not hold: CI's slow sample 2 gave 63.8 dB at commit 46e03b6, through ripple on A1's bias current, which is now filtered at A1's mirror gate (``doc/notes/psrr_chopper_ripple.md``).
     - Project row ``psrr_mismatch``: ``psrr`` with two samples at every corner and ripple frequency, 69.46 dB at worst (slow, 190 kHz, sample 1) in the CI run of commit 5e54668. The cooled output's design table in ``doc/notes/trim_supply_coupling.md``, from scratch decks of the schematic.
   * - 18
     - The power row has 14 uW left at typ (336 uW measured). A cascoded copy of the present constant-gm reference at its 4.8 uA a branch, with its start-up and a diode referred to ``vdd``, draws about 15.8 uA (19 uW) and brings the channel to about 355 uW.
     - Blocks the power row
     - The cooled output's supply-independent bias gets at most 5 uA in all, with branches near 1 uA, or is made by cascoding the present reference. The present reference was cascoded (commit 684523f): MP1 and MN2 have cascodes, two 1 uA branches make their gates, and the core runs at three 1 uA units a branch in place of five, so ``bias`` draws 2.2 uA less at typ than before (``doc/notes/bias_supply_sensitivity.md``). The tail from ``vlr`` tried for finding 15 drew 1.7 uA more at typ.
     - Row ``power``: ``channel`` prints ``power_uw`` at typ, 336 uW at commit 09d5f50 and 331.2 uW with the cascoded reference in the CI run of commit 5e54668. Row ``bias_supply``: the ``bias`` bench prints the supply sensitivity of ``pb`` and ``nb``, 1.34 mV/V at worst.
   * - 19
     - A demodulator phase that follows the bandpass adds about 2.6 dB at slow and fast and nothing at typ, so typ stays 1.0 dB under 63 dB and fast moves to 61.3 dB. A phase set for each corner in the bench would read 58.0 dB at slow, where the part's fixed phase gives 55.4 dB.
     - Margin
     - The demodulator clock keeps one delay of 250 ns in the channel and psrr benches, the same at every corner. Two dB to each limit needs a tracking delay on the chip, built from the bandpass's own rppd and cap_cmim units, with about 1 dB less nominal gain. That lies beyond the specification and is not built.
     - ``channel`` gain at every corner (rows ``gain`` and ``gain_mismatch``), 62.0, 55.4 and 58.7 dB at commit 09d5f50.
   * - 20
     - Mismatch seeds outside CI's draw, at the same commit and settings, stopped with ``timestep too small`` in 4 of 6 runs at typ and slow, against 1 of 9 in CI: twice just after the supply ramp, once in the ramp and once at a ``ckd`` edge before ``done`` (node ``vref``). Both fast runs finished. In the CI stop and the three near the ramp, nearly every rppd and rhigh warned that its voltage to the body exceeded ``vmax``, so the whole solution diverged in one Newton step. The CI settings were chosen on CI's seeds, so they don't carry over.
     - The calibration fails at random on a user's seed
     - A stop is traced to its cause and fixed there, by design or by a solver setting that loosens no tolerance that a figure reads. The trace in ``doc/notes/channel_solver_stops.md`` found that the Newton iteration fails from a converged state on the first step after a clock-edge breakpoint, whatever the method, tolerances, gmin, iteration limit, order or clock edge, and that ngspice then can't recover, because it retries from the last iterate, which its OSDI device models evaluate. No deck setting or circuit change tried ended the stops: ``trtol`` 1 (commit 1a126be) stopped CI's slow plain run instead, at 1.8 times the CPU, so commit b8f2ed0 set it back to 7. The stops stay listed in ``signoff/pending`` (``snica:spec:offset_trimmed``, ``snica:spec:gain_mismatch``, ``snica:spec:offset_before_range`` and ``channel-stops``).
     - ``make channel-seeds`` on seed 21 (``doc/channel_seeds.md``): 9 of 36 held-out mismatch runs stopped, none at fast, and every run that finished met the gain and offset limits. The 12 channel runs of CI, all of which finished in the CI run of commit 5e54668, after the cascoded reference and the filter at A1's mirror gate changed the circuit. The stops were not fixed there, and the held-out seeds still stop (``channel-stops``).
   * - 21
     - ``make cal CORNER=slow SEED=7``, a command of the specification, ended with ``SIGNOFF ERROR``, because ``signoff sim`` takes ``--samples 0`` or 2 and more, never 1.
     - A command of the specification does not run
     - ``make cal`` runs the plain run and the two mismatch samples of the seed (commit 2795454), and prints a table of every run's trim code and offsets from its run folders (commit 8ab5628). It still exits nonzero when a run stops, and sample 70002 of seed 7 stops at 9.71 us, so the command is listed in ``signoff/pending`` as ``command-record``.
     - Every command of the specification run once on a fresh clone of commits f56e8b2, 8ab5628 and 00c91bf, with what each printed (``doc/records.md``, Commands on a fresh clone).
   * - 22
     - A code kept from 27 C misses 30 uV at 0 and 85 C: the trim output's offset drifts ahead of the modulator.
     - No limit missed
     - Operation section: recalibrate after temperature moves.
     - Scratch run; benches calibrate at one temperature.
