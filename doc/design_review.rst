Design review
=============

The plan was reviewed before design work began. Each finding below was worked as a concrete failing case
against the plan, and the plan was changed as stated. No limit was eased. The last column names the run
or test that covers the finding in this project; a finding whose part is not built yet says so.
Figures quoted in the table come from ``signoff run signoff/peak_null.toml`` on the schematic, or from
the bench that the line names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The d2 pole near 5 GHz and the coupling-cap dividers put S21 at 8 to 11 dB at 6 GHz and ss_hot in
       HG, about 6 dB in LP.
     - Serious
     - Shunt peaking on RL2 (3 nH) and RD (4 nH), lumped at the top level. Coupling caps sized from the
       measured dividers (0.90 to 0.96, tt), A taken with ro2. HG meets 12 dB at every corner; LP does
       not yet, and stands in ``signoff/pending`` with three recorded attempts.
     - Rows s21_hg and s21_lp at every corner (benches hg, lp); the S21 budget in ``doc/budget.md``
       (benches budget, budget_lp).
   * - R2
     - Noise figure at the band edges and hot corners: 5.1 to 5.7 dB in HG at ss_hot, 6.6 to 7.4 dB in LP.
     - Serious
     - A noise budget at 2, 4 and 6 GHz with every term, from the full-chain ``.noise`` run grouped by
       device. The d2 pole raised by peaking.
     - Rows nf_hg and nf_lp at every corner; the noise budget in ``doc/budget.md``.
   * - R3
     - With 0.61 pF at ``x`` the match needs G of 16.5 to 38.5 mS; LP with A of 2.8 gave S11 of -7.6 dB.
     - Serious
     - C at ``x`` and G measured in the lna_cg block bench; the RL2 mode switch (Msw across RL2b) keeps A
       in LP at half the M2 current.
     - Rows s11_hg and s11_lp at every corner; project rows cx_max and gx_min on bench blk_cg.
   * - R4
     - The code pick by lowest noise figure always gives code 7; the ratio of the plan moved only 5% over
       the codes.
     - Serious
     - The bench picks the code whose residue 1 - rho at 4 GHz is nearest zero. rho comes from the
       summing weights solved from two excitations (the input and a test current across M1).
     - hg and lp print ``rho`` and ``code``; ``tests/test_trim.py`` and ``tests/test_spbench.py`` pick
       from unequal residues in both orders.
   * - R5
     - A diode replica 0.3 to 0.4 V below its device's drain adds 0.4 to 0.7 mA, and LP reaches 6.9 to
       7.8 mW at code 7.
     - Serious
     - Replicas brought within 0.1 V of their device's drain; power measured at code 7.
     - Rows power_hg and power_lp (bench tran, code 7); row replica_m2 (lna_cs block bench); the
       lna_bias block bench prints the M1r and M5r errors (under 0.04 V at tt).
   * - R6
     - ngspice's resistor ``temp`` zeroes dtemp, and the load's noise adds to F: +0.4 dB at ss_hot,
       -0.3 dB at ss_cold.
     - Serious
     - ``dtemp = 16.85 - T`` on the source resistor, ``noisy=0`` on the load.
     - ``tests/test_pad.py``: a matched 3 dB pad reads 3.49 dB at 85 C and 2.73 dB at -20 C through the
       same code; ``tests/test_spbench.py`` checks the deck.
   * - R7
     - A 4-unit trim MSB moves NF by 0.17 dB and the model agrees with the faulty netlist, so no row
       catches it.
     - Serious
     - The trim bench prints I(k)/IU for every code; a project row holds the law to 21 + 2k within one
       unit and monotonic.
     - Rows trim_law and trim_monotonic (bench trim). The trim fault is not built yet (pending).
   * - R8
     - Open CODE and MODE pins float under gate tunnelling, and the inverters draw through-current.
     - Moderate
     - Weak pulls to HG and code 4 in lna_bias and lna_trim.
     - Rows pins_open_mode and pins_open_code (bench pins_open).
   * - R9
     - The gm-boost loop reaches a loop gain of 0.9 at ff_cold and code 7.
     - Moderate
     - k and delta are the worst over all eight codes.
     - Rows k_hg, delta_hg, k_lp and delta_lp at every corner.
   * - R10
     - The follower's body effect leaves M3b 0.1 V above saturation at ss_cold.
     - Moderate
     - M3a and M3b sized for at least 0.15 V of margin. Not met since M1 was raised to 0.76 mA: 0.087 V at
       ss_cold, listed in ``signoff/pending``.
     - Project row sum_margin on bench blk_sum at every corner.
   * - R11
     - One code pin serves two modes, and tran changed MODE without CODE.
     - Moderate
     - The code is picked per corner and mode; tran steps CODE with MODE.
     - Benches hg and lp pick separately; tran steps both.
   * - R12
     - A single-finger replica spreads M2's current by about 7% per sample.
     - Moderate
     - M2 is 20 repeated two-finger units and M2r is one such unit, interleaved in layout.
     - Row nf_hg_mismatch, 30 seeds, each sample picking its own code in one ngspice run.
   * - R13
     - Large gate-bias RC makes the transient set CI time.
     - Moderate
     - Every gate-bias RC is under 20 ns (Rg2 with Cd, Rg3 with C3 and Rg5 with C5 are 19 ns). The replica
       level shifters still take about 300 ns after power-up or a mode change, so tran opens its idle
       windows 380 ns after each step.
     - Bench tran (minutes = 20, about 2 minutes a corner); the lna_bias block bench prints its settling
       time.
   * - R14
     - k and delta limits are inclusive at 1.0, so rounding could pass a tie.
     - Minor
     - Printed to four decimals.
     - Benches hg and lp.
   * - R15
     - The boost multiplies M1's gate-source swing by 1 + A, so IIP3 sits near -14 to -16 dBm.
     - Minor
     - None: a stretch row, printed unmet with its figure.
     - Row iip3 (bench iip3).
   * - S1
     - The core cells pass DRC, LVS and extraction one by one while the wires for ``x``, d1, d2 and itrim
       between them never exist in layout; 40 fF on d2 lowers its pole by about 19%.
     - Serious
     - The core is to be drawn and extracted as one layout, lna_core, with DRC, LVS and extraction run on
       it whole, and its netlist used by hg, lp and the model.
     - Not built yet: listed in ``signoff/pending`` (lna_core).
   * - S2
     - Binding rows are judged at the code of the transistor search, while the specification takes them
       at the code the model picks; a wrong model pick would pass unseen.
     - Serious
     - hg and lp, and their mismatch samples, are to run at the model's pick for the corner and mode,
       with the transistor search's code printed beside it as a check.
     - Not built yet: the model is not built, so hg and lp use the transistor search; listed in
       ``signoff/pending`` (model_pick).
