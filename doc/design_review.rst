Design review
=============

The plan was reviewed against the requirements before design work. Each row gives the failing
case, its severity, the fix that is now in the design (or why there is none) and the test or run
that covers it. Rows R1 to R8 come from the first review of the plan. Rows S1 and S2 are later
cases, S1 from a second reading of the plan and S2 found while deriving the network.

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
     - ``mod_dc_fast`` prints ``trim_code`` at every corner. The model SNDR over corners and the
       RC-against-delay sweep come with the model (listed in ``signoff/pending``).
   * - R2
     - At RC = 0.80 the OTA output needs ±0.45 V a side at -6 dBFS and clips.
     - serious
     - The trim of R1 and a filter scale g = 0.35 keep a -2 dBFS tone within ±0.3 V a side.
     - ``mod_dc_fast`` prints the OTA output extremes (``yp_max`` and the others) at every corner.
       The -2 dBFS runs at the crossings are listed in ``signoff/pending``.
   * - R3
     - At ss, 125 C, slow passives and DAC unit mismatch at 0.5% sigma with fixed unit use leave
       the model row to its seed.
     - serious
     - Trim, and data-weighted averaging of the three main DAC units in ``clocking``.
     - ``clocking_tb`` checks the rotation at every corner. The ten-seed model run at ss_hot is
       listed in ``signoff/pending``.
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
     - The agreement run comes with the model (listed in ``signoff/pending``).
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
     - ``mod_dc_fast`` prints swing and delay. Model rows are listed in ``signoff/pending``.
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
       a part there reaches +5.8% at 125 C. Finer steps need a fourth trim bit, which is open in
       ``signoff/pending`` (``trim_step``).
     - Every loop bench derives the code the same way (``trim_code`` printed by ``mod_dc_fast``).
       The hot and cold swing figures of ``mod_dc_fast`` show the drifted RC.
   * - S2
     - A shunt of 2R between the inner nodes (k = 1) realises a1' = 0.293 instead of 0.35.
     - serious
     - The shunt is 2 n1 R = 32.2 kΩ, from the network's own admittances.
     - ``tests/test_network.py`` checks the algebra and the netlist's resistor ratio.
