# Design failures

Each failure met while designing, with its cause and the fix. Figures are schematic runs at tt unless
stated otherwise, each from `signoff sim signoff/peak_null.toml BENCH --corner tt --samples 0` on the
bench it names (hg, lp, tran, budget, budget_lp or a block bench), and the corner figures from
`signoff run signoff/peak_null.toml`. The circuits were changed between these runs, so a figure holds
for the design as it was at that step.

## Buffer lost signal into 50 ohm
- Seen: the first buffer (M5 at 1.8 mA, gm5 of 19 mS, RD of 150 ohm, RF of 600 ohm) gave 0.6 V/V from
  its gate to RFOUT, and S21 was 6.6 dB.
- Cause: a shunt-feedback CS stage into 50 ohm gains only about gm5 (RD || 50 ohm), which stays under 1
  below 30 mS.
- Fix: M5 at 3.3 mA (gm5 of 36 mS), RD of 84 ohm shunt-peaked with 4 nH, RF raised to 1.65 kohm so that
  its Miller load on the summing node is light.

## Coupling-cap dividers under budget
- Seen: the budget bench measured the dividers onto M2, M3b and M5 at 0.85 to 0.87 at 4 GHz, against
  the 0.9 of the plan.
- Cause: each cap was sized at ten times the bare gate, without the Miller part of Cgd.
- Fix: Cd to 4.7 pF, C3 to 2.4 pF and C5 to 3.7 pF, with Rg2, Rg3 and Rg5 cut to keep each RC under
  20 ns. The dividers now pass 0.90, 0.95 and 0.92, and S21 at 2 GHz rose from 15.8 to 16.9 dB.

## Input conductance under 18 mS
- Seen: with M1 at 0.21 mA the lna_cg bench read G = 11.3 mS at 2 GHz, although S11 was still
  -13 dB at tt.
- Cause: the first sizing traded M1 current for RL1 gain, and the boost gives (1 + A) gm1 only through
  the Cb divider onto the gate.
- Fix: M1 at 25 um (five 5 um fingers, the finger of its replica). At 0.65 mA the sign-off run still read
  17.1 mS at ss_hot, so M1 now runs at 0.76 mA, which gives 18.8 mS at ss_hot and 21 mS at tt.

## Cancellation residue limited by the d2 phase
- Seen: rho at 4 GHz is 0.65 - 0.46j at code 4, so the residue |1 - rho| is 0.57 and moves little with
  the code.
- Cause: the d2 path (Cd divider, M2, the peaked RL2 pole) lags the d1 path by about 35 degrees at
  4 GHz.
- Tried: a 96 fF phase-matching capacitor on d1 brought rho to 1.08 - 0.29j, but cost 1.9 dB of S21 and
  gained no noise figure, because M1 contributes under 1% of F once the boost divides its noise.
- Status: the pick no longer uses the residue (see "Trim pick follows the residue phase"). The phase
  has grown since, to about -62 degrees in HG at tt with 2.5 nH of peaking on RL1, and the noise
  budget still shows that M1's residue is not what limits the noise figure.

## Bias slow to settle after a mode change
- Seen: in the transient the LP supply current fell from 9.1 mA to 6.2 mA over 250 ns after MODE went
  low, against 5.3 mA at the operating point, and HG was 4% short of its operating point 250 ns after
  power-up. The idle-window power read 7.49 mW in LP.
- Cause: the M5 replica's level shifter ran on one 3.6 uA mirror unit, which slewed vb5 and the M5 gate
  coupling cap (3.7 pF through Rg5) for about 300 ns.
- Fix: MPULL5 to four units and MPULL1 to six, with MSHIFT5 and MSHIFT1 widened to the same current
  density. The bias now settles in about 300 ns, so the 200 ns of the plan is not met. The tran bench
  opens each idle window at least 380 ns after its step, and its power then agrees with the operating
  point (12.4 and 6.4 mW at code 7).

## Peaking on RL2 too large for the real cells
- Seen: with 6 nH on RL2 (from a first tuning on ideal bias) the residue phase grew to 42 degrees and
  HG S21 fell to 13.6 dB; 2 nH gave 13.8 dB and 0.4 dB less noise in HG, but LP S21 dropped.
- Fix: 3 nH, the best of the two modes.

## LP S21 misses 8 dB within 7 mW
These are the attempts on the row s21_lp, all at tt on the schematic, with power at code 7.

| attempt | LP summing current | LP buffer current | LP S21 (worst over band) | LP power |
|---|---|---|---|---|
| 1 | 0.44 mA | 1.1 mA | 5.5 dB | 6.4 mW |
| 2 | 0.72 mA | 1.7 mA | 8.3 dB | 7.5 mW |
| 3 | 0.55 mA | 1.7 mA | 7.4 dB | 7.3 mW |
| 4: M5 from 200 to 120 um | 0.55 mA | 1.1 mA | 5.6 dB | 6.7 mW |
| 5: RL2b from 55 to 100 ohm, on top of 4 | 0.55 mA | 1.1 mA | 5.2 dB | 6.7 mW |
| kept (attempt 4) | 0.55 mA | 1.1 mA | 5.6 dB | 6.7 mW |

- Cause: at 1.1 mA the buffer gains 0.6 to 0.7 into 50 ohm, and the summing node (0.55 mA into the
  200 um gate of M5) loses half its gain between 2 and 6 GHz. M2 at half current, M1 at its full
  0.76 mA (for the match) and the bias leave about 1.7 mA for both stages.
- The smaller M5 gave LP nothing at equal current, but raised HG S21 at ss_hot from 12.65 to 13.0 dB,
  so it was kept.
- The larger RL2 step of attempt 5 raised A in LP but lowered the d2 pole, so S21 at 6 GHz fell, and
  rho dropped from 0.46 to 0.40 with the added phase. It was undone.
- Status: met since, by the choke load of M5, the RL1 mode switch and the new LP allocation (see
  "LP S21 with the choke buffer" below).

## Summing stack headroom at ss_cold
- Seen: once M1 ran at 0.76 mA, d1 sat 0.2 V below VDD and M3b kept only 0.087 V above saturation at
  ss_cold (lna_sum block bench), against 0.15 V.
- Tried: M3a at 160 um (0.129 V), and M3a and M3b at 120 um with the replica ratio moved to keep
  1.5 mA (0.131 V). Both cut HG S21 at ss_hot to 11.6 and 11.7 dB, under its 12 dB row.
- Fix: M3a's gate is AC-coupled from d1 by C3a (1.2 pF) and held at VDD through Rg3a, so sum sits at
  VDD - VGS3a. blk_sum now measures M3b's margin under a -30 dBm 4 GHz tone: 0.159 V at ss_cold,
  0.320 V at tt (HG, code 7).

## Trim pick follows the residue phase
- Seen: over the eight codes |1 - rho| at 4 GHz moves by under 1% (0.699 to 0.705 in LP), so the pick
  lands on code 0 or 7 depending on the corner.
- Cause: the residue is set by the phase of rho, not its magnitude (see the cancellation residue above),
  and the code moves only the magnitude.
- Fix: the pick now takes the code whose |rho| at 4 GHz is nearest 1, the balance
  gm2 RL2 = (1+A) gm1 RL1 in magnitude, and prints the phase and the residue beside it.

## Decks ran at 1.2 V at every corner
- Seen: a two-line ngspice test showed that the last `.param vdd` wins. tran, iip3, pins_open and the
  lna_buf, lna_cg and lna_sum block benches set `.param vdd=1.2` after the sign-off header, so their
  corner runs, the first cut's `function` row among them, simulated 1.2 V at ss and ff.
- Fix: no deck sets vdd; it comes from the corner.

## M5 current off once RD was removed
- Seen: with M5's drain on the choke, M5 drew 3.18 mA in HG in place of 2.9 mA and 1.10 mA in LP
  (first-cut bias, operating point at tt).
- Cause: the drain moved to about VDD - 0.03 V while the replica's drain stayed at VDD - 0.31 V.
- Fix: the M5 replica's drain is now held 0.06 V under VDD (replica bench: within 0.053 V of M5's
  drain at every corner).

## Buffer gate RC over 20 ns
- Seen: 27.9 ns with Rg5 at 3.95 kohm (blk_buf, tt, a step through lna_bias).
- Fix: Rg5 to 2.5 kohm, 13.8 ns at tt and 11 to 17 ns over the corners (blk_buf).

## Balance against S21 and noise
- Seen: RL1 at 171 ohm with 1.5 nH of peaking centred |rho| at code 4 in HG at tt (0.996), but NF at
  tt rose from 3.49 to 4.08 dB, ff_hot picked code 0 with S21 of 11.41 dB and NF of 5.18 dB (old
  buffer), and LP S21 fell to 6.9 dB at ss_hot (hg and lp at tt, ss_hot, ff_hot).
- Cause: a lower RL1 lowers the d1 path, so M2, the summing stage and the buffer reach the input
  more. M1's own share of F - 1 after the boost is under 0.12, so the balance buys little noise.
- A narrower M3a raised w2/w1 (|rho| 0.95 at RL1 = 260 ohm) but left M3b 0.018 to 0.143 V above
  saturation under the tone at ss_cold (M3a 20 to 60 um).
- Status: balance_hg is listed in signoff/pending; see the three attempts there.

## G under 18 mS in LP at code 0
- Seen: blk_cg reads 12.3 mS at ss_hot and 13.5 mS at tt, always in LP at code 0 and 6 GHz; HG stays
  at 16.7 mS or more at tt (five-corner run).
- Cause: A falls in LP, where M2 runs at 1.27 mA at code 0, and the larger LP load on d1 lowers the
  common-gate input conductance at 6 GHz.
- Tried: Cb from 0.26 to 0.6 pF (+0.5 mS), less peaking on d1 (2 nH to none: 17.0 to 18.1 mS at tt on
  the earlier RL1), a wider M1 (30 um drew 0.92 mA, over the current budget).
- Status: listed in signoff/pending. S11 in LP stays at -12.3 dB or better at every corner.

## LP S21 with the choke buffer
These are the attempts on s21_lp after the review's repairs, lp bench on the schematic at ss_hot.

| attempt | change | LP S21 at ss_hot | LP NF at ss_hot |
|---|---|---|---|
| 1 | allocation currents (summing 0.8 mA, buffer 1.6 mA), RL1 171 ohm, 1.5 nH on ld1 | 6.9 dB | 6.73 dB |
| 2 | RL1 in two segments with a PMOS switch, 300 ohm in LP | 7.6 dB | 6.15 dB |
| 3 | RL1b of 250 and 350 ohm in LP | 7.4 and 7.2 dB | 6.08 and 6.06 dB |
| 4 | the drawn replica bias, summing 0.97 mA and buffer 1.70 mA in LP at tt | 7.7 dB | 6.13 dB |
| 5 | 2.5 nH on ld1, RL1b 100 ohm, RL1a 138 ohm (kept) | 8.45 dB | 6.01 dB |

- 4.5 nH on ld2 in place of 3 nH gave 7.8 dB with HG picking code 2; 3.5 nH on ld1 gave 8.6 dB but
  |rho| fell to 0.66 in HG at tt.
- LP power at tt and code 7 is now 6.82 mW (tran), inside 7 mW but over the 6.65 mW of the budget's
  5% margin.

## Trim ratio compressed in the itrim mirror
- Seen: with 2 um units in the itrim sink, I2(7)/I2(0) read 1.52 to 1.55 at tt, because the sink's VDS
  (t2) falls 0.25 V from code 0 to code 7.
- Tried: a wide-swing cascode gave 1.61 to 1.71 but left the cascodes 0.05 to 0.14 V under
  saturation at four corners (t2 falls to 0.39 V at ss_hot, HG, code 7).
- Fix: 16 um units, 1.59 to 1.62 in both modes at every corner except LP at ff_hot, 1.561, listed.

## Servo amplifier offset
- Seen: 13 mV of offset at ff_hot, LP, code 0, from the VDS of the mirror device, and the servo tail
  0.056 V under saturation at ss_cold with a divider ratio of 0.65.
- Fix: a cascode on the mirror (2 mV), and a divider ratio of 0.4.

## Bias settling near 1 us
- Seen: tran measures 0.94 to 1.24 us from the end of the supply ramp and 0.60 to 0.86 us after the
  mode change (supply current within 1%), against about 0.3 us for the first cut.
- Cause: d2 and sum kick vb3 and vb5 by up to 150 mV through C3 and C5 at a mode change, and the
  shift loops recover at a rate set by the 1 um replicas' gm. Larger replicas cost bias current.
- Status: stated as a blanking time in the README; tran opens its windows 1.29 us after power-up and
  0.98 us after the mode change.

## HG and LP S21 at the slow, hot, low-resistance crossing
- Seen: at ss_hot with the passives at bcs (`make crossings`, ss_hot_rlow) HG S21 read 11.94 dB and LP
  S21 7.88 dB, under their 12 and 8 dB rows, while ss_hot itself gave 13.1 and 8.45 dB.
- Cause: RL1 and RL2 at their low corner lower both paths' gain at the slow, hot corner.
- Fix: the buffer runs at 3.14 mA in HG and 1.78 mA in LP at tt (from 2.84 and 1.70 mA). The crossing
  now reads 12.49 and 8.09 dB, and ss_hot 13.66 and 8.66 dB. LP power at tt is 6.91 mW.
- Extracted: with the core extracted and lpk1 at 3.75 nH, lpk5 at 3.2 nH, the crossing reads 11.49 and
  6.99 dB again, and ff_hot_lowv 11.83 and 7.91 dB (`make crossings`). The crossings are outside the
  specification's five corners; LP S21 at ss_hot itself is listed in `signoff/pending`.

## Extracted core lost LP gain at 6 GHz
- Seen: the first extraction of the drawn core gave LP S21 of 6.53 dB and LP NF of 6.66 dB at ss_hot
  (bench lp, `signoff sim signoff/peak_null.toml lp --corner ss_hot`, extracted), against 8.66 and 6.00
  dB on the schematic with its wire estimates. HG S21 at ss_hot held at 13.36 dB.
- Cause: the extraction put 81 fF on d2, 21 fF on d1 and 36 fF on sum against the 32, 14 and 10 fF
  estimated. About 26 fF of d2's and 27 fF of sum's are the coupling between source and drain strips
  inside M2, M3a and M3b, which the estimates left out. Taking the extracted capacitors off one net at a
  time in a copy of that run's netlist (the lp command rerun on it) gave back 1.05 dB (d2), 0.54 dB
  (d1), 0.50 dB (sum) and 0.12 dB (x).
- Attempts: (1) Cb, C3 and C3a turned over, so that their Metal5 plates sit on the gates (d2 wiring 81
  to 66 fF, d1 21 to 16 fF). That gained only 0.06 dB, because C3 and C3a are large beside the gate
  loads and carry the plate back onto the drain. (2) lpk1 from 2.5 to 4.4 nH: 7.46 dB at ss_hot in the
  sign-off run, but M3b's margin under the tone at ss_cold fell to 0.147 V (row sum_margin). (3) Each
  inductor moved alone at ss_hot (bench lp) and ss_cold (bench blk_sum): lpk1 at 5.0 and 5.6 nH gave
  7.42 and 7.25 dB with 0.138 and 0.129 V of margin, lpk5 at 3.6 and 3.2 nH with lpk1 at 4.4 nH gave
  7.50 and 7.53 dB, lpk2 at 2.4 nH gave 7.36 dB, and scaling lpk2 with lpk1 (hg rerun on a copy of the
  netlist) lowered HG S11 at ff_cold to -8.4 dB. The inductor runs are `signoff sim` of lp and blk_sum
  on copies of the project with top/peak_null.spice changed, on the extracted core.
- Status: lpk1 is 3.75 nH and lpk5 3.2 nH, which keeps sum_margin at 0.155 V and gives 7.38 dB at
  ss_hot. LP S21 stays under 8 dB at ss_hot and is listed in `signoff/pending`.

## d1 capacitance of the extracted core
- Seen: c_d1 (bench core of `signoff/lna_core.toml`) reads 105.6 fF at ss_hot against its 86 fF.
- Cause: with every extracted capacitor taken out of the netlist (the core deck of that run at ss_hot,
  rerun by ngspice on an edited copy of its extracted netlist) the core still reads 77.2 fF, 5 fF over
  the schematic's devices, because the extracted transistors are simulated finger by finger. With only
  d1's own capacitors taken out it reads 94.9 fF: C3a's Metal5 plate and the gate wiring on g3a reach d1
  through C3a.
- Status: open, listed in `signoff/pending` with the attempts.

## Model read the load resistors low
- Seen: the model's first cut gave HG S21 1.1 dB under the transistors at 2 GHz and tt (11.83 against
  12.95 dB at code 0) and rho 5% high with a 10 degree phase error, on the extracted core (scratch run
  of the hg deck with the probes, compared node by node at 2, 4 and 6 GHz).
- Cause: the probes read the rppd resistors' `r_ac`, which the r3_cmc model gives as 103.5 ohm for RL1a
  at 0.71 mA while an AC run on the same resistor at the same current reads 138.4 ohm, its `r_dc`.
  RL1 came out 122 ohm in place of 158 ohm.
- Fix: the probes read `r_dc`. The node voltages at 2 GHz then agree within 0.3%, S21 within 0.1 dB at
  2 and 4 GHz and 0.15 dB at 6 GHz, and the noise figure at 4 GHz within 0.07 dB at tt, ss_hot and
  ff_cold.

## Trim fault shorted vbpt to VDD
- Seen: the first trim fault typed two MSB positions in each half as dummies; the faulty layout could
  not be extracted ("the ports vbpt and vdd are shorted", faults check of
  `signoff run signoff/peak_null.toml`).
- Cause: a dummy in `layout/trim.tcl` ties its gate to VDD, which is harmless at the row ends but joins
  the vbpt line in the middle of the row.
- Fix: the fault types those positions as always-on units, which is drawable. The MSB still switches 4
  units, and the law reads 21, 22.7, 24.4, 26.0, 24.4, 26.0, 27.7, 29.4 units at tt (trim bench on the
  patched copy), so trim_law (5.6 units) and the model's monotonic rho both fail.

## HG S21 under 12 dB at the low supply and hot
- Seen: at 1.08 V and 85 C, HG and code 7 on the extracted core, S21 at 2 GHz read 11.68 dB on ff
  transistors with bcs passives and no pads (11.83 dB with 100 fF) and 11.92 dB at tt without pads
  (`signoff sim signoff/peak_null.toml hg --corner tt,ss_hot,ff_hot --at vdd=1.08 --at temp=85`). The
  sign-off read s21_hg met, because its corners pair ff only with 1.32 V and tt only with 1.2 V and
  27 C, and the hg bench had 100 fF pads only.
- Cause: 2 GHz is the band edge where the shunt peaking adds nothing, and the choke and Cout leave the
  buffer under 1 V/V into 50 ohm there. From 1.32 to 1.08 V at ff and 85 C the bias currents fall, M5's
  by 12%, the summing stack's by 10%, M2's by 6% and M1's by 5% (probes of the hg bench at code 4).
  Each replica's current is a difference of about 60 mV across its feed resistor, and the
  channel-length modulation of the sink and the level shifter moves that difference by a few mV over
  the supply range. The buffer alone lost 0.69 of the 0.97 dB (budget bench at ff_hot, 1.08 and 1.32 V).
- Tried, on scratch copies of that run's netlists at ff, 1.08 V and 85 C without pads: M3's HG feed
  (RF3HG 41.8 to 30 um) gained 0.08 dB for 0.18 mA and M1's (RF1 12.94 to 11 um) 0.02 dB; RF at
  4 kohm gained 0.25 dB in both modes and Cout at 6 pF lost 0.29 dB, both moving the output network
  that no row holds.
- Fix: RF5HG from 12.32 to 9.0 um, so M5 runs 3.57 in place of 3.14 mA in HG at tt (operating point)
  and LP is unchanged. The new row s21_hg_low_supply holds HG S21 at 1.08 V and 85 C at each corner,
  the worse of 0 and 100 fF pads. Over the twelve supply and temperature ends of tt, ss and ff the
  worst HG S21 is now 12.40 dB (ff, 1.08 V, 85 C, no pads; `signoff sim signoff/peak_null.toml hg
  --corner tt,ss_hot,ff_hot --at vdd=1.08,1.32 --at temp=-20,85`), and HG power at tt 13.24 mW (tran, in the idle
  window that it used then). The
  two-tone IIP3 at tt, a stretch row already unmet, fell from -8.91 to -9.42 dBm with the gain. HG S21
  at the crossings ss_hot_rlow and ff_hot_lowv rose from 11.49 and 11.83 dB to 12.18 and 12.54 dB
  (`make crossings`, 100 fF pads).

## Model compression quoted against the transistors
- Seen: the datasheet, the README and the records gave the model's 1 dB input compression (-9.00 and
  -8.70 dBm in HG, -2.78 and -2.27 dBm in LP) and said that the gain first rises with power, so the 1 dB
  point lay above the IIP3. A single 4 GHz tone on the extracted core at tt, HG (a scratch copy of the
  tran deck's source, pads and load, 80 ns at each power, gain read over 70 to 80 ns) gave at code 7
  19.18, 18.93, 18.69, 18.53, 18.29, 17.76 and 16.69 dB at -30, -20, -16, -14, -12, -10 and -8 dBm
  available, 1 dB down near -11.3 dBm and below the two-tone IIP3 of -9.42 dBm (bench iip3, code 4),
  and code 4 read the same within 0.3 dB. The supply current rose from 11.3 to 19.3 mA at -12 dBm.
- Cause: the model's describing functions hold each device's bias fixed, while the tone shifts the
  bias of the whole chain.
- Fix: the compression figures and the LP IIP3 figures, which no transistor two-tone run checks, are
  withdrawn from the datasheet, the README and `doc/records.md`; the records state on which side of the
  transistors' IIP3 the model's lies (0.63 dB above at code 4, `make records`).

## Supply and ground taken as ideal without saying so
- Seen: every bench feeds VDD and VSS at the pins with no series inductance, and no document said so.
  With an inductor added in the ground return (hg-style sp run on scratch copies of the extracted
  netlists at ff_cold, HG, code 7, 100 fF pads), k over 0.1 to 20 GHz read 7.93 with none, 1.47 with
  0.1 nH, 0.19 with 0.2 nH (near 12 GHz) and -0.38 with 0.5 nH, where S11 rose to -4.2 dB in the band.
  1 nH in the supply alone kept k at 1.35 and took S11 to -7.8 dB.
- Cause: Ls and the load return through VSS together, so a ground inductance couples the output back
  into the input.
- Fix: the datasheet's operating conditions state that every figure holds with no series inductance
  at VDD and VSS, and that both connections need low inductance.

## Settling timed against a current still moving
- Seen: tran took the settled supply current as the mean over 1300 to 1360 ns after power-up and 0.98
  to 1.04 us after the mode change. At ss_hot power-up read 1.24 us, while the current came within 1%
  of its final value only after 1.51 us, and the reference sat 2.4% under the final current (a copy of
  the deck's stimulus held 4 us in each state, scratch runs at tt and ss_hot on the extracted core,
  where 1 ns and 0.2 ns step limits agreed within 0.01 ns). LP to HG and LP power-up were not timed,
  and the idle power was read in the same windows.
- Cause: the tail of vb5's replica loop, about 0.2 us at ss_hot, runs past those windows.
- Fix: two settling runs after the tone run in the same deck hold each state 4 us and take its
  reference over the last 0.4 us. They time the mode change both ways with the largest code step and
  power-up in both modes, and the idle power is read in their windows. Over the five corners
  (`signoff run signoff/peak_null.toml`, extracted core) the bias settles in 0.94 to 1.51 us after
  power-up in HG, 0.90 to 1.45 us in LP, 0.65 to 1.12 us from HG to LP and 0.74 to 1.22 us back, so the
  blanking times are 1.6 and 1.3 us (from 1.3 and 0.9 us). HG power at tt reads 13.30 mW and LP
  6.895 mW in the settled windows, against 13.24 and 6.915 mW in the old ones (`signoff sim
  signoff/peak_null.toml tran --corner tt` with the old deck on the same circuit).
