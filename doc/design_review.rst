.. ---------------------------------------------------------------------------
.. design_review.rst    findings against the abecam plan and their cover
.. ---------------------------------------------------------------------------

=========================
abecam design review
=========================

1. Findings on the plan
=======================

The plan was read for ordinary operation, for limits and mode changes, and
against its budgets, by hand calculation. The table below gives each finding
with its failing case, its severity, the fix taken into the plan and the run
that covers it. A run marked pending is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With N3 between ML and M1, the one-bit-miss word's ML follows M1 down
       before the far-end M2 can fall, to about 0.66 VDD at fs_hot and near
       0 V at tt.
     - serious
     - ML discharges through N3 (gate M2) in series with N4 (gate EVL). EVL
       comes from the RM replica of the M2 discharge, loaded at 1.2 times M2.
       P4 stays as a guard.
     - race bench, five corners, 40 samples, printing the race word's least
       ML, the time M2 passes Vtn and the time EVL rises; delay bench at
       ss_cold, -40 and 125 C.
   * - R2
     - Inputs launched on CLK falling reach a word line that is still open,
       so the next word's data is written into the previous word.
     - serious
     - The word line is a self-timed pulse WLP that ends at least 0.3 ns
       before CLK falls. The macro needs no hold time.
     - write_hold bench (the project's own row) at tt, ss_cold, ff_hot and
       sf_cold; the sequencer launches and captures on CLK falling, and its
       SDC times those ports against CLK falling (bist_setup, bist_hold);
       the cosim bench drives the extracted macro from the sequencer in
       Verilator through the checkerboard pair (row bist_cosim).
   * - R3
     - Twelve XOR pull-downs of 0.3 to 0.5 um leak 240 to 600 nA from M2 at
       ff_hot, 130 to 330 mV over 10 ns.
     - serious
     - Pull-downs 0.20 um wide and 0.18 um long at first; in the drawn pair
       0.30 um wide and 0.13 um long, because in this kit minimum length
       leaks least (2.1 nA against 4.5 nA at ff, 1.32 V, 125 C).
     - droop bench at ff_hot; doc/records/pulldown.md at 0.20, 0.30 and
       0.40 um (make record-pulldown).
   * - R4
     - The co-simulated pass, a race fault with 200 samples and the other
       runs exceed the CI budget.
     - serious
     - cosim limited to 40 cycles with minutes = 45; faults aimed at
       lookup_typical, match_delay and droop; four lookup searches.
     - bench run times in the README, including cosim (39.4 cycles,
       minutes = 45).
   * - R5
     - Eight searches of 16 distinct entries reach only 56 word cases.
     - minor
     - Four-group lookup pattern with four keys.
     - lookup_cases at tt; tests/test_pattern.py counts the key list.
   * - R6
     - The charge-sharing pattern was refilled by P1 before the key arrived.
     - minor
     - The previous search misses only bit 3, the present key misses only
       bit 0 and arrives at the setup limit. M1 is compared with the M1
       inverter's trip.
     - cshare bench at ff_hot, 1.08 and 1.32 V, 40 samples.
   * - R7
     - No configuration judged the drawn word.
     - minor
     - The drawn cam_word gets layout and parasitics in the models
       configuration and a configuration of kind analog of its own.
     - signoff run on signoff/cam_word.toml (DRC, LVS, word_droop) and on
       signoff/abecam.toml, every bench on the extracted word.
   * - R8
     - The 35 % energy stretch cannot close when both words carry the same
       search-line share.
     - minor
     - The model accounts both words by component, with the NOR word's
       search lines reset in every precharge.
     - model bench at every corner, printing both words by component;
       energy_ratio_stretch is missed (about 53 %), as the finding
       expected.
   * - R9
     - cam_word was counted at 177 transistors.
     - minor
     - Counted again at about 217 with the replica.
     - cells/cam_word.sp and its children.
   * - R10
     - A delay timed from PRE at the word hides the precharge driver.
     - minor
     - The delay runs from CLK rising at the macro pin.
     - delay bench.

2. Second reading of the plan
=============================

A second reading found three more cases, which the table below carries in
the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The lookup entries and keys differ only in bits 0 and 15, so a key
       column wired to the wrong KEY pin (column 9 from KEY11, with bits 9
       and 11 equal) gives false hits that no transistor row sees.
     - serious
     - One search for each of the 14 fixed columns. Words 1 to 14 each hold
       the base entry with one column flipped, words 0 and 15 the base, and
       each search must hit exactly its own word, so every other word,
       including the base words, must stay at zero.
     - columns bench, row key_columns at tt; tests/test_pattern.py tries
       every tie and swap of two fixed columns against the plan.
   * - S2
     - With the group (w xor w>>2) mod 4, exchanging address bits A1 and A3
       keeps every word in its group, so the match vectors stay right.
     - serious
     - Group {parity(w), w[3] ? w[0] : w[1]}. A stuck address bit flips the
       parity, and every exchange of two address bits moves some word.
     - lookup bench; tests/test_pattern.py tries all eight stuck address
       bits and all six exchanges.
   * - S3
     - The co-simulation stops before PASS, and FAIL_IDX = 0 of a dead array
       equals the reset value, so a dead array can read as zero failures.
     - serious
     - The sequencer gets a FAIL output set with FAIL_IDX and a flag for the
       completed checkerboard pair. The co-simulation requires the flag high
       and FAIL low.
     - bist bench on the model, with a stuck MATCH bit in words 5 and 12
       and a dead array planted in its copy of the model, each required to
       raise FAIL (with the right FAIL_IDX) and never PASS or CB_DONE
       (row bist_model); cosim bench requiring CB_DONE high and FAIL low
       (row bist_cosim).

3. Review of the first landed macro
===================================

The landed macro was read block by block and bench by bench, and its
match-delay path was timed stage by stage. L1 and L4 were shown by
simulation, the others by reading and hand calculation. The table below
gives each finding in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss, 1.08 V, 125 C the word line closed 0.18 ns before CLK fell,
       against 0.3 ns, while every write bench ran the slow corner cold.
     - serious
     - Pulse delay line of 0.65 um inverters. The write rows run ss at both
       temperature ends, and the pulse width is held at 0.5 ns or more at
       ff_hot.
     - rows write_hold, write_hold_slow, write_hold_wl_end,
       write_hold_slow_wl_end and write_hold_wl_width; row lookup_slow_hot
       (whole macro at ss, 125 C).
   * - L2
     - wsearch and write_hold read MATCH as LCK fell, before the latch had
       closed, so a wrong held state could read as met.
     - serious
     - Every short bench that prints a match reads MATCH 2.2 ns after CLK
       rises and just before the next rise, and counts both.
     - rows write_search (ss_cold, 40 samples) and write_hold; the race and
       cshare benches print match_errors at every run.
   * - L3
     - The README's test command needed a pytest that a fresh machine lacks.
     - serious
     - ``make test`` builds its own venv under build/ with a pinned pytest,
       and .ci/run calls exactly that command.
     - .ci/run on a clean clone with an empty HOME.
   * - L4
     - The match delay had 7 % of margin on the schematic, and the limit is
       for the extracted word.
     - serious
     - Two-stage precharge buffer with a skewed PRE inverter (1.085 ns at
       ss, 125 C on the schematic, 1.472 ns on the extracted word).
       Pull-down widths were recorded and kept at 0.20 um.
     - rows match_delay and match_delay_stretch on the extracted word;
       doc/attempts/match_delay.md; doc/records/pulldown.md.
   * - L5
     - The replica was sized to an estimate of the M2 wire, and the EVL lead
       was 20 ps in the worst sample.
     - serious
     - RM runs on a drawn copy of the M2 track (Metal4, same length and
       spacing, a VSS shield between them), with twelve drawn off drains,
       and the replica N2 is drawn beside N2. On the extracted word the
       lead is -33 to 254 ps over the 200 race runs, negative in 22 of them
       (18 at ff_hot), where P4 holds the line at 0.94 VDD or more. A slower
       replica costs match delay, which has 28 ps left
       (doc/attempts/match_delay.md).
     - race bench on the extracted word, five corners, 40 samples, printing
       evl_after_m2_ns; race_hold and race_fall met.
   * - L6
     - A key that changes at CLK falling after a hit pulls the hit M2 down
       and lifts the hit ML through P4.
     - minor
     - None needed: the latch closes before HIT falls. The case is tested.
     - write_hold bench, third cycle: the key switches to the inverse at CLK
       falling and MATCH is read before the next rise.
   * - L7
     - Droop was taken from VDD, while PRE release couples M1 and M2 above
       VDD.
     - minor
     - Droop is taken from the highest level after release, or from VDD
       where that is higher.
     - rows droop and word_droop on the extracted word, met since the PRE
       column of ml_ctrl was moved away from the ML risers
       (doc/attempts/droop.md, attempt 5).
   * - L8
     - wsearch launched DIN and the key 1.25 ns before CLK rose, not at the
       1.0 ns setup limit.
     - minor
     - Launched at the limit.
     - row write_search.
   * - L9
     - No bound on the clock's high and low times.
     - minor
     - The datasheet states them, each from a run.
     - doc/datasheet.md section 4, from doc/records/clock.md (make
       record-clock): CLK high and low times swept with the write_hold,
       search and droop benches at ss_cold (both temperatures) and ff_hot.

4. Review of the drawn word, the model and the self-test
========================================================

The landed macro was run again on a clean clone and read in three parts:
circuits and benches, layout and extraction, model and logic. W1 and W2 were
shown by runs, W3 to W5 by extraction and hand calculation, the others by
reading. The table below gives the findings that concern the drawn word and
the benches in the same form. W6 to W8 concern the self-test and the model
and are not taken up yet, so each stands open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss, 1.08 V, 125 C 12 of 40 samples of the match delay were over
       1.5 ns (sigma 39 ps), with 28 ps of nominal margin.
     - serious
     - Shorter row (4.0 um bit cells), 0.30/0.13 XOR pull-downs, a replica
       of four series-parallel copies of the pull-down with an EVL gate of
       more area, wire loads on the periphery. The nominal delay is 1.125
       and 1.127 ns at -40 and 125 C, the sigma 19 ps
       (doc/attempts/match_delay.md, attempts 10 to 20).
     - rows match_delay and match_delay_samples (ss_cold, -40 and 125 C,
       40 samples) on the extracted pair.
   * - W2
     - Two rows mirrored about either rail gave 21 to 53 DRC errors, and a
       shifted pair shorted the supplies.
     - serious
     - Rails, ties, wells and implants centred on the row edges, via stubs
       inside the frame, supply straps in the end cell. cam_pair and
       cam_array are drawn cells of their own.
     - signoff/cam_pair.toml: DRC in both decks and LVS of cam_pair and
       cam_array (16 rows).
   * - W3
     - In the array each M2 coupled 4.47 fF into the next word's M2.
     - serious
     - A Metal4 VSS shield on the shared VSS edge between the two M2
       tracks; 0.34 fF remain. The short benches simulate the two rows of
       the extracted pair, with a falling M2 beside a held one in droop.
     - rows droop, droop_samples and pair_droop; the planted fault
       pair_shield_missing (shield left out) fails pair_droop at 228 mV.
   * - W4
     - The replica carried 1.55 times the M2 load and discharged into
       0.64 fF, so its lead ran from +156 to -26 ps and was negative in 22
       of 200 race runs.
     - serious
     - RM and RMX run as copies of M2 and TAIL with an off drain in every
       XOR cell and a trimmed RMX; XRC is gone. The lead is 18 to 175 ps
       over the 200 race runs and 26 to 110 ps over the crossings without
       mismatch.
     - row evl_lead (race bench, five corners, 40 samples);
       doc/records/crossings.md (make record-crossings).
   * - W5
     - The TAIL riser ran 0.21 um from SL in every XOR cell, 11.3 fF in all.
     - serious
     - TAIL and RMX risers beside BL and BLB, at least 0.6 um from every
       search line; 0.79 fF remain.
     - extraction of cam_pair (README section 2); delay and race rows.
   * - W9
     - The periphery schematics carried no wire loads.
     - moderate
     - Estimated wires at 0.2 fF/um on CKB, PRE, LCK, WLP, EN, the
       predecode lines and the column stubs. EN gates the word-line gates,
       so the pulse end reaches WL in three stages
       (doc/failures/word-line-pulse-wire-load.md).
     - rows match_delay and write_hold_slow_wl_end (0.367 ns at ss,
       125 C).
   * - W10
     - No row held the MATCH errors that race, cshare and delay count.
     - moderate
     - Rows of the project's own at most 0, reusing those runs.
     - rows race_match_errors, cshare_match_errors, delay_match_errors and
       delay_samples_match_errors.
   * - W11
     - The held-line window closed on LCK, 66 ps before the latch's own
       LCKB at ff_hot.
     - minor
     - Held lines are read until the word's own LCKB has risen; falling
       lines are still read as LCK falls.
     - race and cshare benches (lckb_after_lck_ns printed); rows
       race_hold and charge_sharing.
   * - W12
     - Droop with mismatch reached 117 mV; the word line ran 86 um of poly;
       the area included the well overhang; several datasheet figures stood
       in no committed record.
     - minor
     - Droop row with samples; the word line strapped in Metal1; areas
       from the cell boundary; the records remade on the drawn pair. The
       self-test bench's model parameters are taken up with the model.
     - row droop_samples (at most 48.2 mV over 40 samples); README
       section 2; doc/records/.
   * - W13
     - CI took 49 minutes on 8 cores, about 70 % of it in the mismatch
       samples.
     - serious
     - KLU, no direct operating point, coarser steps under trtol=1 and a
       shorter search run, every figure within 1 % (doc/records/bench_cost.md);
       .ci/run prints the core-minutes of each signoff run and their sum.
     - .ci/run on a clean clone (README section 3).
   * - W14
     - Documents gave the earlier single word's figures; MATCH valid named
       no load.
     - moderate
     - Figures from the pair's sign-off run and remade records; MATCH into
       5 fF.
     - README sections 3 and 6; datasheet sections 4 to 8.
