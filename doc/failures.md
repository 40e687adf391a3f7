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
- Status: open. The first cut keeps the circuit without the capacitor; the noise budget shows the
  residue is not what limits the noise figure.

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
- Status: open, listed in signoff/pending. An LP load switch on RD like the one on RL2 is the next
  thing to try; it needs MODE in lna_buf, a change of the plan's ports.

## Summing stack headroom at ss_cold
- Seen: once M1 ran at 0.76 mA, d1 sat 0.2 V below VDD and M3b kept only 0.087 V above saturation at
  ss_cold (lna_sum block bench), against 0.15 V.
- Tried: M3a at 160 um (0.129 V), and M3a and M3b at 120 um with the replica ratio moved to keep
  1.5 mA (0.131 V). Both cut HG S21 at ss_hot to 11.6 and 11.7 dB, under its 12 dB row.
- Status: open, listed in signoff/pending.

## Trim pick follows the residue phase
- Seen: over the eight codes |1 - rho| at 4 GHz moves by under 1% (0.699 to 0.705 in LP), so the pick
  lands on code 0 or 7 depending on the corner.
- Cause: the residue is set by the phase of rho, not its magnitude (see the cancellation residue above),
  and the code moves only the magnitude.
- Status: open. The pick follows its definition; the phase must come down first.
