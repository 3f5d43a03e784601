Design review
=============

The plan was reviewed against the requirements before design work. Each row gives the failing
case, its severity, the fix that is now in the design (or why there is none) and the test or run
that covers it. Rows R1 to R8 come from the first review of the plan. Rows S1 and S2 are later
cases, S1 from a second reading of the plan and S2 found while deriving the network. Rows N1 to
N4 come from a review of the netlists as first built. N1 showed that S2 was wrong, and S2 is
kept with its correction. Row N5 builds the re-centred coefficients that N1 and N2 left open.
Row T1 is the simulation fault that stopped the whole-modulator runs. Rows G1 to G7 come from
a review of the finished design at commit 8c475ec.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Untrimmed RC at 0.80 of nominal (ff passives, -40 C) with half-cycle delay puts the NTF
       poles near the unit circle, and the loop goes unstable past 0.6 Ts of delay.
     - serious
     - C1 and C2 have three binary trim units (TRIM[2:0], steps of Ts/16), so RC stays within
       ±3.5% at 27 C. The code is set from the wafer's sheet resistance and MIM density.
     - ``mod_dc_fast`` prints ``trim_code`` at every corner. The ``model`` bench gives the SNDR
       at every corner with its code, and ``make delay_sweep`` the RC-against-delay table of the
       sweep notes (unstable only at RC 0.80 from 0.60 Ts).
   * - R2
     - At RC = 0.80 the OTA output needs ±0.45 V a side at -6 dBFS and clips.
     - serious
     - The trim of R1 and a filter scale g = 0.35 keep a -2 dBFS tone within ±0.3 V a side.
     - ``mod_dc_fast`` prints the OTA output extremes (``yp_max`` and the others) at every corner.
       ``make swing_runs`` runs a -2 dBFS tone in the model, with the OTA's compression (G4), at
       ff_cold and ss_bcs_cold (peak +0.505 and -0.519 V differential, no clipping; sweep notes).
   * - R3
     - At ss, 125 C, slow passives and DAC unit mismatch at 0.5% sigma with fixed unit use leave
       the model row to its seed.
     - serious
     - Trim, and data-weighted averaging of the three main DAC units in ``clocking``.
     - ``clocking_tb`` checks the rotation at every corner. ``make seed_spread`` runs ten
       mismatch seeds at ss_hot (worst 49.0 dB, mean 51.1 dB; sweep notes).
   * - R4
     - A DAC switch on a 0.5 V reference has no gate drive at ss, -40 C, 1.08 V.
     - serious
     - Every DAC and direct-path unit keeps its resistors on VREF and VSS and steers their far
       ends with NMOS switches on nodes near 0.25 V (DAC) and 0.30 V (adder).
     - ``dac_match`` prints ``switch_drop_pct`` (at tt in CI, where its row draws mismatch, and
       at the other corners by ``signoff sim``, in the README). ``dc_fast`` at ss_cold.
   * - R5
     - One 512-cycle record cannot settle a 3 dB agreement between model and transistors.
     - serious
     - Four transistor records against 64 model records.
     - ``agree`` prints each transistor record's error power and the difference of the power
       means. The model notes give the estimator's spread from 64 model records.
   * - R6
     - The loop delay budget left out the resistors' own capacitance on the quantizer node.
     - serious
     - Coefficients follow the delay that is built. The adder node is kept near 20 kΩ with the
       direct-path resistors' capacitance counted.
     - ``mod_dc_fast`` prints ``loop_delay_ns`` and ``loop_delay_ts`` at every corner.
   * - R7
     - A half-scale DC input decodes well even with a poor loop.
     - minor
     - Loop quality is judged by the model with the delay and swing that the transistors show.
     - ``mod_dc_fast`` prints swing and delay. The ``model`` bench takes both at every corner.
   * - R8
     - A CMFB pair at 0.5 V has no headroom at ss, -40 C, 1.08 V.
     - minor
     - The output common mode is sensed through a 2:1 divider and compared with VREF/2 on a
       PMOS pair.
     - ``ota_stb`` (``cm_phase_margin_deg``) and ``ota_ac`` (``vocm_v``) at ss_cold.
   * - S1
     - The benches chose TRIM again at each temperature, but a part keeps the code it got from
       room-temperature wafer data. A part trimmed to +3.5% at 27 C reaches +5.6% at 125 C.
     - serious
     - The code is computed from the kit's room-temperature sheet resistance and MIM density at
       the corner's process, and held at the corner's temperature. The step is still 1/16 of
       nominal, which leaves up to 3.7% at 27 C where the code changes near the short-RC end, so
       a part there reaches +5.8% at 125 C. ``make delay_sweep`` settles it: RC within ±6% costs
       at most 0.87 dB at the worst corner against RC = 1.00 (sweep notes), so no fourth trim
       bit is added.
     - Every loop bench derives the code the same way (``trim_code`` printed by ``mod_dc_fast``).
       The hot and cold swing figures of ``mod_dc_fast`` show the drifted RC.
   * - S2
     - Withdrawn, the case was wrong. It claimed that a shunt of 2R between the inner nodes
       (k = 1) realises a1' = 0.293 instead of 0.35. Its admittances left out the DAC leg on node
       a, which is an AC ground for the input's transfer and sits in parallel with the shunt.
       With the leg counted, k = 1 gives a1' = 0.350.
     - none
     - The 32.2 kΩ shunt that this row put in realised a1' = 0.406 (N1). The shunt is back at
       2kR = 40 kΩ.
     - As N1.
   * - N1
     - The derivation of the network left out the DAC leg on node a, so the shunt of S2
       realised a1' = 0.406 instead of 0.350 (``network_ac`` at tt, 16 MS/s, on that netlist).
       The derivation also left out the capacitance Cp from node a to ground.
     - serious
     - Shunt 2kR = 40 kΩ. The derivation in ``network.md`` and ``model/network.py`` counts the
       DAC leg, the shunt kR and Cp: a1' = (2/n2 + 1/k)/n2 and a2' = (3 + Cp/C)/n2. Cp is
       0.70 pF (0.43 pF of it rppd ends), which raises a2' by 7.4% at 16 MS/s and 3.9% at
       8 MS/s. The n2 that centres a2' between the rates is built in N5.
     - ``tests/test_network.py`` reads the rcnet and dac netlists and fails on a shunt sized
       without the DAC leg (32.2 kΩ at the first n2, 29.6 kΩ at the n2 of N5). ``network_ac``
       measures a1' and a2' at every corner in both rates, and its a1' row fails on that shunt
       (a1' = 0.406 and 0.399).
   * - N2
     - The loop delay was outside its budget. The 20 kΩ quantizer node, with 33 fF at each
       direct-path resistor end, made a pole of about 4 ns, and ``loop_delay`` stopped at the
       DAC switch gate, so nothing measured it. To 50% of the direct-path step on q the delay
       was 0.538 Ts at tt and 0.542 Ts at ss_hot, and the equivalent delay of the step (its
       area) 0.552 and 0.557 Ts, against 0.53 ± 0.02 Ts.
     - serious
     - Every adder resistor is halved (10 kΩ node, 17 fF per direct-path end, pole near
       1.4 ns) and the direct-path switches are 2 µm wide. The delay to the q step is now
       0.516 to 0.524 Ts at 16 MS/s over the corners and 0.508 to 0.512 Ts at 8 MS/s, so
       ff_cold at 8 MS/s was 0.002 Ts outside the budget. Coefficients for τd = 0.52
       (a2 = 2.02, k0 = 0.915) centre both rates (N5).
     - ``mod_dc_fast`` and ``mod_dc_slow`` print ``loop_delay_q_ts`` at every corner they run.
   * - N3
     - In ``rt_latch`` the select U came through two inverters and UB through one, so a DAC
       unit commutated differently for a rising and a falling code. At tt, U crossed VDD/2
       37 ps after UB when it rose and 68 ps after UB when it fell.
     - minor
     - The latch writes the bit and its complement at once and drives each output from one
       inverter on one of the two held nodes. A rising select now leads the falling one in both
       directions, by 32 to 43 ps at tt and 25 to 61 ps over the corners.
     - ``clocking_tb`` at every corner. The skew is from a copy of ``clocking_tb`` that writes
       the waveforms, at every corner.
   * - N4
     - The OTA's common-mode sense node carries 93 fF of rppd ends besides its 74 fF capacitor
       and the CMFB gate, so the divider's capacitive ratio is not 2:1 as its comment said.
     - minor
     - The comment is corrected. The kit model carries the resistor ends, so the stability
       bench already saw them.
     - ``ota_stb`` (``cm_phase_margin_deg``) at every corner.
   * - N5
     - The coefficients were designed for 0.53 Ts with Cp left out of n2. ``network_ac`` read
       a2' 7.4% (16 MS/s) and 3.9% (8 MS/s) above its design value at tt, and the delay to q
       of N2 left the slow rate 0.018 to 0.022 Ts short of 0.53.
     - serious
     - Re-centred for τd = 0.52 with the mean Cp/C of the two rates in n2: a2 = 2.02
       (a2' = 0.707), k0 = 0.915, n2 = 4.497 (every input and DAC unit rppd 1 µm by
       1049.41 µm), shunt 1 µm by 137.575 µm, direct-path units 0.5 µm by 359.23 µm and adder
       shunts 0.5 µm by 61.03 µm, so α stays 0.514. ``model/network.py`` derives every length.
       The a1 and a2 rows were re-argued around the new a2' (Loop filter network, Limits of the
       network rows).
     - ``tests/test_network.py`` checks the rcnet, dac and adder netlists against the derivation.
       ``network_ac`` at every corner in both rates (a2' 0.719 and 0.695 at tt). ``ota_ac`` and
       ``ota_stb`` on the extracted core at every corner in both rates. ``signoff run
       signoff/zebdualrate_core.toml`` (SIGNOFF PASS). The short loop-delay runs of the loop
       notes at every corner in both rates.
   * - T1
     - A -6 dBFS tone stopped ngspice with "Timestep too small" at tt within 0.2 to 8.4 µs
       under every solver setting tried, and the ff_cold DC run and one comparator sample
       stopped the same way. The DC benches passed only because their trajectories missed
       the cases below.
     - serious
     - Two faults of ngspice, with kit models compiled without limiting. At some rising edges
       ngspice loses the end-of-rise breakpoint and takes 0.1 of the step limit at once,
       200 ps with 2 ns, the whole edge. A long step during a latch decision can fail too.
       After either failure every retry starts from the diverged iterate, so the run stops.
       The benches' clock is a PWL with every corner of its edges a vertex, whose breakpoints
       ngspice keeps, with a 2 ns step limit, and every configuration sets trtol=1 (design
       failure notes). The tone benches and mod_dc_fast keep reltol 1e-4: at 1e-3 the
       ss_cold tone record, and with the lean design the ss_cold DC run, stopped 2.3 ns after
       an edge even with trtol=1.
     - ``tests/test_clock_steps.py`` on the kit-free case decks ``clock_edge_steps.sp`` and
       ``clock_edge_steps_pwl.sp``, and the clock and step limit of every clocked bench.
       ``dc_fast`` at every corner, ``comparator_offset`` over 30 samples, and the tone runs of
       the README.
   * - G1
     - The CI-time analysis rested on CPU figures inflated by oversubscription. ``signoff run``
       filled every core with benches, and the ``model`` and ``agree`` benches then started two
       and six simulators of their own in each slot, up to 16 ngspice processes on 8 cores.
     - serious
     - ``make`` counts the cores once. signoff gets all but a few spare ones (``-j``), and the
       command benches start their second and later simulations only on a spare core, taken
       through lock files that every bench of the run shares (``scripts/cores.py``). The model
       bench takes at most two spare cores, and the logic flow takes one core.
     - ``tests/test_cores.py`` (the cap, the shared spares, the order, a failure).
       ``scripts/cpu_profile.py`` around the clean-clone CI run of the README, which counts the
       simulators that ran at once and gives the CPU table.
   * - G2
     - The agreement's tone phases 0, 90, 180 and 270 degrees are two mirrored pairs (the ideal
       loop gives -60.19, -55.62, -60.19 and -55.62 dB for them), so four records carry about
       two records' worth of information.
     - moderate
     - The transistor records take 0, 45, 90 and 135 degrees.
     - ``agree`` in CI, whose figures name each record's phase.
   * - G3
     - The README inferred from single 1024-cycle records, each within about 1 dB of one
       ideal-loop record, that the loop shapes its noise as designed. Two single records differ
       with a sigma of about 2.8 dB, so that comparison could not fail.
     - moderate
     - The claim is dropped. The tone runs are given as what they are, single records that
       ended at every corner, and the noise shaping rests on the model's power means and on the
       agreement row, which compares power means of transistor and model records.
     - The README's tone section. ``agree`` in CI.
   * - G4
     - The model clipped the OTA where its incremental gain had fallen to 10% (±0.41 V a side at
       tt) and kept it linear up to there, beyond the 0.2 to 0.8 V design range, so the -2 dBFS
       swing runs of R2 were optimistic.
     - moderate
     - The block bench takes 13 compression knots from the DC sweep of the OTA in its loop load
       (``ota_gain.sp``, ``ota_transfer.txt``), from zero to the limit on each side, and the
       model follows the real output through straight segments between them (loop model notes,
       Equations). At ff_cold and ss_bcs_cold the -2 dBFS tone still stays within 0.241 to
       0.759 V a side without reaching the limit, where the OTA's incremental gain is 85 to 93%
       of its value at y = 0, and the SNDR is 52.8 to 53.8 dB, within the scatter of the
       linear runs.
     - ``make swing_runs`` (sweep notes, OTA swing at fast passives). ``tests/test_params.py``
       checks the knots on a known transfer, ``tests/test_model.py`` that the segments act as
       a gain on the output. The model rows of every corner (model parameter notes).
   * - G5
     - RATE switched from 1 to 0 at cycle 20 with the clock left at 16 MHz (half-scale DC input,
       tt, schematic core) gave five full-scale codes at once, with YP at -13 mV and YN at
       1.05 V, and then 13 codes of 2 before the output tracked again, likely from the stale
       charge on the slow bank's floating plates.
     - minor
     - The legal change, RATE and the clock switched together, is run at tt, and the datasheet
       gives the cycles to discard after it. Holding the unused bank's plates at a defined level
       was not tried.
     - ``make rate_change`` (``benches/rate_change.sp``, ``scripts/rate_change.py``), recorded in
       the datasheet.
   * - G6
     - ``scripts/sndr.py`` read 23.0 dB for a -6 dBFS tone 0.3 of a bin off centre on the ideal
       loop, where the tone on bin 51 reads 52.5 dB. Its Hann window and three tone bins hold
       only a coherent tone, and a real measurement or any other tone frequency is off centre.
     - serious
     - The tone is taken out by a four-parameter sine fit weighted by the Hann window, and the
       error is the Hann spectrum of what is left over the whole band (loop model notes, SNDR
       of a record). The ideal loop now reads 52.8 dB with the tone 0.3 of a bin off. On the
       coherent records of the model bench at tt both estimators read the same to 0.01 dB.
     - ``tests/test_sndr.py``: a sine 0.3, 0.5 and -0.17 of a bin off centre in white noise of
       known power is read within 0.3 dB, and the ideal loop 0.3 of a bin off reads within
       1.5 dB of the coherent one. The earlier cases pass unchanged.
   * - G7
     - The model rows printed one record with one mismatch draw. At ss_hot, 16 MS/s, that draw
       (seed 1, 52.95 dB) was the best of ten, and at tt the printed 53.45 dB was 1.1 dB above
       the power mean of 32 records.
     - moderate
     - The ``model`` bench runs ten mismatch draws at the specification's sigma limits in each
       rate, each with its own noise seed and tone phase, and the rows take the lowest
       (``sndr_fast_db``, ``sndr_slow_db``) with the power mean beside it
       (``sndr_fast_mean_db``, ``sndr_slow_mean_db``). With the linear OTA of that commit the
       lowest draw over the four corners and both rates was 47.87 dB (tt, 8 MS/s), and with the
       compression of G4 it is 48.67 dB (ss_hot, 8 MS/s). The rows hold by 1.8 dB or more, and
       the 50 dB stretch rows are missed at every corner. The planted direct-path fault reads
       39.22 and 39.10 dB at tt.
     - ``tests/test_params.py`` (draws, seeds and phases). The model rows of each corner from
       its parameter file (model parameter notes, Other corners).
