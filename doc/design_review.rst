Design review of the channel plan
=================================

The plan (blocks, ports, budgets) was reviewed before design work by reviewers who had no part in
it, working concrete cases by hand and with small calculations; no circuit was simulated in that
review. A second reading of the plan and the specification added the cases marked R2. This table
keeps each finding, what the design does about it, and the bench or run that covers it. Figures
name the run that made them; "schematic" means the transistor-level netlist with estimated wire
loads (no block is drawn yet).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - 1 nA leakage through the pole-zero network's DC gain moves vsh by 5.7 to 7.7 mV, past a
       threshold 6 mV above VBLR; §2 referred to VBLR from a 1.2 V §1 parks vsh near a rail.
     - blocker
     - Baseline holder: slow integrator of (vsh - VBLR) into the CR amplifier's summing node
       through 0.8 MOhm (first cut 1.2 MOhm), where it also cancels the second pole-zero
       network's DC current; no transistor current carries the level step (its 2qI would add
       hundreds of e).
     - shape bench: vbl_err_0na_mv, vbl_err_1na_mv; blh_base (row blh_baseline_match); stab:
       pm_blh; sequences run dr1 (row dr1_small_after_large: 2 fC after a 100 fC event at
       1 nA).
   * - DR-2
     - Switching C1 for the 0.5 us setting doubles G; a TAU code moves G with RC.
     - blocker
     - Every charge gain is a capacitor ratio and each complex section's gain a resistor ratio;
       TP and TAU switch segments of the time-constant resistor chains and parts of the
       time-constant capacitors, each in proportion, so the gains stay ratios (the plan's C1
       switching was not needed; second- and third-cut shaper, doc/shaper_plan.md).
     - shape bench: G at both speeds and every TAU code (g_tp*_c*, gain_spread_pct); function
       at 100 fC, 0.5 us.
   * - DR-3
     - Ch emptied to VSS slews vh back and overshoots; releasing RST mid-pulse holds a tail; a
       second, larger event overwrites PK_OUT.
     - serious
     - The peak detector tracks (0.5 uA sink) until the sequencer arms, holds peaks while armed,
       and turns Mh off once found.
     - function bench (trk/hld/pf per event); sequences bench (rearm runs; RST released
       mid-pulse, rows dr3_midpulse_false and dr3_midpulse_lost; a second event before RST,
       row dr3_second_event); the logic bench around the model (RST during a pulse, a second
       event before RST, row logic_bench).
   * - DR-4
     - Resetting C_TAC onto VBLR kicks the reference by 88 mV.
     - serious
     - C_TAC resets to a level made inside the TAC.
     - function bench (TAC_OUT returns after RST); sequences bench: a 20 ns and a 2 us RST after
       a full ramp, project rows reset_vblr_kick (VBLR move under 0.1 mV) and
       reset_false_events (no disc edge or FLAG).
   * - DR-5
     - An 8 uA detector with 30 fF on Mh's gate is too slow at I_PF: 34 ns of walk.
     - blocker
     - Diff stage >= 15 uA drives Mh's gate through a low-impedance follower; PF comparator
       against a replica of Mh at I_PF.
     - walk bench at every corner; stab pm_pkd.
   * - DR-6
     - A 0.5 fC trim step cannot hold 2 +- 0.5 fC at 3 sigma.
     - serious
     - LSB 0.3 fC (code 8 zero), raw sigma <= 0.7 fC, trim units >= 16 um2.
     - threshold bench (30 fixed-seed samples, raw and trimmed).
   * - DR-7
     - A beta-multiplier TAC current overflows at the fast corners; the poly tc1 sign was wrong.
     - serious
     - TAC current from a voltage across res_high_po: slope as 1/RC.
     - walk bench: tac_top_v and slope_v_per_us at every corner.
   * - DR-8
     - Events 5 us apart stack 0.42 V on vcsa against 0.30 V of room at ff_hot.
     - serious
     - One transient per event from its own operating point.
     - inl bench: vcsa_excursion_mv.
   * - DR-9
     - A 5 uA buffer cannot drive 100 kOhm.
     - serious
     - The load is the readout bus: 5 kOhm switch and 2 pF, no DC load.
     - function, inl and walk read PK_OUT and TAC_OUT through that load; stab pm_pkbuf,
       pm_tacbuf.
   * - DR-10
     - The stability bench missed the peak detector's extreme currents.
     - minor
     - Loop gain at Mh 2 nA, 0.1, 1, 3 and 6 uA.
     - stab pm_pkd, worst of those.
   * - DR-11
     - Mf's noise (4kT/R of about 50 MOhm) was understated.
     - minor
     - Budget corrected; the ENC budget still closes.
     - noise bench (enc_e, the total; the bench does not print each device's contribution).
   * - R2-1
     - After a short RST the old peak is still on Ch; a small event arms the sequencer while pf
       is already high, no pf edge comes, FLAG never sets and the channel hangs armed.
     - serious
     - The sequencer arms on a rising disc only while pf is low (vh has caught up), otherwise
       the peak detector keeps tracking.
     - rtl/sequencer.sv (armed's D input is armed | !pf); the sequences bench's rearm runs
       (100 fC held, 0.3 us RST, 5 fC 1, 2 and 3 us later) and the project row rearm_stuck.
   * - R2-2
     - The function bench accepted a 2 fC event whose amplitude was not held: 5% of full scale
       (30 mV) is larger than the event (12 mV).
     - serious
     - PK_OUT's rise from its own level before the charge must match vsh's rise within the
       smaller of 5% of full scale and 25% of the event's amplitude.
     - measure/function.py; tests/test_function.py (a 2 fC event held at baseline is missed).

Review of the first cut
-----------------------

The landed first cut was reviewed by reading its block netlists, running the main job and a
whole CI on a clean clone, and reading the function bench's records at tt and ff_cold and the
logs at ss_cold. Figures below name the run that made them; "open" rows are still to be built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - Arming releases the 0.5 uA tracking sink onto Ch faster than the loop can lower Mh's
       current: a 2 fC ramp at 1 us had pf 258 ns before the peak, held 1.5 mV low.
     - serious
     - Two-part tracking sink in the peak detector: 33 to 48 nA while trk is high, and a
       second part only while vh is above vin (first 2 uA switched by pf; in the second cut a
       proportional sink whose pair stays biased and whose output alone is switched by trk, so
       arming releases tens of nA).
     - function bench (pf within 150 ns of vsh's maximum): at tt the 2 fC ramp at 1 us has pf
       2.9 ns before the peak, held 0.40 mV high; 12 of 12 events at tt, ss_hot, ff_cold and
       ff_hot (whole CI run of commit 9ca7f78; ss_cold is RV-3's).
   * - RV-2
     - The kit flip-flops missed clean disc edges or switched on falling ones in the channel
       transients (Gear, 2 ns step, reltol 1e-3).
     - blocker
     - Every channel transient deck at reltol 1e-4 with the KLU solver (one event took the
       same time as before side by side; over a whole CI run the channel benches cost about 15%
       more a simulated microsecond, see RV-8).
     - function bench: an event counts only if trk falls on a rising disc edge, FLAG rises on
       pf's rising edge, and neither flip-flop changes state again before RST
       (tests/test_function.py); every event so judged at four corners in the run named for
       RV-1.
   * - RV-3
     - No operating point of the whole channel at ss_cold; ngspice's pseudo-transient leaves the
       charge amplifier's bias filter unsettled and the TAU calibration finds no pulse.
     - blocker
     - Found in the bias block, not the sequencer loop: with ideal 1 uA sources in place of the
       bias block the ss_cold front end converges at once; the self-biased core's zero-current
       solution broke Newton's continuation. An always-on start-up leak (six long PMOS into the
       core diode) removes that solution; the second-cut front end's DC loops (one PZ stack,
       A1's pair at L 0.5) converge at every corner. The peak detector alone in peak mode
       (stab_pkd, pkd_hold), which found none at ss_cold on its second cut, finds it on the
       third (commit 245f7b4).
     - function 12 of 12 at ss_cold (signoff sim at ss_cold on the second-cut front end with the
       schematic peak detector, commit 257e31f); every channel bench at every corner in the
       whole CI run of commit c5c0469; stab and pkd_hold at ss_cold in the whole CI run of
       commit 245f7b4.
   * - RV-4
     - The shaper is a CR, a real pole and one complex pair, generated by a script; the 0.5 us
       setting loses 23% on a 500 ns ramp.
     - serious
     - Rebuilt by hand from a new level and noise plan (doc/shaper_plan.md), reviewed by a
       reviewer given only the specification and the plan (findings below, each fixed in the
       plan's section 11): A1, a real pole and the CR around A2, two Sallen-Key sections, lvt
       switches with tied deselected parts, a geometric TAU. The 0.5 us setting's 500 ns ramp
       still loses 25 to 29% (the four amplifiers and the csa add about 180 ns of fixed delay).
     - shape bench at every corner (tpeak_05, tpeak_10, deficit_05_pct, undershoot; whole CI
       run of commit c5c0469); the deficit is a figure, not a row.
   * - RV-5
     - ENC 354 e at tt and 406 e at ss_hot: the reset device passes the leakage in its linear
       region; Cf is a fifth of the input node.
     - serious
     - Cf 0.5 pF; the reset a saturated lvt PMOS stack (eight W 0.42 L 16) with a replica gate
       bias, its noise under the leakage's own shot noise; the shaper's input stage A1 at the
       signal's largest level. The noise bench prints each part's share (enc_m1_e,
       enc_reset_e, enc_fold_e, enc_shaper_e, enc_blh_e, enc_bias_e, enc_leak_e). A1's tail
       was cut from W 48 to W 40 for the power row (12.6 uA at tt in the kit's models).
     - noise bench, row enc at every corner (whole CI run of commit c5c0469); stretch row
       enc_stretch (300 e at tt) missed.
   * - RV-6
     - The stability bench holds six front ends in one deck: past 30 minutes at ss_cold, and
       pm_csa read 0 degrees at tt, TP=0, at a crossing near 0.9 kHz.
     - serious
     - The 0.9 kHz crossing was the loop break, not a second loop: the 1 kF break capacitor put
       admittances up to 6e12 S in the .ac matrix beside pA devices (the same deck with 1 uF
       reads 113 deg at 5.9 MHz). The stab bench is now a command bench with one short .ac deck
       a loop (benches/loop_breaks.txt, stab_pkd, stab_pkbuf, stab_tacbuf); a deck whose
       operating point is not found fails instead of linearising a transient.
     - stab bench at every corner, 20 to 60 CPU-seconds a corner (whole CI run of commit
       c5c0469); the peak detector's deck finds its operating point at ss_cold since its third
       cut (whole CI run of commit 245f7b4).
   * - RV-7
     - The runs named for DR-1 (2 fC after 100 fC at 1 nA) and DR-3 (RST released mid-pulse, a
       second, larger event before RST) are not built.
     - minor
     - Built in the sequences bench (runs dr1 and dr3) with project rows
       dr1_small_after_large, dr3_midpulse_false, dr3_midpulse_lost and dr3_second_event. The
       dr3 run found the tracking sink's relaxation oscillation on a falling pulse (pf toggling
       for 1 us, vh rippling 114 mV, a false FLAG in the 2 ns record): fixed by a proportional
       tracking sink in the peak detector's second cut (doc/failures.md).
     - sequences bench at every corner (whole CI run of commit c5c0469).
   * - RV-8
     - CI took 70 minutes and 418 CPU-minutes on 8 cores against an aim of 30.
     - serious
     - In part: function events 5.35 us (charge 0.5 us after RST), inl and walk charges 0.5 us
       after RST, sequences events 1 us earlier; static pins through 1 kOhm in every fixture;
       threshold probes with KLU, each probe asked once; one short deck a loop for stability;
       the walk bench at the 2 ns step with its slope's first run the 20 fC ramp event. Not
       enough: a channel event is some 610 MOSFETs at about 4.5 ms a Newton iteration, 18% of
       it in an operating point that needs gmin stepping (doc/failures.md, "CI time").
     - doc/cpu_time.md, from the whole CI run of commit 245f7b4: 43 minutes wall and 320
       CPU-minutes for the channel alone (signoff/pending, ci_time).
   * - RV-9
     - After a held 100 fC peak and a 0.3 us RST, a 5 fC event 1 to 3 us later is lost: the
       0.5 uA sink needs 2.4 us to bring a full-scale hold down.
     - serious
     - The peak detector's tracking sink: 40 nA always while tracking, and a proportional part
       (a pair on vh and vin, its excess copied 6x onto vh, up to 3.3 uA) that follows a falling
       vin; a held 1.3 V comes down with pf low 0.5 us after RST.
     - sequences bench, project row rearm_lost (0) at every corner (whole CI run of commit
       c5c0469; again with the peak detector's third cut, `signoff sim` of sequences at the five
       corners on the main line's cells after commit 245f7b4).

Review of the second-cut shaper and noise plan
----------------------------------------------

The plan doc/shaper_plan.md was reviewed by a reviewer given only the specification and the plan,
who worked headroom at ss_cold and ff_hot, range at 100 fC, stability, noise and power through it,
checked device facts with short ngspice runs on the kit, and ran the plan's ideal chain with its
real switches at ss_cold. The plan's section 11 keeps each finding's fix and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SP-1
     - The Sallen-Key sections' regular-Vt switches rise from 0.2 to 4.7 kOhm between 0.7 and
       0.9 V at ss_cold: 50 fC sits 3.0% of full scale under the end-point line.
     - blocker
     - lvt switches (L 0.35 um) in every signal-path switch; deselected parts tied.
     - inl 0.12% at tt (commit 257e31f); a linearity deck at ss_cold put 50 fC 0.47% off the
       line; row inl at every corner.
   * - SP-2
     - A2's feedback factor is 0.58 to 0.89 at its crossover, not 0.165: 33 to 38 deg.
     - blocker
     - 8 pF on A2's summing node (a uniform feedback factor), A2 near 45 MHz GBW.
     - stab, row pm_shaper1 at every corner.
   * - SP-3
     - Peak currents at v1 and A2's output 1.5 to 3.5 times the plan's 28 uA.
     - serious
     - Every impedance after A1 doubled from the plan, then scaled by 0.92; A1's output stage
       sinks the falling edge by its gate drive.
     - shape and inl benches at every corner.
   * - SP-4
     - A1's follower has no headroom at ff_hot with a regular NMOS (0.105 V below the supply).
     - serious
     - No follower: A1 is a two-stage amplifier with an NMOS common-source output.
     - shape bench at ff_hot.
   * - SP-5
     - The lvt pairs reach only gm/Id 21 when hot: about 16% less bandwidth, tpeak_05 at 555 ns
       at ss_hot with the worst TAU residue.
     - serious
     - The 0.5 us setting's time constants at k 0.395 of the 1 us ones (the fixed delay taken
       up), a finer TAU step.
     - shape bench, row tpeak_05 at every corner.

Review of the landed main
-------------------------

Cases found on the landed main (commits 3527386 and cd18049) by runs of the whole channel and
its blocks at tt and at the corners; each row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-10
     - Waiting for events (TRIM 15): 360.8, 361.1 uW; the bench averaged a cycle with a hold.
     - blocker
     - Rows read the waiting state; A3's, A4's output stages 5.5 uA.
     - power: 340.9, 341.2 uW (CI, commit f50059c).
   * - RV-17
     - Unstated: TAU calibration, function rows' VTH, settling after power-up or TP change,
       least RST; TAC comment claimed under 1 mV after 20 ns clr.
     - minor
     - Stated in README, top cell's pins, TAC comment.
     - Runs in the commit message.
   * - RV-13
     - Mirrors in triode at ff_hot: A2's (its lvt output device's small Vsg) gave a 33 mV
       offset across Rf, the baseline holder ran out of range at 0.5 us, function 6 of 12;
       A3's and A4's had Vsd 0.164 V against Vdsat 0.213 V.
     - serious
     - A2's output device regular-Vt; A3's and A4's mirrors W 24 L 1 over 20 kOhm (Vsd 0.20
       V against 0.11 V at ff_hot). The margin bench prints each listed device's margin at
       rest and at full scale; the bias block's cascode gate, the TAC's OTA1 pair and the
       charge amplifier's load resized by it; the peak detector's cascode bias diode Mcn L 16
       (redrawn).
     - function 12 of 12 at every corner; pm_shaper1 51.9, pm_shaper2 68.7 deg at ff_hot (CI,
       commit f3d8a3f). The margin bench (benches/margin_devices.txt, measure/margin.py; rows
       margin_rest, margin_fs and the same over the blocks read by name, at least 50 mV), run by
       `signoff sim` at the five corners on commit 381d3c6, after the bias block's cascode
       diode, the TAC's OTA1 pair and the charge amplifier's load were resized (doc/failures.md,
       "Saturation margin"): the blocks read by name keep at least 56.5 mV at rest (the reset
       stack's Mf8, ff_cold) and 53.0 mV at full scale (the charge amplifier's load, ff_hot);
       the drawn peak detector's cascode mirror reads -28.9 (ff_hot) to 41.2 mV (ss_cold) at
       rest in the whole CI run of commit 4b58d57; with Mcn at L 16 margin_rest reads at least
       56.5 mV and margin_fs 53.0 mV at the five corners (signoff sim margin).
   * - RV-18
     - PZ1's four Mf copies were one W 1.68 stack: the kit's width-binned models gave it 4.71
       times Mf's current at ss_cold (3.79 at tt); vsh stood 3.3 mV over VBLR 4.75 us after a
       100 fC charge, PK_OUT 5.6 mV from its level after RST: function 10 of 12 at ss_cold.
     - serious
     - The copies as Mf's own unit at m=4 (4.00 times Mf's current and its excess).
     - function 12 of 12 at ss_cold (CI, commit f3d8a3f); pz_under's undershoot is now 1.1
       to 1.8% at every corner (no row; doc/failures.md).
   * - RV-19
     - blh_baseline_match -12.6 to +13.3 mV against +-7.2: the lvt PMOS input pair's
       threshold mismatch; the third cut's large pair behind 5 MOhm lost events at ss_cold.
     - serious
     - Regular-Vt NMOS input pair W 4 L 4, PMOS mirror W 4 L 20, PMOS second stage.
     - blh_baseline_match -3.92 to +3.52 mV; sequences every row met at every corner (CI,
       commit f3d8a3f).
   * - RV-11
     - Bias currents differed from their comments: A1's tail 12.6 uA (comment 20), A2's tail
       and sink 16.6 and 12.2 uA, A3's and A4's 7.1 (width ratios 14, 10, 6): the kit's models
       are binned by width.
     - serious
     - Every current in a comment is an operating point's; the plan's power table gives the
       drawn currents. The tails at their width ratios (units of the diode at m = 14 and 6) cost
       ENC 363.2 against 355.9 e at ss_hot and tpeak_05 541.9 against 529.0 ns, for 8.8 uW the
       rows do not need: not kept (doc/failures.md).
     - power_blocks at tt: shaper 130.5 uW (72.5 uA), channel 341.8 uW; noise and shape at tt
       and ss_hot on both cuts.
   * - RV-12
     - The pf comparator rests about one sigma of its offset below firing: a channel whose pf
       rests high arms only on a steep pulse and loses an event near its threshold.
     - serious
     - The bench reads it (row pkd_pf_rest). With the cascode mirror saturated (RV-13's Mcn at
       L 16) no sample rests high; the nominal margin is unchanged, short of four sigma. Msk
       doubled gave 56.7 mV at tt but held a 2 fC ramp at 0.5 us 2.36 mV high (function 11 of
       12): a wider margin goes with the peak detector's next cut, without moving Mh's resting
       current.
     - pkd_hold: row pkd_pf_rest, 1 of 30 samples at tt rested with pf high (whole CI run of
       commit 4b58d57), 0 of 30 with Mcn at L 16 (commit b3ab294); vpf - x at nominal 22.0 (tt),
       14.1 (ss_cold), 12.0 (ss_hot), 25.1 (ff_cold), 29.2 mV (ff_hot), printed as
       pkd_pf_rest_margin; 10.9 to 96.9 mV over the 30 samples.
   * - RV-15
     - README's table came from one run and the figures under it from three others.
     - minor
     - README's table, doc/cpu_time.md and signoff/pending come from one whole CI run of the
       last commit, named in each.
     - README, doc/cpu_time.md.
   * - RV-16
     - The whole CI took 49 minutes and 329 CPU-minutes on 8 cores: past CI's limit on 2 cores.
     - serious
     - One short deck a loop, rows at the corners that bear on them, no event run twice.
     - Whole CI runs of commits f3d8a3f and a29f915: 12.4 and 11.8 minutes, 91 and 86
       CPU-minutes on 8 cores; the CI run that landed commit 4fa10cc, 675 s; with the model,
       margin, logic and flow benches, commit 1aed29e: 19.4 minutes, 127 CPU-minutes.
