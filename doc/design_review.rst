Design review
=============

The plan was reviewed before design work began. Each finding below was worked as a concrete failing case
against the plan, and the plan was changed as stated. No limit was eased. The last column names the run
or test that covers the finding in this project; a finding whose part is not built yet says so.
Figures quoted in the table come from ``signoff run signoff/peak_null.toml`` on the schematic before the
core was drawn, or from the bench that the line names; a line that says "extracted" quotes the same
run on the extracted core.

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
     - Shunt peaking on RL2 (3 nH) and RL1 (2.5 nH), and a 4 nH choke on M5's drain, lumped at the top
       level. Coupling caps sized from the measured dividers (0.90 to 0.96, budget at tt), A taken
       with ro2. HG S21 is 13.66 dB and LP S21 8.66 dB at ss_hot, their worst corners. Extracted, with
       RL1's peaking at 3.75 nH and the choke at 3.2 nH: HG S21 13.38 dB and LP S21 7.38 dB at ss_hot,
       LP unmet and listed in ``signoff/pending``.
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
     - The bench picks the code whose \|rho\| at 4 GHz is nearest 1 (R20 replaced the residue). rho
       comes from the summing weights solved from two excitations (the input and a test current
       across M1). The model computes rho the same way on its own network and picks with the same
       function.
     - hg and lp print ``rho_mag``, ``rho_deg``, ``residue``, ``code`` (the model's) and
       ``search_code``; ``tests/test_trim.py``, ``tests/test_spbench.py`` and ``tests/test_model.py``
       pick from unequal values in both orders.
   * - R5
     - A diode replica 0.3 to 0.4 V below its device's drain adds 0.4 to 0.7 mA, and LP reaches 6.9 to
       7.8 mW at code 7.
     - Serious
     - Replicas brought within 0.1 V of their device's drain; power measured at code 7.
     - Rows power_hg and power_lp (bench tran, code 7: 12.72 and 6.91 mW at tt); rows replica_m1,
       replica_m2, replica_m3b and replica_m5 (bench replicas, see R19).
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
     - Rows trim_law and trim_monotonic (bench trim), and model_rho_monotonic (bench model), which
       holds that every code step raises the model's \|rho\| by the trim law that the model reads
       from M2's current. ``tests/faults/trim_msb_4_units.patch`` (the MSB switching 4 units, in the
       schematic and layout alike) is caught by trim_law (5.61 to 5.69 units) and by
       model_rho_monotonic (0) at every corner, in the faults check of
       ``signoff run signoff/peak_null.toml``; the model's noise figure error stays 0.03 dB under the
       fault, as the review expected.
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
     - Superseded by R18: the follower's gate is AC-coupled from d1 and held at VDD.
     - Project row sum_margin on bench blk_sum at every corner, with the tone.
   * - R11
     - One code pin serves two modes, and tran changed MODE without CODE.
     - Moderate
     - The code is picked per corner and mode; tran steps CODE with MODE.
     - Benches hg and lp pick separately; tran steps both.
   * - R12
     - A single-finger replica spreads M2's current by about 7% per sample.
     - Moderate
     - M2 is 20 repeated two-finger units and M2r is one such unit, interleaved in layout.
     - Row nf_hg_mismatch, 30 seeds, each sample judged at the pick of a model built from its own
       ngspice run, with the transistor search's code beside it (code 7 for both in every sample).
   * - R13
     - Large gate-bias RC makes the transient set CI time.
     - Moderate
     - Every gate-bias RC is under 20 ns (Rg2 with Cd and Rg3 with C3 are 19 ns, Rg5 with C5 11 to 17 ns).
       The bias settles in up to 1.51 us after power-up and 1.22 us after a mode change (R22), so
       tran's settling runs hold each state 4 us.
     - Bench tran (minutes = 30); blk_bias and tran print the settling times.
   * - R14
     - k and delta limits are inclusive at 1.0, so rounding could pass a tie.
     - Minor
     - Printed to four decimals.
     - Benches hg and lp.
   * - R15
     - The boost multiplies M1's gate-source swing by 1 + A, so IIP3 sits near -14 to -16 dBm.
     - Minor
     - None: a stretch row, printed unmet with its figure. The transistors read -9.42 dBm (HG, code 4,
       tt, extracted). The model's third-order analysis gives -8.79 dBm at code 4 and puts 72% of the
       third-order product in the buffer M5 and 6% in M1, so the boost's swing on M1 does not set it.
     - Row iip3 (bench iip3); the model's IIP3 in ``doc/records.md`` (``make records``, bench
       distortion).
   * - R16
     - LP S21 was 3.95 dB at ss_hot; a drain resistor on M5 that rises in LP lowers the buffer's gain.
     - Serious
     - M5's drain on a 4 nH choke (RD removed), peaking on RL1 through ld1 (2.5 nH), RL1 switched from
       158 ohm in HG to 238 ohm in LP, LP current moved to the summing stage (0.97 mA) and the buffer
       (1.78 mA) with M2 at 1.27 to 2.02 mA. LP S21 8.66 dB at ss_hot, 6.91 mW at tt, code 7. On the
       extracted core the choke is 3.2 nH and RL1's peaking 3.75 nH, and LP S21 is 7.38 dB at ss_hot,
       unmet (S1).
       With each peaking inductor and the choke 10% low and high at ss_hot and ff_cold, HG S21 stays
       at 12.12 dB or more, LP S21 at 7.21 dB or more (under its 8 dB, as at the nominal values), and k
       at 7.78 or more (``doc/peaking.md``, extracted).
     - Row s21_lp at every corner (bench lp); power_lp (bench tran); ``make peaking``; five LP
       attempts in ``doc/failures.md``.
   * - R17
     - A layout slip of 20 fF per node took HG S21 under 12 dB at ss_hot; cap_cmim has no bottom plate.
     - Serious
     - Each MIM's bottom plate (0.01 fF/um2) was in the wire loads of its driven node: 31 fF of Cd on x,
       Cb's 4 fF and C3's 16 fF on d2, C3a's 8 fF on d1, C5's 25 fF on sum, CF's and Cout's 36 fF on
       ld5. HG S21 at ss_hot was 13.66 dB on the schematic. The core is now drawn and extracted (S1),
       and the extraction carries the MIM plates of Cd, Cb, C3 and C3a; Cb, C3 and C3a have their
       Metal5 plates on the gates. Extracted wiring is 61 fF on x, 16 fF on d1, 66 fF on d2 and 36 fF
       on sum against 51, 14, 32 and 10 fF estimated. HG S21 at ss_hot is 13.38 dB, extracted. The
       buffer's MIMs stay in the wire loads of lna_buf.
     - Row s21_hg at ss_hot (bench hg, extracted); bench wires of ``signoff/lna_core.toml``.
   * - R18
     - M3b left saturation under a -30 dBm tone at ss_cold (-0.020 V).
     - Serious
     - M3a's gate AC-coupled from d1 by C3a and held at VDD through Rg3a; sum sits at VDD - VGS3a.
       M3b keeps 0.159 V under the tone at ss_cold.
     - Project row sum_margin (bench blk_sum, a transient with the tone, HG, code 7).
   * - R19
     - Replicas copied their devices at one state only; M2's trim ratio was 1.46 against 35/21.
     - Serious
     - Each replica's drain is fed from VDD through an rppd and held by a common-gate shifter at a ratioed
       drop under VDD; M1r has a copy of Ls's resistance in its source; the M3b replica is a stack of an
       M3a copy on an M3b copy. M2r sits on a 40 times copy of RL2 and its switch, and a servo
       amplifier holds it at the level of a 160 times copy carrying a copy of itrim. Replica errors are
       at most 0.061 V; the trim ratio is 1.59 to 1.62 except LP at ff_hot (1.561, listed).
     - Project rows replica_m1, replica_m2, replica_m3b, replica_m5, trim_ratio_hg and trim_ratio_lp
       (bench replicas, both modes, codes 0 and 7); blk_bias prints the servo's overshoot.
   * - R20
     - The residue pick followed a phase that no code moves.
     - Serious
     - The pick takes \|rho\| at 4 GHz nearest 1. RL1 sets the centre; \|rho\| at code 7 is 0.88 at tt,
       0.71 at ss_hot and 1.01 at ff_cold (code 4), so balance_hg misses at tt, ss_hot and ss_cold with
       the code at its end stop. Centring at tt cost HG S21 at ss_hot (12.49 dB) and LP gain.
     - Project row balance_hg (bench hg); ``tests/test_trim.py`` (pick_balance: both orders, a tie, an
       end stop, garbled input). Listed in ``signoff/pending`` with three attempts.
   * - R21
     - Bias devices ran out of saturation (MFEED1 -0.022 V at ff_hot, MSHIFT5 after a mode change).
     - Moderate
     - Every bias and mirror device is checked in both modes; the least margin is 0.055 V (MDIODE2,
       ff_hot).
     - Project row bias_margin (bench blk_bias, which names the device).
   * - R22
     - The mode change stepped RFOUT by 92 mV and took about 230 ns.
     - Moderate
     - Stated as a blanking time: 1.6 us after power-up and 1.3 us after a mode change. The step on
       RFOUT is 12 to 28 mV.
     - Bench tran prints settle_up_hg_ns, settle_up_lp_ns, settle_hg_to_lp_ns, settle_lp_to_hg_ns and
       mode_step_mv.
   * - R23
     - Comments and notes claimed figures that the circuit did not measure.
     - Moderate
     - Each sheet note gives the figure of the current circuit and its bench; ``doc/budget.md`` is typed
       out again by ``make budget``.
     - Reading the sheets against the benches named in them.
   * - R24
     - The hg and lp benches kept no ngspice log.
     - Minor
     - Each command bench keeps its deck's log in the run folder; hg and lp print log_gmin_lines and
       log_warning_lines.
     - ``tests/test_spice.py`` (log counts); the README says what the logs show.
   * - R25
     - G was held only in HG at code 4.
     - Moderate
     - blk_cg takes G in both modes at codes 0 and 7. LP at code 0 reads 12.3 to 14.7 mS at 6 GHz,
       under 18 mS, while S11 in LP is -12.3 dB or better.
     - Project row gx_min (bench blk_cg); listed in ``signoff/pending``.
   * - R26
     - A bare ngspice loop of alterparam and reset draws agauss anew; another netlist takes the seed's
       draws in another order.
     - Minor
     - Not a fault of the benches: each mismatch sample picks its code inside its own ngspice run.
       The model's probes are ``op`` and ``print`` lines in the same run, with no element added, so
       each sample's model parameters come from the sample's own netlist and draws. When the probes were
       added, nf_hg_mismatch read the same at its worst sample with and without them.
     - Row nf_hg_mismatch (30 seeds).
   * - R27
     - The 3 dB pad's figures.
     - Minor
     - None needed: the pad has L = 2 exactly, for which 3.49 and 2.73 dB hold.
     - ``tests/test_pad.py``.
   * - R28
     - The README's two commands failed in a fresh clone (no skrf, no pytest).
     - Moderate
     - ``make venv`` builds build/venv with numpy, scipy, scikit-rf, pytest and matplotlib; ``make tt``
       and ``make test`` depend on it, and the bench commands use its Python.
     - Both commands run in a fresh clone with an empty HOME, and ``.ci/run`` calls ``make test``.
   * - R29
     - Sheets joined devices by labels alone; lna_bias was typed out by a generator.
     - Minor
     - Every hand-drawn sheet is drawn with wires in signal-flow order; lna_bias is drawn by hand and
       its generator is gone. lna_trim's generator stays, for its regular array.
     - ``make netlists``; the netlists were read device by device.
   * - S1
     - The core cells pass DRC, LVS and extraction one by one while the wires for ``x``, d1, d2 and itrim
       between them never exist in layout; 40 fF on d2 lowers its pole by about 19%.
     - Serious
     - The core is drawn as one layout, lna_core (``layout/lna_core.tcl``, 170.2 x 101.8 um), with DRC,
       LVS and extraction run on it whole, and every bench of ``signoff/peak_null.toml`` simulates its
       extracted netlist. d1 runs about 11 um on TopMetal1 from M1's drain to C3a. The extraction moved
       LP S21 at ss_hot from 8.66 to 6.53 dB at first: 26 fF of d2's and 27 fF of sum's wiring are the
       source-drain strip coupling inside M2, M3a and M3b. With RL1's peaking raised it is 7.38 dB,
       unmet; c_d1 is 105.6 fF against 86 fF. Both are listed in ``signoff/pending`` with their attempts.
     - ``signoff run signoff/lna_core.toml`` (DRC, LVS, pex, row c_d1, bench wires, the layout fault
       no_m2_tie caught by the kit's LU.b and by ``make rules``); row s21_lp (bench lp, extracted).
   * - S2
     - Binding rows are judged at the code of the transistor search, while the specification takes them
       at the code the model picks; a wrong model pick would pass unseen.
     - Serious
     - hg and lp, and their mismatch samples, report at the model's pick for the corner and mode,
       with the transistor search's code printed beside it as a check (search_code). The model's
       parameters are probed in the same ngspice run.
     - Benches hg, lp and model at every corner; row model_nf (worst 0.064 dB at ss_hot, at most
       0.5 dB, extracted). Both picks are code 7 at every corner and in every mismatch sample.
   * - S3
     - HG S21 read 11.68 dB at ff, 1.08 V and 85 C without pads, unseen because no corner paired ff or
       tt with 1.08 V.
     - Moderate
     - M5 carries 14% more current in HG (RF5HG).
     - Row s21_hg_low_supply (bench hg, 0 and 100 fF pads).
   * - S4
     - Settling timed against a moving current: 1.24 us read for 1.51 us at ss_hot power-up; LP to HG
       untimed.
     - Moderate
     - States held 4 us, settled over their last 0.4 us, both directions timed; blanking 1.6 and 1.3 us.
     - Bench tran, five corners.
